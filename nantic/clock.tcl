# Benches of the clock generator: the frequency of every trim code, and the
# phases at one code

namespace eval ::nantic::clock {
    variable reset_ns 20

    # Listed codes, each from the ring's initial condition with the divider
    # held in reset, timed from the first period of CLK. The prediction check
    # and the trials of the phase run use it, where 0.5 % does not matter.
    variable sweep_stop_ns 500
    variable sweep_step_ns 1
    variable least_edges 2

    # Walk over every code in one run: a counter clocked by CLK holds each
    # code for walk_periods periods, the first to settle and the last
    # measured. CLK's edges are too steep for the 1 ns step (its periods
    # scatter by up to 0.8 %), so the period is the mean of the ring's own laps
    # that end in the later half of the measured period.
    variable walk_periods 2
    variable walk_timeout 2
    variable walk_data walk.data

    # The nearest code and the one above it are measured over periods after
    # the first, for the phase lengths at the code above
    variable near_periods 3
    variable near_stop_ns 1100

    # Phase run: two frames are measured after the first
    variable phase_stop_ns 1150
    variable phase_from_ns 300
    variable phase_step_ns 0.1
    variable phase_data phases.data
}

# Trim bits of the clock generator in the included files. Its .subckt line
# must carry the emitter's ports, so that the bench drives every trim gate.
proc ::nantic::clock::trim_bits {includes} {
    set found {}
    foreach path $includes {
        if {![file isfile $path]} {
            error "clock: the file $path to include does not exist"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        set text [regsub -all {\n[ \t]*\+} [string map {\r ""} $text] " "]
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*\.subckt\s+clkgen(\s.*)?$} $line -> ports]} {
                lappend found $path [regexp -all -inline {\S+} $ports]
            }
        }
    }
    if {[llength $found] != 2} {
        error "clock: the included files hold [expr {[llength $found] / 2}] clkgen subcircuits, not one"
    }
    lassign $found path ports
    set bits [llength [lsearch -all -nocase -regexp $ports {^trim[0-9]+$}]]
    if {[catch {nantic::clkgen::ports $bits} expected] || [string toupper $ports] ne $expected} {
        error "clock: the clkgen subcircuit in $path has the ports '$ports', not those that nantic/clkgen.tcl writes"
    }
    return $bits
}

proc ::nantic::clock::check_code {bits code} {
    set top [expr {(1 << $bits) - 1}]
    if {![string is integer -strict $code] || $code < 0 || $code > $top} {
        error "clock: trim code '$code' is not a whole number from 0 to $top"
    }
}

# Supply, trim bits (left to the caller when CODE is empty), reset (held, or
# released after reset_ns), the clock generator and the loads of its phases
proc ::nantic::clock::circuit {includes vdd code load_ff {held 0}} {
    variable reset_ns
    if {![nantic::bench::number $vdd] || $vdd <= 0} {
        error "clock: supply must be a positive number of volts, got '$vdd'"
    }
    if {![nantic::bench::number $load_ff] || $load_ff <= 0} {
        error "clock: the phase load must be a positive number of fF, got '$load_ff'"
    }
    set bits [trim_bits $includes]
    if {$code ne ""} {
        check_code $bits $code
    }
    set lines {}
    foreach path $includes {
        lappend lines ".include \"[file normalize $path]\""
    }
    lappend lines "vdd VDD 0 dc $vdd" "vss VSS 0 dc 0"
    for {set bit 0} {$code ne "" && $bit < $bits} {incr bit} {
        lappend lines "vtrim$bit TRIM$bit 0 dc [expr {(($code >> $bit) & 1) ? $vdd : 0}]"
    }
    if {$held} {
        lappend lines "vrst RST 0 dc $vdd"
    } else {
        lappend lines [format "vrst RST 0 pwl(0 %g %gn %g %gn 0)" $vdd $reset_ns $vdd [expr {$reset_ns + 1}]]
    }
    lappend lines "xdut [join [nantic::clkgen::ports $bits]] clkgen"
    foreach phase {PHI12 PHI34 PHI1 PHI2 PHI3 PHI4} {
        lappend lines "cload_$phase $phase 0 [format %g $load_ff]f"
    }

    # An odd ring has a balanced operating point, so one node starts at VSS
    lappend lines ".ic v(xdut.r0)=0"
    return $lines
}

