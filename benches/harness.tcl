#!/usr/bin/env tclsh
# Types out the bench harnesses benches/array_harness.inc and benches/slice_harness.inc.

set root [file dirname [file dirname [file normalize [info script]]]]

proc bus {name from to} {
    set names {}
    for {set i $from} {$i >= $to} {incr i -1} { lappend names "$name$i" }
    return [join $names " "]
}

# PORTS OF THE ASSEMBLY, AS spice/core.tcl WROTE THEM
proc subckt_ports {file top} {
    set in [open $file]
    set text [read $in]
    close $in
    set text [string map {"\n+" " "} $text]
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $top} {
            return [lrange $line 2 end]
        }
    }
    error "no .subckt $top in $file"
}

# LOGIC OUTPUTS, IN THE ORDER OF array_tb's OUTPUT PORTS
# The bench's own markers come first; every other output drives the macro pin named by
# macro_pin, and nothing else names a buffer's output.
proc bench_markers {} {
    return {fin pwin mark}
}

proc logic_outputs {} {
    set names [list {*}[bench_markers] we se {*}[bus code 3 0] {*}[bus sel 16 0]]
    lappend names {*}[bus d 15 0] {*}[bus k 15 0] {*}[bus m 15 0]
    return $names
}

proc macro_pin {name} {
    switch -- $name {
        we      { return WE_L }
        se      { return SE_L }
        default { return [string toupper $name] }
    }
}

# BENCH SUPPLY: THE 1 NS RAMP FROM 0, WITH A CORNER EVERY startup_corner UNTIL startup_end
# Every corner of a pwl is a breakpoint, and after each one ngspice restarts its step at a tenth of
# the spacing, so 20 ps corners hold the step to 11 ps at most (4.5 ps on average) without changing
# the waveform. The latches of the macro power up on their metastable point and leave it at the top
# of the ramp with regeneration times of 20 to 60 ps; a step near that time blew Newton up (see
# "Mismatch runs of the slice stall in the supply ramp" in doc/design-failures.md). In all 40
# mismatch runs of the slice the last latch had left it by 2.5 ns (slow corner).
set startup_corner 20e-12
set startup_end 4e-9
set ramp_time 1e-9

proc bench_supply {} {
    global startup_corner startup_end ramp_time
    set points [list "0 0"]
    set n [expr {int(round($startup_end / $startup_corner))}]
    for {set i 1} {$i <= $n} {incr i} {
        set t [expr {$i * $startup_corner}]
        set ps [format %g [expr {$t * 1e12}]]
        if {$t >= $ramp_time - 1e-15} {
            lappend points "${ps}p {vdd}"
        } else {
            lappend points "${ps}p {vdd*[format %g [expr {$t / $ramp_time}]]}"
        }
    }
    set corner_ps [format %g [expr {$startup_corner * 1e12}]]
    set end_ns [format %g [expr {$startup_end * 1e9}]]
    set lines [list \
        "* Vbench's pwl is the same 0 to vdd ramp in 1 ns, with a corner every $corner_ps ps through the" \
        "* first $end_ns ns: each corner is a breakpoint, which holds ngspice's step to about half the" \
        "* spacing while the macro's latches leave the metastable point they power up on (regeneration" \
        "* times 20 to 60 ps). A step near that time made Newton's update blow up and stopped mismatch" \
        "* runs in the ramp."]
    set line "Vbench vddb 0 pwl("
    foreach p $points {
        if {[string length "$line $p"] > 100} {
            lappend lines $line
            set line "+"
        }
        append line [expr {[string index $line end] eq "(" ? "" : " "}] $p
    }
    lappend lines "$line)"
    return [join $lines "\n"]
}

# SUPPLY GROUPS: THE ASSEMBLY'S SUPPLY PIN AND THE NAME OF ITS AMMETER
# Each group pin is fed from vdd through its own 0 V source, used only to read its current; the
# standard-cell buffers from ctrl into the macro through one more (Vi_buf).
proc supply_groups {} {
    return {VDD_ROWS rows VDD_SL sldrv VDD_WR wrdrv VDD_WL wldrv VDD_DL dline VDD_PH phase}
}

proc supply_lines {} {
    set lines [list \
        "* ONE AMMETER A SUPPLY GROUP" \
        "* 0 V sources that only measure: the bench reads each group's share of the supply current."]
    foreach {pin group} [supply_groups] {
        lappend lines "Vi_$group vdd vdd_$group 0"
    }
    lappend lines "Vi_buf vdd vdd_buf 0"
    return [join $lines "\n"]
}

