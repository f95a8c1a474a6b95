#!/usr/bin/env tclsh
# Usage: tclsh tests/harness_pins.tcl DECK
# Fails when an input port of a project subcircuit placed at the top of the deck, with the files
# it includes, is driven by nothing.

if {[llength $argv] != 1} {
    puts stderr "usage: harness_pins.tcl DECK"
    exit 2
}
set deck [lindex $argv 0]
set root [file dirname [file dirname [file normalize [info script]]]]

# SPICE LINES, CONTINUATIONS JOINED, COMMENTS DROPPED, INCLUDES FOLLOWED
proc spice_lines {file} {
    global root
    if {![file readable $file]} {
        puts "harness_pins: cannot read $file"
        exit 1
    }
    set in [open $file]
    set text [read $in]
    close $in
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim [regsub {\$ .*} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {[regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
            set path [string map [list {$ROOT} $root] [string trim $path {"'}]]
            if {[file pathtype $path] eq "relative"} { set path [file join [file dirname $file] $path] }
            lappend lines {*}[spice_lines $path]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc words {line} {
    return [regexp -all -inline {\S+} $line]
}

# PORTS OF EVERY SUBCIRCUIT
proc subckt_ports {lines} {
    set ports [dict create]
    foreach line $lines {
        set line [words $line]
        if {[string tolower [lindex $line 0]] eq ".subckt"} {
            dict set ports [lindex $line 1] [lrange $line 2 end]
        }
    }
    return $ports
}

set lines [spice_lines $deck]
set assemblies [subckt_ports $lines]
if {![info exists env(PDK_ROOT)]} {
    puts "harness_pins: PDK_ROOT is not set, so the kit's standard cells cannot be read"
    exit 1
}
set kit_cells [subckt_ports [spice_lines [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]]

# ELEMENTS AT THE TOP OF THE DECK
# Each element is {name nodes model}; the nodes of an XSPICE device are its output vector.
set elements {}
set assembly_instances {}
set depth 0
foreach line [lrange $lines 1 end] {
    set keyword [string tolower [lindex [words $line] 0]]
    if {$keyword eq ".subckt"} { incr depth; continue }
    if {$keyword eq ".ends"} { incr depth -1; continue }
    if {$depth > 0} continue
    set first [string tolower [string index $line 0]]
    set vectors [regexp -all -inline {\[[^\]]*\]} $line]
    set line [words $line]
    set name [lindex $line 0]
    switch -- $first {
        v {
            lappend elements [list $name [lrange $line 1 2] source]
        }
        a {
            if {[llength $vectors] < 2} {
                puts "harness_pins: cannot read the XSPICE line $name"
                exit 1
            }
            lappend elements [list $name [words [string trim [lindex $vectors end] {[]}]] xspice]
        }
        x {
            set positional [lsearch -all -inline -not -regexp [lrange $line 1 end] {=}]
            set model [lindex $positional end]
            set nodes [lrange $positional 0 end-1]
            if {[dict exists $assemblies $model]} {
                lappend assembly_instances [list $name $nodes $model]
            } else {
                lappend elements [list $name $nodes $model]
            }
        }
    }
}
if {[llength $assembly_instances] == 0} {
    puts "harness_pins: $deck places no subcircuit of the project"
    exit 1
}

# DRIVEN NETS
# Sources, XSPICE outputs and standard-cell outputs drive; a resistor passes a driven net on.
set driven [dict create 0 1]
set resistors {}
foreach element $elements {
    lassign $element name element_nodes kind
    if {$kind eq "source" || $kind eq "xspice"} {
        foreach node $element_nodes { dict set driven $node 1 }
    } elseif {[dict exists $kit_cells $kind]} {
        foreach node $element_nodes port [dict get $kit_cells $kind] {
            if {$port in {X Y Q Q_N Z}} { dict set driven $node 1 }
        }
    } elseif {$kind in {rsil rppd rhigh}} {
        lappend resistors [lrange $element_nodes 0 1]
    }
}
set changed 1
while {$changed} {
    set changed 0
    foreach pair $resistors {
        lassign $pair a b
        if {[dict exists $driven $a] && ![dict exists $driven $b]} { dict set driven $b 1; set changed 1 }
        if {[dict exists $driven $b] && ![dict exists $driven $a]} { dict set driven $a 1; set changed 1 }
    }
}

# EVERY INPUT PORT OF EACH PROJECT SUBCIRCUIT AT THE TOP
set status 0
foreach instance $assembly_instances {
    lassign $instance name nodes model
    set ports [dict get $assemblies $model]
    if {[llength $ports] != [llength $nodes]} {
        puts "harness_pins: $name has [llength $nodes] nodes for the [llength $ports] ports of $model"
        set status 1
        continue
    }
    set undriven {}
    foreach port $ports node $nodes {
        if {[regexp {^(MATCH[0-9]+|REP_MATCH)$} $port]} continue
        if {![dict exists $driven $node]} { lappend undriven "$port ($node)" }
    }
    if {[llength $undriven] > 0} {
        puts "harness_pins: $deck leaves [llength $undriven] ports of $name ($model) undriven: [join $undriven {, }]"
        set status 1
    } else {
        puts "harness_pins: $deck drives every input port of $name ($model)"
    }
}
exit $status