proc ::nantic::clock::bit_lines {bits vdd code} {
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "alter vtrim$bit dc = [expr {(($code >> $bit) & 1) ? $vdd : 0}]"
    }
    return $lines
}

proc ::nantic::clock::code_data {code} {
    return code_$code.data
}

# Codes walked in one run, each writing CLK to its code_data
proc ::nantic::clock::sweep_deck {includes vdd codes load_ff} {
    variable sweep_stop_ns
    variable sweep_step_ns
    if {[llength $codes] == 0} {
        error "clock: no trim codes to sweep"
    }
    set bits [trim_bits $includes]
    foreach code $codes {
        check_code $bits $code
    }
    if {[llength [lsort -unique $codes]] != [llength $codes]} {
        error "clock: trim codes repeat: $codes"
    }
    set control {"set wr_vecnames" "set wr_singlescale"}
    foreach code $codes {
        lappend control {*}[bit_lines $bits $vdd $code] \
            "tran ${sweep_step_ns}n ${sweep_stop_ns}n" \
            "wrdata [code_data $code] v(CLK)" \
            "destroy all"
    }
    return [nantic::bench::deck "clkgen frequency, trim codes [join $codes]" \
        [circuit $includes $vdd [lindex $codes 0] $load_ff 1] $control]
}

# Frequency of CLK in MHz from its rising edges
proc ::nantic::clock::frequency {times values vdd} {
    variable least_edges
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "clock: the CLK waveform has [llength $times] times and [llength $values] values"
    }
    set edges [nantic::phases::rise_times $times $values [expr {$vdd / 2.0}] [lindex $times 0]]
    if {[llength $edges] < $least_edges} {
        error "clock: CLK has [llength $edges] rising edges, $least_edges are needed, so the ring is stopped or too slow"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    return [expr {1e-6 / $period}]
}

proc ::nantic::clock::read_clk {path} {
    set waveform [nantic::settle::read_waveform $path {time v(clk)}]
    return [list [dict get $waveform time] [dict get $waveform v(clk)]]
}

# Frequency of every code in MHz, in code order. An earlier run's data would
# pass for this one's when ngspice writes none, so each code's file is
# deleted before the run.
proc ::nantic::clock::sweep {folder name includes vdd codes load_ff} {
    set deck [sweep_deck $includes $vdd $codes $load_ff]
    foreach code $codes {
        file delete [file join $folder [code_data $code]]
    }
    nantic::bench::run $folder $name $deck
    set result {}
    foreach code $codes {
        set path [file join $folder [code_data $code]]
        if {![file isfile $path]} {
            error "clock: ngspice wrote no $path (code $code)"
        }
        lassign [read_clk $path] times values
        if {[catch {frequency $times $values $vdd} f]} {
            error "$f (code $code)"
        }
        lappend result $f
    }
    return $result
}