proc harness {file top} {
    global root
    set ports [subckt_ports [file join $root spice $top.sp] $top]
    set matches [lsearch -all -inline -regexp $ports {^MATCH[0-9]+$}]
    set names [logic_outputs]
    set pin_outputs [lrange $names [llength [bench_markers]] end]

    # every input port of the assembly and the net that drives it
    set driven [dict create CLK CLK VREF VREF VSS 0]
    foreach {pin group} [supply_groups] { dict set driven $pin vdd_$group }
    foreach n $pin_outputs { dict set driven [macro_pin $n] [macro_pin $n] }
    set connections {}
    foreach port $ports {
        if {[dict exists $driven $port]} {
            lappend connections [dict get $driven $port]
        } elseif {$port in $matches || $port eq "REP_MATCH"} {
            lappend connections $port
        } else {
            error "harness $file: port $port of $top is driven by nothing"
        }
    }
    foreach pin [dict keys $driven] {
        if {$pin ni $ports} { error "harness $file: $top has no port $pin" }
    }

    set out [open [file join $root benches $file] w]
    puts $out "* Generated by benches/harness.tcl; edit the script, not this file."
    puts $out ""
    puts $out "* SUPPLIES"
    puts $out "* The macro, with the buffers between ctrl and its blocks, is fed from the deck's Vdd_src"
    puts $out "* through 1 ohm of rsil. The bench's own supply ramps with it, as at power-up."
    puts $out "Xrsup vdd_src vdd 0 rsil w=10u l=0.72u"
    puts $out [bench_supply]
    puts $out [supply_lines]
    puts $out ""
    puts $out "* CLOCK"
    puts $out "* It starts at 4 ns, once the supplies are up and every latch has left its power-up state, as"
    puts $out "* a clock from a PLL does; reset then releases at the rising edge at 14 ns (array_tb holds it"
    puts $out "* 12 ns), and the macro sits in precharge until then."
    puts $out "Vclk clk_src 0 pulse(0 {vdd} 4n 50p 50p {period/2-50p} {period})"
    puts $out "Xbclk CLK clk_src vddb 0 sg13g2_buf_8"
    puts $out ""
    puts $out "* VREF THROUGH 500 OHM, THE OUTPUT OF A REFERENCE BUFFER"
    puts $out "* It ramps with the supply; the logic holds reset until it has settled behind its decap"
    puts $out "* (5 RC with the 4 pF decap: 10 ns at typical, 12 ns at the slow corner's passives)."
    puts $out "Vvref vref_src 0 pwl(0 0 1n {vref})"
    puts $out "Xrvref vref_src VREF 0 rppd w=0.5u l=0.72u"
    puts $out ""
    puts $out "* CONTROL LOGIC IN ICARUS"
    puts $out "* The logic takes its clock from the source ahead of the clock buffer: a node that the"
    puts $out "* bridges load can sit on the threshold while their outputs switch and loop the event solver."
    puts $out "* Outputs have hysteresis between 30 and 70 % of the supply, so that a node resolving slowly"
    puts $out "* does not chatter events into the logic."
    puts $out ".model clock_to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)"
    puts $out ".model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1e-12 fall_delay=1e-12)"
    puts $out ".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)"
    # the logic always takes 16 match inputs; rows that a harness lacks read ground
    set match_nodes [lrepeat [expr {16 - [llength $matches]}] 0]
    lappend match_nodes {*}$matches
    puts $out "Aclk \[clk_src\] \[dig_in_17\] clock_to_logic"
    puts $out "Aadc \[REP_MATCH [join $match_nodes " "]\] \[[bus dig_in_ 16 0]\] to_logic"
    puts $out "Actrl \[[bus dig_in_ 17 0]\] \[[join [lmap n $names {string cat dig_ $n}] " "]\] ctrlsim"
    puts $out "Adac \[[join [lmap n $names {string cat dig_ $n}] " "]\] \[[join [lmap n $names {string cat bridge_ $n}] " "]\] to_analog"
    puts $out ""
    puts $out "* STANDARD-CELL BUFFERS FROM THE BRIDGES INTO THE MACRO"
    puts $out "* Those that drive the macro's pins draw from vdd through Vi_buf."
    foreach n [bench_markers] {
        puts $out "Xb$n $n bridge_$n vddb 0 sg13g2_buf_1"
    }
    foreach n $pin_outputs {
        puts $out "Xb_$n [macro_pin $n] bridge_$n vdd_buf 0 sg13g2_buf_2"
    }
    puts $out ""
    puts $out "* MACRO"
    set line "Xcore"
    foreach net $connections {
        if {[string length "$line $net"] > 100} {
            puts $out $line
            set line "+"
        }
        append line " $net"
    }
    puts $out "$line $top"
    puts $out ""
    puts $out "* OUTPUT LOADS: ONE STANDARD-CELL INPUT EACH"
    foreach pin $matches {
        puts $out "Xl$pin load_$pin $pin vddb 0 sg13g2_buf_1"
    }
    puts $out "Xlrep load_rep REP_MATCH vddb 0 sg13g2_buf_1"
    close $out
}

harness array_harness.inc core
harness slice_harness.inc slice
