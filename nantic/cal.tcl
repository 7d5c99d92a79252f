# Calibration of the clock generator: FSM parameters from the design source

namespace eval ::nantic::cal {
    # Port order of the Verilator model, which d_cosim follows. Verilator
    # may put a clock first, so tools/build_fsm.tcl holds its headers to it.
    variable inputs {ref_clk ring rst}
    variable outputs {trim done windows}}

proc ::nantic::cal::whole {value} {
    return [expr {[string is double -strict $value] && $value == floor($value) && $value >= 0 && $value < 1e9}]
}

proc ::nantic::cal::log2 {what value} {
    if {![whole $value] || $value < 1 || ($value & ($value - 1)) != 0} {
        error "cal: $what must be a power of two, got '$value'"
    }
    set power 0
    while {(1 << $power) < $value} {
        incr power
    }
    return $power
}

# Verilog parameters of rtl/cal_fsm.v
proc ::nantic::cal::parameters {choices} {
    foreach key {bits ring_mhz calibration} {
        if {![dict exists $choices $key]} {
            error "cal: the design has no $key"
        }
    }
    set bits [dict get $choices bits]
    set ring_mhz [dict get $choices ring_mhz]
    set calibration [dict get $choices calibration]
    foreach key {ref_mhz coarse_periods fine_periods settle_periods tail_periods tail_slack timeout reset_ns} {
        if {![dict exists $calibration $key]} {
            error "cal: the calibration has no $key"
        }
    }
    if {![whole $bits] || $bits < 2 || $bits > $::nantic::clkgen::most_bits} {
        error "cal: the trim needs 2 to $::nantic::clkgen::most_bits bits, got '$bits'"
    }
    foreach key {ref_mhz timeout reset_ns} {
        set value [dict get $calibration $key]
        if {![nantic::bench::number $value] || $value <= 0} {
            error "cal: $key must be a positive number, got '$value'"
        }
    }
    if {![nantic::bench::number $ring_mhz] || $ring_mhz <= 0} {
        error "cal: ring_mhz must be a positive number, got '$ring_mhz'"
    }
    set coarse [log2 coarse_periods [dict get $calibration coarse_periods]]
    set fine [log2 fine_periods [dict get $calibration fine_periods]]
    if {$fine < 1 || $fine > 6 || $coarse > $fine} {
        error "cal: the windows must grow from coarse_periods to fine_periods of 2 to 64 periods"
    }
    if {$fine - $coarse > $bits - 1} {
        error "cal: the windows reach fine_periods only after the last bit"
    }
    # The first window skips the edge that the ring's level at the release
    # of the FSM's reset can make
    set settle [dict get $calibration settle_periods]
    if {![whole $settle] || $settle < 1 || $settle > 64} {
        error "cal: settle_periods must be a whole number from 1 to 64, got '$settle'"
    }
    set tail [dict get $calibration tail_periods]
    if {![whole $tail] || $tail < 2} {
        error "cal: tail_periods must be a whole number of at least 2, got '$tail'"
    }
    set slack [dict get $calibration tail_slack]
    if {![nantic::bench::number $slack] || $slack < 1} {
        error "cal: tail_slack must be a number of at least 1, got '$slack'"
    }

    # The target is the count at exactly ring_mhz, so it must be whole
    set exact [expr {(1 << $fine) * [dict get $calibration ref_mhz] / double($ring_mhz)}]
    set target [expr {round($exact)}]
    if {abs($exact - $target) > 1e-9 * $exact} {
        error "cal: the fine window holds [format %.6g $exact] reference cycles at $ring_mhz MHz, not a whole number"
    }
    if {$target < 16} {
        error "cal: the target count $target is under 16"
    }

    # A window's time-out is twice its nominal count, and counts of the
    # shortest window are scaled to the fine one; both stay in the FSM's 16 bits
    set longest [expr {2 * $target * ((1 << $coarse) + $settle) / double(1 << $coarse)}]
    if {$longest >= 65536} {
        error "cal: the shortest window times out at [format %.6g $longest] counts of the fine window, over the FSM's 16 bits"
    }
    return [dict create BITS $bits TARGET $target COARSE_LOG2 $coarse FINE_LOG2 $fine SETTLE $settle]
}