# One run over every code, RST held. The code counts rising edges of CLK
# from the second one on, so that code 0 also settles for a whole period
# after the ring's start. The run pauses once the counter has passed the top
# code, or ends at walk_timeout times its length at NOMINAL_MHZ.
proc ::nantic::clock::walk_deck {includes vdd stages load_ff nominal_mhz} {
    variable sweep_step_ns
    variable walk_periods
    variable walk_timeout
    variable walk_data
    if {![string is integer -strict $stages] || $stages < 3 || $stages % 2 == 0} {
        error "clock: a ring needs an odd stage count of 3 or more, got '$stages'"
    }
    if {![nantic::bench::number $nominal_mhz] || $nominal_mhz <= 0} {
        error "clock: the nominal frequency must be a positive number of MHz, got '$nominal_mhz'"
    }
    # The counter's prescaler divides by a power of two
    set prescale 0
    while {(1 << $prescale) < $walk_periods} {
        incr prescale
    }
    if {$prescale < 1 || (1 << $prescale) != $walk_periods} {
        error "clock: walk_periods must be a power of two of at least 2 (a settling period and a measured one), got '$walk_periods'"
    }
    set bits [trim_bits $includes]
    set half [expr {$vdd / 2.0}]
    set lines [circuit $includes $vdd "" $load_ff 1]

    # The XSPICE bridges cut trtol to 1; 7 is the value of the other benches
    lappend lines ".options xtrtol=7" \
        ".model to_digital adc_bridge(in_low=$half in_high=$half)" \
        "adigital \[VDD CLK\] \[d_high d_clk\] to_digital" \
        ".model latch d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)" \
        ".model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)" \
        ".model gate d_and(rise_delay=1e-12 fall_delay=1e-12)" \
        ".model toggle d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)"

    # Counting starts at the first falling edge after the first rising one
    lappend lines "afirst d_high d_clk null null d_first d_first_b latch" \
        "aclk_b d_clk d_clk_b invert" \
        "aarmed d_first d_clk_b null null d_armed d_armed_b latch" \
        "agate \[d_clk d_armed\] d_count gate"

    # Ripple counter: prescaler, trim bits, then the bit that ends the walk.
    # The delays of 1 ps keep the ripple's passing codes out of the ring.
    set clock d_count
    set stage_count [expr {$prescale + $bits + 1}]
    for {set index 0} {$index < $stage_count} {incr index} {
        lappend lines "acount$index d_high $clock null null d_q$index d_q${index}_b toggle"
        set clock d_q${index}_b
    }
    set outputs {}
    set ports {}
    for {set bit 0} {$bit <= $bits} {incr bit} {
        lappend outputs d_q[expr {$prescale + $bit}]
        lappend ports [expr {$bit < $bits ? "TRIM$bit" : "WALKED"}]
    }
    lappend lines ".model to_analog dac_bridge(out_low=0 out_high=$vdd t_rise=1n t_fall=1n)" \
        "aanalog \[[join $outputs]\] \[[join $ports]\] to_analog"

    set codes [expr {1 << $bits}]
    set stop_us [expr {$walk_timeout * ($walk_periods * $codes + 2) / double($nominal_mhz)}]
    set vectors [list v(CLK)]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend vectors v(TRIM$bit)
    }
    for {set k 0} {$k < $stages} {incr k} {
        lappend vectors v(xdut.[nantic::clkgen::node $stages $k])
    }
    # Saving only these vectors takes 8 % off the CPU time of the long run
    set control [list "set wr_vecnames" "set wr_singlescale" \
        "save [join $vectors] v(WALKED)" \
        "stop when v(WALKED) > $half" \
        [format "tran %gn %.6gu" $sweep_step_ns $stop_us] \
        "wrdata $walk_data [join $vectors]"]
    return [nantic::bench::deck "clkgen frequency of every trim code, one run" $lines $control]
}

# Code set by the trim levels at sample INDEX
proc ::nantic::clock::level_code {trims index half} {
    set code 0
    set bit 0
    foreach levels $trims {
        if {[lindex $levels $index] > $half} {
            incr code [expr {1 << $bit}]
        }
        incr bit
    }
    return $code
}

