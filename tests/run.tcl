#!/usr/bin/env tclsh
# Runs the project's own tests: the bench harness check, the search monitor's and ctrl's
# calibration known answers.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set build [file join build tests]
file mkdir $build

set passed 0
set failed 0
set missed {}

# A case listed in tests/misses is a known miss: it is run and printed, and fails nothing.
set misses [dict create]
if {[file exists tests/misses]} {
    set in [open tests/misses]
    foreach line [split [read $in] "\n"] {
        if {[regexp {^(\S+)\s+(.+)$} $line -> name reason]} { dict set misses $name $reason }
    }
    close $in
}

proc result {name ok detail} {
    global passed failed missed misses
    if {$ok} {
        incr passed
        puts "PASS $name: $detail"
    } elseif {[dict exists $misses $name]} {
        lappend missed $name
        puts "MISS $name: $detail (listed: [dict get $misses $name])"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} { set code -1 }
    }
    return [list $code $output]
}

# HARNESS CHECK
# The bench decks must drive every input of the macro; each case has a known verdict, and a
# failing one must say why, so that a crash of the check is no pass.
foreach {deck want message} {
    benches/array.sp                      0 {drives every input port of Xcore \(core\)}
    benches/array300.sp                   0 {drives every input port of Xcore \(core\)}
    benches/slice.sp                      0 {drives every input port of Xcore \(slice\)}
    benches/ripple.sp                     0 {drives every input port of Xcore \(slice\)}
    benches/row.sp                        0 {drives every input port of Xcore \(slice\)}
    tests/cases/harness_driven.sp         0 {drives every input port of Xdut}
    tests/cases/harness_undriven.sp       1 {leaves 1 ports of Xdut \(pair\) undriven: B \(B\)$}
    tests/cases/harness_input_only.sp     1 {leaves 1 ports of Xdut \(pair\) undriven: B \(B\)$}
    tests/cases/harness_short_instance.sp 1 {Xdut has 5 nodes for the 6 ports of pair}
    tests/cases/harness_missing.sp        1 {cannot read tests/cases/harness_missing.sp}
} {
    lassign [run tclsh tests/harness_pins.tcl $deck] code output
    set first [lindex [split $output \n] 0]
    result "harness_pins [file tail $deck]" [expr {$code == $want && [regexp -line $message $output]}] \
        "exit $code, expected $want: $first"
}

# SELF-CHECKING VERILOG BENCHES
# Each case prints one PASS or FAIL line of its own; a case without one, an ERROR or a non-zero
# exit fails. A failing case's whole output is kept with its verdict.
proc verilog_cases {name sources cases} {
    global build
    set bench [file join $build ${name}_tb]
    lassign [run iverilog -g2012 -s ${name}_tb -o $bench {*}$sources] code output
    if {$code != 0} {
        result "$name compile" 0 $output
        return
    }
    foreach case $cases {
        lassign [run vvp -n $bench +case=$case] code output
        set verdict [lsearch -inline -regexp [split $output \n] "^(PASS|FAIL) $case"]
        set ok [expr {$code == 0 && [string match "PASS *" $verdict] && ![string match "*ERROR*" $output]}]
        if {$verdict eq ""} { set verdict "no verdict printed (exit $code)" }
        if {!$ok} { append verdict "\n$output" }
        result "$name $case" $ok $verdict
    }
}

# SEARCH MONITOR
verilog_cases search_monitor {benches/search_monitor.sv tests/search_monitor_tb.sv} {
    known_delay late_then_early early_then_late entry0_later entry1_later
    missing_edge edge_after_cycle unknown_output floating_output unwritten_entry
}

# CALIBRATION OF ctrl
# Each group prints one verdict over its calibrations against a behavioural replica (code,
# cal_fail and cycles to cal_done, against the binary search that waits for both results).
verilog_cases ctrl_cal {rtl/ctrl.sv tests/ctrl_cal_tb.sv} {
    earliest equal_halves open_replica one_stack_open confirm_fails random_tables forced_code
    reset_during
}

if {[llength $missed] > 0} { puts "known misses: [llength $missed]" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