# Ring periods of one search at the target frequency: a window for each bit
# and the rounding window, each after its settling edges
proc ::nantic::cal::search_periods {choices} {
    set parameters [parameters $choices]
    dict with parameters {}
    set periods 0
    for {set bit 0} {$bit <= $BITS} {incr bit} {
        set window [expr {$bit == $BITS ? $FINE_LOG2 : min($COARSE_LOG2 + $bit, $FINE_LOG2)}]
        incr periods [expr {$SETTLE + (1 << $window)}]
    }
    return $periods
}

# Calibration transient: the FSM drives the trim through d_cosim, counting
# an ideal reference over the ring's CLK, and holds the divider in reset
# until its code is held. The run pauses when DONE rises and goes on for the
# tail, or ends at the time-out when no code is held.
proc ::nantic::cal::deck {includes vdd choices library} {
    set parameters [parameters $choices]
    set bits [dict get $parameters BITS]
    set calibration [dict get $choices calibration]
    set ring_mhz [dict get $choices ring_mhz]
    set load_ff [dict get $choices phase_load_ff]
    if {![nantic::bench::number $vdd] || $vdd <= 0} {
        error "cal: supply must be a positive number of volts, got '$vdd'"
    }
    if {![nantic::bench::number $load_ff] || $load_ff <= 0} {
        error "cal: the phase load must be a positive number of fF, got '$load_ff'"
    }
    if {![file isfile $library]} {
        error "cal: the FSM library $library does not exist (make fsm)"
    }
    set half [expr {$vdd / 2.0}]
    set trims {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend trims TRIM$bit
    }

    set lines {}
    foreach path $includes {
        if {![file isfile $path]} {
            error "cal: the file $path to include does not exist"
        }
        lappend lines ".include \"[file normalize $path]\""
    }
    lappend lines "vdd VDD 0 dc $vdd" "vss VSS 0 dc 0" \
        "xdut [join [nantic::clkgen::ports $bits]] clkgen"
    foreach phase {PHI12 PHI34 PHI1 PHI2 PHI3 PHI4} {
        lappend lines "cload_$phase $phase 0 [format %g $load_ff]f"
    }
    lappend lines ".ic v(xdut.r0)=0"

    # The XSPICE bridges cut trtol to 1, which costs a third more CPU for the
    # same figures (0.02 % on the frequency after the hold at tt_27)
    lappend lines ".options xtrtol=7"

    set ref_hz [format %.10g [expr {[dict get $calibration ref_mhz] * 1e6}]]
    set reset_ns [dict get $calibration reset_ns]
    # ngspice folds the case of node names, so every digital node gets a
    # prefix of its own
    set digital_trims [lmap trim [lreverse $trims] {string cat d_ [string tolower $trim]}]
    set windows {d_w3 d_w2 d_w1 d_w0}
    lappend lines \
        "vref_control ref_control 0 dc 1" \
        ".model reference d_osc(cntl_array=\[0 2\] freq_array=\[$ref_hz $ref_hz\] duty_cycle=0.5 init_phase=0)" \
        "aref ref_control d_ref reference" \
        [format "vfsm_rst fsm_rst_level 0 pwl(0 %g %gn %g %gn 0)" $vdd $reset_ns $vdd [expr {$reset_ns + 1}]] \
        ".model to_digital adc_bridge(in_low=$half in_high=$half)" \
        "adigital \[fsm_rst_level CLK\] \[d_rst d_ring\] to_digital" \
        ".model fsm d_cosim simulation=\"[file normalize $library]\"" \
        "afsm \[d_ref d_ring d_rst\] \[[join $digital_trims] d_done [join $windows]\] fsm" \
        ".model invert d_inverter" \
        "ainvert d_done d_done_b invert" \
        ".model to_analog dac_bridge(out_low=0 out_high=$vdd t_rise=1n t_fall=1n)" \
        "aanalog \[[join [lreverse $digital_trims]] d_done_b d_done [join [lreverse $windows]]\] \[[join $trims] RST DONE W0 W1 W2 W3\] to_analog"

    set search_us [expr {[search_periods $choices] / double($ring_mhz)}]
    set timeout_us [expr {[dict get $calibration timeout] * $search_us + $reset_ns / 1000.0}]
    set tail_us [expr {([dict get $calibration tail_periods] + 2) * [dict get $calibration tail_slack] / double($ring_mhz)}]
    set step_ns $::nantic::clock::sweep_step_ns

    # ngspice 45 reports the first pause of a run with XSPICE devices as "Too
    # many iterations without convergence", a stop in time as well as this
    # one. The run resumes from there, and its figures agree with a run
    # without the pause within 0.04 % (tt_27).
    set control [list "set wr_vecnames" "set wr_singlescale" \
        "stop when v(DONE) > $half" \
        [format "tran %gn %.6gu" $step_ns $timeout_us] \
        "let held = v(DONE)\[length(time) - 1\] gt $half" \
        "if held" \
        [format "let tail_end = time\[length(time) - 1\] + %.6g" [expr {$tail_us * 1e-6}]] \
        "delete all" \
        "stop when time > \$&tail_end" \
        "resume" \
        "end" \
        "echo held = \$&held"]
    set code_terms {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend code_terms "[expr {1 << $bit}] * (v(TRIM$bit)\[length(time) - 1\] gt $half)"
    }
    lappend control "let final_code = [join $code_terms { + }]" \
        "let windows = (v(W0)\[length(time) - 1\] gt $half) + 2 * (v(W1)\[length(time) - 1\] gt $half) + 4 * (v(W2)\[length(time) - 1\] gt $half) + 8 * (v(W3)\[length(time) - 1\] gt $half)" \
        "echo final_code = \$&final_code" \
        "echo windows = \$&windows" \
        "wrdata cal.data v(CLK) v(DONE)"
    return [nantic::bench::deck "clkgen calibration by the FSM, [llength $trims] trim bits" $lines $control]
}