# Frequency (MHz) and scatter (%) of every code of a walk. TRIMS holds the
# level of each trim bit and RINGS that of each ring node, over TIMES. A lap
# is the time from one crossing of a ring node to its next crossing in the
# same direction; the laps of a code are those that end in the later half
# of its measured period, so each starts at least half a period after the
# code changed. The scatter of a code is the largest relative difference
# between two of its laps.
proc ::nantic::clock::walk_figures {times clk trims rings vdd} {
    variable walk_periods
    set count [llength $times]
    foreach values [list $clk {*}$trims {*}$rings] {
        if {[llength $values] != $count} {
            error "clock: the walk's waveform has $count times and a signal of [llength $values] values"
        }
    }
    if {[llength $trims] < 1 || [llength $rings] < 3} {
        error "clock: the walk needs the trim levels and at least three ring nodes, got [llength $trims] and [llength $rings]"
    }
    set half [expr {$vdd / 2.0}]
    set codes [expr {1 << [llength $trims]}]
    set start [lindex $times 0]
    set edges [nantic::phases::rise_times $times $clk $half $start]
    set needed [expr {$walk_periods * $codes + 1}]
    if {[llength $edges] < $needed} {
        error "clock: CLK rises [llength $edges] times in the walk, $needed are needed for $codes codes, so the ring is stopped or too slow"
    }
    set crossings {}
    foreach values $rings {
        lappend crossings [nantic::phases::rise_times $times $values $half $start] \
            [nantic::phases::rise_times $times [lmap value $values {expr {$vdd - $value}}] $half $start]
    }

    set frequencies {}
    set scatters {}
    for {set code 0} {$code < $codes} {incr code} {
        set end [lindex $edges [expr {$walk_periods * ($code + 1)}]]
        set begin [lindex $edges [expr {$walk_periods * ($code + 1) - 1}]]
        set middle [expr {($begin + $end) / 2.0}]
        set laps {}
        set first Inf
        foreach list $crossings {
            foreach from [lrange $list 0 end-1] to [lrange $list 1 end] {
                if {$to > $middle && $to <= $end} {
                    lappend laps [expr {$to - $from}]
                    set first [expr {min($first, $from)}]
                }
            }
        }
        if {[llength $laps] < 2} {
            error "clock: code $code has [llength $laps] ring laps in its measured period, at least 2 are needed"
        }

        # The counter must hold the code over every lap
        foreach time [list $first $end] {
            set held [level_code $trims [lsearch -sorted -real -bisect $times $time] $half]
            if {$held != $code} {
                error "clock: the trim levels give code $held, not $code, in the measured period of code $code"
            }
        }
        set period [expr {[tcl::mathop::+ {*}$laps] / double([llength $laps])}]
        lappend frequencies [expr {1e-6 / $period}]
        lappend scatters [expr {100.0 * ([tcl::mathfunc::max {*}$laps] - [tcl::mathfunc::min {*}$laps]) / $period}]
    }
    return [dict create frequencies $frequencies scatters $scatters]
}

# Frequency and scatter of every code from one run. The waveform is deleted
# before the run, so that an earlier run's data cannot pass for this one's.
proc ::nantic::clock::walk {folder name includes vdd stages load_ff nominal_mhz} {
    variable walk_data
    set deck [walk_deck $includes $vdd $stages $load_ff $nominal_mhz]
    set path [file join $folder $walk_data]
    file delete $path
    nantic::bench::run $folder $name $deck
    if {![file isfile $path]} {
        error "clock: ngspice wrote no $path"
    }
    set bits [trim_bits $includes]
    set names [list time v(clk)]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend names v(trim$bit)
    }
    for {set k 0} {$k < $stages} {incr k} {
        lappend names v(xdut.[nantic::clkgen::node $stages $k])
    }
    set waveform [nantic::settle::read_waveform $path $names]
    set trims [lmap name [lrange $names 2 [expr {$bits + 1}]] {dict get $waveform $name}]
    set rings [lmap name [lrange $names [expr {$bits + 2}] end] {dict get $waveform $name}]
    return [walk_figures [dict get $waveform time] [dict get $waveform v(clk)] $trims $rings $vdd]
}

# Trim bits of the vector code, set by alter inside the control script
proc ::nantic::clock::vector_bit_lines {bits vdd vector} {
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set weight [expr {1 << $bit}]
        lappend lines "let level = $vdd * (floor($vector / $weight) - 2 * floor($vector / [expr {2 * $weight}]))" \
            "alter vtrim$bit dc = \$&level"
    }
    return $lines
}

# Frequency of the code in the vector code, into the vector f (MHz), and a
# line "code = N f = F" for the log
proc ::nantic::clock::trial_lines {bits vdd vector {periods 0}} {
    variable sweep_stop_ns
    variable sweep_step_ns
    variable near_stop_ns
    set half [expr {$vdd / 2.0}]
    if {$periods == 0} {
        set stop $sweep_stop_ns
        set first 1
        set last 2
        set count 1
    } else {
        set stop $near_stop_ns
        set first 2
        set last [expr {2 + $periods}]
        set count $periods
    }
    return [list {*}[vector_bit_lines $bits $vdd $vector] \
        "tran ${sweep_step_ns}n ${stop}n" \
        "meas tran edge1 when v(CLK)=$half rise=$first" \
        "meas tran edge2 when v(CLK)=$half rise=$last" \
        "let f = $count * 1e-6 / (edge2 - edge1)" \
        "echo trial = \$&$vector f = \$&f"]
}

