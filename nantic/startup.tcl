# Start-up bench of the clock generator's ring: from a VDD ramp, and from a
# state with three travelling edges

namespace eval ::nantic::startup {
    # Every run holds the divider in reset. The ring nodes are forced
    # through switches for the first nanosecond, which .ic cannot do for a
    # second state in the same ngspice run.
    variable force_ns 1
    variable step_ns 1
    variable one_stop_ns 1000
    variable ramp_us 1
    variable ramp_stop_ns 1600
    variable three_stop_ns 2900
    variable back_by_ns 2000
    variable tolerance_pct 1
}

# Node levels (0 or 1) of a state with EDGES pairs of equal neighbours.
# Stage k drives node k from node k - 1, and a pair of equal neighbours is a
# stage that is about to switch, so each pair is one travelling edge.
proc ::nantic::startup::pattern {stages edges} {
    if {![string is integer -strict $stages] || $stages < 3 || $stages % 2 == 0} {
        error "startup: a ring needs an odd stage count of 3 or more, got '$stages'"
    }
    if {$edges ni {1 3} || $edges > $stages} {
        error "startup: a state with $edges edges in $stages stages is not built"
    }
    # The last node and node 0 are the wrap-around pair; the others are
    # spread evenly
    set equal {}
    for {set pair 1} {$pair < $edges} {incr pair} {
        lappend equal [expr {int(round($pair * $stages / double($edges)))}]
    }
    set levels 0
    for {set k 1} {$k < $stages} {incr k} {
        set previous [lindex $levels end]
        lappend levels [expr {$k in $equal ? $previous : 1 - $previous}]
    }
    return $levels
}

# Pairs of equal neighbours around the ring, the wrap-around pair included
proc ::nantic::startup::edge_count {levels} {
    set count 0
    set previous [lindex $levels end]
    foreach level $levels {
        if {$level == $previous} {
            incr count
        }
        set previous $level
    }
    return $count
}

proc ::nantic::startup::deck {includes vdd stages codes load_ff} {
    variable force_ns
    variable step_ns
    variable one_stop_ns
    variable ramp_us
    variable ramp_stop_ns
    variable three_stop_ns
    if {![nantic::bench::number $vdd] || $vdd <= 0} {
        error "startup: supply must be a positive number of volts, got '$vdd'"
    }
    set bits [nantic::clock::trim_bits $includes]
    foreach code $codes {
        nantic::clock::check_code $bits $code
    }
    if {[llength $codes] == 0 || [llength [lsort -unique $codes]] != [llength $codes]} {
        error "startup: the codes '$codes' are empty or repeat"
    }
    set one [pattern $stages 1]
    set three [pattern $stages 3]

    set lines {}
    foreach path $includes {
        lappend lines ".include \"[file normalize $path]\""
    }
    lappend lines "vdd VDD 0 pwl(0 $vdd 1 $vdd)" "vss VSS 0 dc 0"
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "vtrim$bit TRIM$bit 0 dc 0"
    }
    lappend lines "vrst RST 0 dc $vdd" "xdut [join [nantic::clkgen::ports $bits]] clkgen"
    foreach phase {PHI12 PHI34 PHI1 PHI2 PHI3 PHI4} {
        lappend lines "cload_$phase $phase 0 [format %g $load_ff]f"
    }
    lappend lines [format "vforce force 0 pwl(0 1 %gn 1 %gn 0)" $force_ns [expr {$force_ns + 1}]] \
        ".model hold sw(vt=0.5 vh=0.1 ron=10 roff=1e12)"
    for {set k 0} {$k < $stages} {incr k} {
        lappend lines "vset$k set$k 0 dc 0" "shold$k xdut.[nantic::clkgen::node $stages $k] set$k force 0 hold"
    }

    set control {"set wr_vecnames" "set wr_singlescale"}
    foreach code $codes {
        lappend control {*}[nantic::clock::bit_lines $bits $vdd $code]
        foreach state {one three} levels [list $one $three] stop [list $one_stop_ns $three_stop_ns] {
            set k 0
            foreach level $levels {
                lappend control "alter vset$k dc = [expr {$level * $vdd}]"
                incr k
            }
            lappend control "tran ${step_ns}n ${stop}n" "wrdata ${state}_$code.data v(CLK)" "destroy all"
        }
        lappend control "alter @vforce\[pwl\] = \[ 0 0 1 0 \]" \
            "alter @vdd\[pwl\] = \[ 0 0 ${ramp_us}e-6 $vdd \]" \
            "tran ${step_ns}n ${ramp_stop_ns}n" "wrdata ramp_$code.data v(CLK)" "destroy all" \
            [format "alter @vforce\[pwl\] = \[ 0 1 %ge-9 1 %ge-9 0 \]" $force_ns [expr {$force_ns + 1}]] \
            "alter @vdd\[pwl\] = \[ 0 $vdd 1 $vdd \]"
    }
    return [nantic::bench::deck "clkgen start-up, codes [join $codes]" $lines $control]
}

# Rising edges of CLK in ns after FROM_NS
proc ::nantic::startup::rises {times values vdd from_ns} {
    set scaled [lmap time $times {expr {$time * 1e9}}]
    return [nantic::phases::rise_times $scaled $values [expr {$vdd / 2.0}] $from_ns]
}

# Figures of one code from its three waveforms, each {times values}. The
# one-edge frequency comes from the periods after the first of the run
# forced into one edge. The three-edge run must be within tolerance of it
# from back_by_ns on, and the ramp must have started the ring by its end.
proc ::nantic::startup::judge {one three ramp vdd} {
    variable back_by_ns
    variable tolerance_pct
    variable ramp_us
    set edges [rises {*}$one $vdd 0]
    if {[llength $edges] < 3} {
        error "startup: the ring forced into one edge has [llength $edges] rising edges, 3 are needed"
    }
    set f_one [expr {1e3 * ([llength $edges] - 2) / ([lindex $edges end] - [lindex $edges 1])}]

    set back [rises {*}$three $vdd $back_by_ns]
    if {[llength $back] >= 2} {
        set f_three [expr {1e3 * ([llength $back] - 1) / ([lindex $back end] - [lindex $back 0])}]
    } else {
        set f_three 0.0
    }
    set error [expr {100.0 * ($f_three / $f_one - 1)}]
    set three_ok [expr {abs($error) <= $tolerance_pct}]

    set ramp_edges [llength [rises {*}$ramp $vdd [expr {$ramp_us * 1e3}]]]
    set ramp_ok [expr {$ramp_edges >= 2}]
    return [dict create f_one_mhz $f_one f_three_mhz $f_three three_err_pct $error three_ok $three_ok \
        ramp_edges $ramp_edges ramp_ok $ramp_ok ok [expr {$three_ok && $ramp_ok}]]
}

proc ::nantic::startup::run {folder name includes vdd stages codes load_ff} {
    set paths {}
    foreach code $codes {
        foreach state {one three ramp} {
            set path [file join $folder ${state}_$code.data]
            file delete $path
            lappend paths $path
        }
    }
    nantic::bench::run $folder $name [deck $includes $vdd $stages $codes $load_ff]
    set result [dict create]
    set start_ok 1
    foreach code $codes {
        set waves {}
        foreach state {one three ramp} {
            set path [file join $folder ${state}_$code.data]
            if {![file isfile $path]} {
                error "startup: ngspice wrote no $path"
            }
            lappend waves [nantic::clock::read_clk $path]
        }
        set figures [judge {*}$waves $vdd]
        dict set result $code $figures
        set start_ok [expr {$start_ok && [dict get $figures ok]}]
    }
    dict set result start_ok $start_ok
    return $result
}