# Error of CLK from the target after the hold, from tail_periods periods that
# start at the second rising edge after DONE; a ring without two rising edges
# there is stopped and gives -100
proc ::nantic::cal::figures {times clk done vdd choices held} {
    set ring_mhz [dict get $choices ring_mhz]
    set periods [dict get $choices calibration tail_periods]
    set half [expr {$vdd / 2.0}]
    if {[llength $times] != [llength $clk] || [llength $times] != [llength $done] || [llength $times] < 2} {
        error "cal: the waveform has [llength $times] times, [llength $clk] CLK and [llength $done] DONE values"
    }
    if {$held ni {0 1}} {
        error "cal: held is '$held', not 0 or 1"
    }
    set stopped [dict create freq_err_pct -100 held $held held_us 0 f_mhz 0 tail_periods 0]
    if {!$held} {
        return $stopped
    }
    set held_at ""
    foreach time $times value $done {
        if {$value > $half} {
            set held_at $time
            break
        }
    }
    if {$held_at eq ""} {
        error "cal: ngspice says the code is held, but DONE never rises in the waveform"
    }
    set edges [nantic::phases::rise_times $times $clk $half $held_at]
    dict set stopped held_us [expr {$held_at * 1e6}]
    set edges [lrange $edges 1 $periods+1]
    if {[llength $edges] < 2} {
        return $stopped
    }
    set counted [expr {[llength $edges] - 1}]
    set f [expr {1e-6 * $counted / ([lindex $edges end] - [lindex $edges 0])}]
    return [dict create freq_err_pct [expr {100.0 * ($f / $ring_mhz - 1)}] held 1 \
        held_us [expr {$held_at * 1e6}] f_mhz $f tail_periods $counted]
}

# Ports of the Verilator model in the order of its generated header, from
# lines such as VL_DATA(8,trim,4,0)
proc ::nantic::cal::header_ports {text} {
    set ports {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match /* $line]} {
            continue
        }
        if {![regexp {^VL_DATA\(\d+,(\w+),(\d+),(\d+)\)$} $line -> name msb lsb]} {
            error "cal: unreadable line in a Verilator port header: '$line'"
        }
        lappend ports $name
    }
    return $ports
}

proc ::nantic::cal::run {folder name includes vdd choices library} {
    set data [file join $folder cal.data]
    file delete $data
    set output [nantic::bench::run $folder $name [deck $includes $vdd $choices $library]]
    set printed [nantic::bench::parse $output {held final_code windows}]
    set waveform [nantic::settle::read_waveform $data {time v(clk) v(done)}]
    set figures [figures [dict get $waveform time] [dict get $waveform v(clk)] [dict get $waveform v(done)] \
        $vdd $choices [expr {int(round([dict get $printed held]))}]]
    dict set figures final_code [expr {int(round([dict get $printed final_code]))}]
    dict set figures windows [expr {int(round([dict get $printed windows]))}]
    return $figures
}