# One run: successive approximation for the largest code at or under the
# target, the nearer of it and the next code, and the phases at that code.
# The frequency rises with the code, which the freq bench checks.
proc ::nantic::clock::phase_deck {includes vdd load_ff target_mhz} {
    if {![nantic::bench::number $target_mhz] || $target_mhz <= 0} {
        error "clock: the target must be a positive number of MHz, got '$target_mhz'"
    }
    set bits [trim_bits $includes]
    set top [expr {(1 << $bits) - 1}]
    # Vectors made before the first analysis live in the constant plot, which
    # every later plot sees
    set control [list "set wr_vecnames" "set wr_singlescale"]
    variable near_periods
    foreach vector {trial level f low high f_low f_high chosen f_chosen above f_above} {
        lappend control "let $vector = 0"
    }
    lappend control "let code = 0" "let bit = [expr {1 << ($bits - 1)}]" "while bit >= 1" \
        "let trial = code + bit"
    lappend control {*}[trial_lines $bits $vdd trial] \
        "if f <= $target_mhz" "let code = trial" "end" "let bit = floor(bit / 2)" "end"
    lappend control "let low = code" {*}[trial_lines $bits $vdd low $near_periods] "let f_low = f" \
        "let high = min(code + 1, $top)" {*}[trial_lines $bits $vdd high $near_periods] "let f_high = f" \
        "let chosen = low" "let f_chosen = f_low" \
        "if abs(f_high / $target_mhz - 1) < abs(f_low / $target_mhz - 1)" \
        "let chosen = high" "let f_chosen = f_high" "end" \
        "let above = min(chosen + 1, $top)" "let f_above = f_high" \
        "if above gt high" {*}[trial_lines $bits $vdd above $near_periods] "let f_above = f" "end" \
        "if above eq chosen" "let f_above = f_chosen" "end" \
        "echo chosen = \$&chosen" "echo chosen_mhz = \$&f_chosen" \
        "echo above = \$&above" "echo above_mhz = \$&f_above" \
        {*}[vector_bit_lines $bits $vdd chosen] {*}[phase_run_lines]
    return [nantic::bench::deck "clkgen phases at the code nearest $target_mhz MHz" \
        [circuit $includes $vdd 0 $load_ff] $control]
}

# The phase run at the code already set, writing phase_data
proc ::nantic::clock::phase_run_lines {} {
    variable phase_stop_ns
    variable phase_step_ns
    variable phase_data
    return [list "tran ${phase_step_ns}n ${phase_stop_ns}n" \
        "wrdata $phase_data v(CLK) v(PHI12) v(PHI34) v(PHI1) v(PHI2) v(PHI3) v(PHI4) i(vdd)"]
}

# Figures of the phase run in PATH, with the supply current over whole frames
proc ::nantic::clock::phase_figures {path vdd min_phase_ns} {
    variable phase_from_ns
    if {![file isfile $path]} {
        error "clock: ngspice wrote no $path"
    }
    set names {time v(clk) v(phi12) v(phi34) v(phi1) v(phi2) v(phi3) v(phi4) i(vdd)}
    set data [nantic::settle::read_waveform $path $names]
    set waveform [dict create]
    foreach name $names key {time clk phi12 phi34 phi1 phi2 phi3 phi4} {
        dict set waveform $key [dict get $data $name]
    }
    set figures [nantic::phases::measure $waveform $vdd $phase_from_ns $min_phase_ns]
    dict set figures idd_ua [supply_current [dict get $data time] [dict get $data i(vdd)] \
        [dict get $waveform phi12] $vdd $phase_from_ns]
    return $figures
}

# The waveform is deleted before the run, as in sweep
proc ::nantic::clock::phases {folder name includes vdd load_ff target_mhz min_phase_ns} {
    variable phase_data
    set deck [phase_deck $includes $vdd $load_ff $target_mhz]
    set path [file join $folder $phase_data]
    file delete $path
    set output [nantic::bench::run $folder $name $deck]
    set trials {}
    foreach line [split $output \n] {
        if {[regexp {^\s*trial = (\S+) f = (\S+)\s*$} $line -> code f]} {
            lappend trials [list [expr {int(round($code))}] $f]
        }
    }
    if {![file isfile $path]} {
        error "clock: ngspice wrote no $path"
    }
    set chosen [nantic::bench::parse $output {chosen chosen_mhz above above_mhz}]
    set code [expr {int(round([dict get $chosen chosen]))}]
    set above [expr {int(round([dict get $chosen above]))}]

    set figures [phase_figures $path $vdd $min_phase_ns]
    set figures [above_code $figures [dict get $chosen chosen_mhz] [dict get $chosen above_mhz] $min_phase_ns]
    return [dict merge $figures [dict create trim_code $code f_mhz [dict get $chosen chosen_mhz] \
        above_code $above above_mhz [dict get $chosen above_mhz] trials $trials]]
}

# Mean supply current in uA over the whole frames after FROM_NS, a frame
# running from one rise of phi12 to the next; the source's current flows
# into VDD, so the supply's is its negative
proc ::nantic::clock::supply_current {times currents phi12 vdd from_ns} {
    if {[llength $times] != [llength $currents] || [llength $times] != [llength $phi12]} {
        error "clock: the waveform has [llength $times] times, [llength $currents] currents and [llength $phi12] phi12 values"
    }
    set scaled [lmap time $times {expr {$time * 1e9}}]
    set rises [nantic::phases::rise_times $scaled $phi12 [expr {$vdd / 2.0}] $from_ns]
    if {[llength $rises] < 2} {
        error "clock: phi12 rises [llength $rises] times after $from_ns ns, so there is no whole frame for the current"
    }
    set start [lindex $rises 0]
    set end [lindex $rises end]
    set charge 0.0
    foreach t0 [lrange $scaled 0 end-1] t1 [lrange $scaled 1 end] i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        set low [expr {max($t0, $start)}]
        set high [expr {min($t1, $end)}]
        if {$high <= $low} {
            continue
        }
        # the current at the clipped ends, on the line between the samples
        set slope [expr {($i1 - $i0) / ($t1 - $t0)}]
        set a [expr {$i0 + $slope * ($low - $t0)}]
        set b [expr {$i0 + $slope * ($high - $t0)}]
        set charge [expr {$charge + 0.5 * ($a + $b) * ($high - $low)}]
    }
    return [expr {-1e6 * $charge / ($end - $start)}]
}

# Phase lengths at the code above, which the calibration can hold when its
# count leaves it one step high. The period shrinks by T (1 - f / f_above),
# the high half of CLK by the duty cycle's share of that and the low half by
# the rest; phi1 and phi3 sit in the high half. A phase there shorter than
# min_phase_ns folds into gap_min_ns as for the measured code.
proc ::nantic::clock::above_code {figures f_mhz above_mhz min_phase_ns} {
    foreach value [list $f_mhz $above_mhz] {
        if {![nantic::bench::number $value] || $value <= 0} {
            error "clock: the frequencies for the code above must be positive, got '$f_mhz' and '$above_mhz'"
        }
    }
    foreach name {period_ns duty_pct phi1_ns phi2_ns phi3_ns phi4_ns gap_min_ns} {
        if {![dict exists $figures $name]} {
            error "clock: the phase figures have no $name"
        }
    }
    set shrink [expr {[dict get $figures period_ns] * (1 - $f_mhz / double($above_mhz))}]
    set duty [expr {[dict get $figures duty_pct] / 100.0}]
    set shortest Inf
    foreach name {phi1 phi2 phi3 phi4} share [list $duty [expr {1 - $duty}] $duty [expr {1 - $duty}]] {
        set length [expr {[dict get $figures ${name}_ns] - $shrink * $share}]
        dict set figures ${name}_above_ns $length
        set shortest [expr {min($shortest, $length)}]
    }
    set short [nantic::phases::significant [expr {max(0, $min_phase_ns - $shortest)}]]
    dict set figures phase_short_above_ns $short
    if {$short > 0} {
        dict set figures gap_min_ns [expr {min([dict get $figures gap_min_ns], -$short)}]
    }
    return $figures
}
