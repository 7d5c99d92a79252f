# Settling bench of the switched-capacitor integrator

namespace eval ::nantic::settle {
    namespace export bench measure read_waveform value_at

    # A quarter of the frame is half a period of the clock generator's ring,
    # whose frequency designs/clkgen.tcl sets
    variable quarter_ns
    variable gap_ns 5
    variable edge_ns 1
    variable margin_ns 1
    variable start_ns 10
    variable charging_frames 2
    variable hold_ns 400
    variable nominal_ns 88

    # Integrator state and input step, in fractions of VDD
    variable state 0.1
    variable step 0.5

    # Measure
    variable band 1e-3
    variable step_tolerance 0.1
    variable data settle.data
}

nantic::clkgen::design
set ::nantic::settle::quarter_ns [expr {1e3 / [dict get $::design::clkgen::ring ring_mhz] / 2.0}]

proc ::nantic::settle::finite {value} {
    # NaN makes expr raise, so the catch also rejects it
    if {![string is double -strict $value]
            || [catch {expr {abs($value) < Inf}} ok] || !$ok} {
        return 0
    }
    return 1
}

# Waveform lists
proc ::nantic::settle::check_waveform {times values} {
    if {[llength $times] != [llength $values]} {
        error "settle: the waveform has [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "settle: the waveform has [llength $times] points, at least 2 are needed"
    }
    set previous ""
    foreach time $times value $values {
        if {![finite $time] || ![finite $value]} {
            error "settle: the waveform point '$time $value' is not a pair of finite numbers"
        }
        if {$previous ne "" && $time <= $previous} {
            error "settle: the waveform times do not rise at $previous then $time"
        }
        set previous $time
    }
}

# Linear interpolation, refused outside the waveform
proc ::nantic::settle::value_at {times values time} {
    if {![finite $time]} {
        error "settle: time '$time' is not a finite number"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$time < $first || $time > $last} {
        error "settle: time $time lies outside the waveform, which runs from $first to $last"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# The final value is the value at END, and the band is a fraction of the step
# from the value at START to it. The settling time runs from EDGE to the last
# exit from the band. A waveform still moving at END leaves the band around its
# END value shortly before END, so it gets nearly the whole window and fails.
proc ::nantic::settle::measure {times values edge end start sense} {
    variable band
    check_waveform $times $values
    foreach {name value} [list edge $edge end $end start $start] {
        if {![finite $value]} {
            error "settle: $name time '$value' is not a finite number"
        }
    }
    if {!($start <= $edge && $edge < $end)} {
        error "settle: the times must run start <= edge < end, got start $start, edge $edge, end $end"
    }
    switch -exact -- $sense {
        rising {set sign 1}
        falling {set sign -1}
        default {error "settle: the sense must be rising or falling, got '$sense'"}
    }

    set final [value_at $times $values $end]
    set initial [value_at $times $values $start]
    set size [expr {$final - $initial}]
    if {$size * $sign <= 0} {
        error "settle: the waveform goes from [format %.6g $initial] at $start to [format %.6g $final] at $end, a change of [format %.6g $size], but a $sense step was expected"
    }
    set width [expr {$band * abs($size)}]

    # Points of the window, with its ends interpolated
    set window [list [list $edge [value_at $times $values $edge]]]
    foreach time $times value $values {
        if {$time > $edge && $time < $end} {
            lappend window [list $time $value]
        }
    }
    lappend window [list $end $final]

    lassign [lindex $window 0] time value
    if {abs($value - $final) <= $width} {
        error "settle: the waveform is already inside the band at the edge $edge ([format %.6g $value] against a final value of [format %.6g $final]), so the edge does not start the step"
    }

    # Last point outside the band, then its crossing into the band
    for {set index [expr {[llength $window] - 2}]} {$index >= 0} {incr index -1} {
        lassign [lindex $window $index] time value
        if {abs($value - $final) > $width} {
            break
        }
    }
    lassign [lindex $window [expr {$index + 1}]] next_time next_value
    set deviation [expr {$value - $final}]
    set next_deviation [expr {$next_value - $final}]
    set limit [expr {$deviation > 0 ? $width : -$width}]
    set exit [expr {$time + ($next_time - $time) * ($deviation - $limit) / ($deviation - $next_deviation)}]

    return [dict create settle [expr {$exit - $edge}] exit $exit final $final \
        initial $initial step $size band $width]
}

# wrdata file with a header of vector names
proc ::nantic::settle::read_waveform {path names} {
    if {![file isfile $path]} {
        error "settle: the waveform file $path does not exist"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} {
        error "settle: the waveform file $path is empty"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string tolower $header] ne [string tolower $names]} {
        error "settle: the waveform file $path has the columns '$header', not '$names'"
    }

    set count [llength $names]
    foreach name $names {
        set columns($name) {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "settle: line $number of $path has [llength $fields] fields, not $count: '$line'"
        }
        foreach name $names field $fields {
            if {![finite $field]} {
                error "settle: line $number of $path holds '$field', not a finite number"
            }
            lappend columns($name) $field
        }
    }
    if {$number < 3} {
        error "settle: the waveform file $path has [expr {$number - 1}] points, at least 2 are needed"
    }
    set result [dict create]
    foreach name $names {
        dict set result $name $columns($name)
    }
    return $result
}

# Phase schedule
#
# A frame is four quarters. Each phase sits in its quarter with half a gap on
# either side. phi12 and phi34 are fully high 1 ns before their first phase
# rises and start to fall 1 ns after their second phase is low. At the
# operating point every phase is high, which shorts both feedback capacitors,
# so the integrator starts empty. The inputs sit at REF then, so the sampling
# and reference switches agree. All phases fall before the first frame.
proc ::nantic::settle::schedule {} {
    variable quarter_ns
    variable gap_ns
    variable edge_ns
    variable margin_ns
    variable start_ns
    variable charging_frames
    variable hold_ns
    set frame [expr {4 * $quarter_ns}]

    # An empty rise means high from the start
    set pulses [dict create]
    foreach name {phi1 phi2 phi3 phi4 phi12 phi34} {
        dict set pulses $name [list [list "" $edge_ns]]
    }
    for {set index 0} {$index <= $charging_frames} {incr index} {
        set origin [expr {$start_ns + $index * $frame}]
        set phases {}
        foreach quarter {0 1 2 3} {
            set rise [expr {$origin + $quarter * $quarter_ns + $gap_ns / 2.0}]
            set fall [expr {$origin + ($quarter + 1) * $quarter_ns - $gap_ns / 2.0 - $edge_ns}]
            lappend phases [list $rise $fall]
        }
        set covers {}
        foreach {first second} $phases {
            set rise [expr {[lindex $first 0] - $margin_ns - $edge_ns}]
            set fall [expr {[lindex $second 1] + $edge_ns + $margin_ns}]
            lappend covers [list $rise $fall]
        }
        if {$index < $charging_frames} {
            foreach name {phi1 phi2 phi3 phi4 phi12 phi34} pulse [concat $phases $covers] {
                dict lappend pulses $name $pulse
            }
            continue
        }

        # Step frame, cut at the end of its held integrating phase
        set edge_start [lindex $phases 1 0]
        set edge [expr {$edge_start + $edge_ns / 2.0}]
        set end [expr {$edge + $hold_ns}]
        set held [expr {$end + $edge_ns}]
        dict lappend pulses phi1 [lindex $phases 0]
        dict lappend pulses phi2 [list $edge_start $held]
        dict lappend pulses phi12 [list [lindex $covers 0 0] [expr {$held + $edge_ns + $margin_ns}]]
    }

    # Input edges centred in the gap before phi1
    set inputs {}
    foreach index [list 0 $charging_frames] {
        lappend inputs [expr {$start_ns + $index * $frame - $edge_ns / 2.0}]
    }
    return [dict create pulses $pulses inputs $inputs \
        edge_start $edge_start edge $edge end $end]
}

proc ::nantic::settle::nanoseconds {time} {
    return [format %.9gn $time]
}

proc ::nantic::settle::pwl {pulses low high} {
    variable edge_ns
    set points [list 0 $low]
    foreach pulse $pulses {
        lassign $pulse rise fall
        if {$rise eq ""} {
            set points [list 0 $high]
        } else {
            lappend points [nanoseconds $rise] $low [nanoseconds [expr {$rise + $edge_ns}]] $high
        }
        lappend points [nanoseconds $fall] $high [nanoseconds [expr {$fall + $edge_ns}]] $low
    }
    return "pwl([join $points])"
}

proc ::nantic::settle::step_pwl {times levels} {
    variable edge_ns
    set points [list 0 [lindex $levels 0]]
    foreach time $times before [lrange $levels 0 end-1] after [lrange $levels 1 end] {
        lappend points [nanoseconds $time] $before [nanoseconds [expr {$time + $edge_ns}]] $after
    }
    return "pwl([join $points])"
}

# Transmission gate; SIZES holds the length, the diffusion length for ad and
# as (empty where the model computes them) and the widths of each role
proc ::nantic::settle::tgate {kit sizes role name a b on} {
    set length [dict get $sizes length]
    set diffusion [dict get $sizes diffusion]
    set lines {}
    foreach type {n p} width [dict get $sizes $role] gate [list $on ${on}_b] bulk {VSS VDD} {
        set line [nantic::kit::device_line $kit $type ${name}_$type $a $gate $b $bulk $width $length]
        if {$diffusion ne ""} {
            set area [format %.6g [expr {$width * $diffusion}]]
            set perimeter [format %.6g [expr {2 * ($width + $diffusion)}]]
            append line " ad=$area as=$area pd=$perimeter ps=$perimeter"
        }
        lappend lines $line
    }
    return $lines
}

# One half of the fully differential integrator of The Fully Differential Sigma
# Delta Modulator for Biomedical Audio Front-End Circuit, section 4.2, as drawn
# from its equations 4.1 and 4.2. In the reset phase (phi1 or phi3) a switch
# shorts IN to OUT, Cs samples VI against that auto-zero level, and Cf holds its
# charge with its OUT plate open. In the integrating phase (phi2 or phi4) Cs
# moves to REF and Cf closes the loop from OUT to IN. The half is joined to the
# shared input through phi12 for the positive half and phi34 for the negative.
#
# The output switch is four times wider than the others because it passes the
# output swing, and near 1 V at ss, -40 C neither device of a 1.8 V gate
# conducts well. Narrower output switches make the integrator ring there.
proc ::nantic::settle::half {kit integrator suffix input reset integrate serve} {
    set sampling_pf [dict get $integrator sampling_pf]
    set feedback_pf [dict get $integrator feedback_pf]
    set bottom a$suffix
    set top x$suffix
    set plate y$suffix
    set switches [dict get $integrator switches]
    set lines [list \
        "cs$suffix $bottom $top [format %.6g $sampling_pf]p" \
        "cf$suffix $top $plate [format %.6g $feedback_pf]p"]
    lappend lines {*}[tgate $kit $switches plain sample$suffix $input $bottom $reset]
    lappend lines {*}[tgate $kit $switches plain reference$suffix REF $bottom $integrate]
    lappend lines {*}[tgate $kit $switches plain serve$suffix $top IN $serve]
    lappend lines {*}[tgate $kit $switches output feedback$suffix $plate OUT $integrate]
    lappend lines {*}[tgate $kit $switches plain zero$suffix IN OUT $reset]
    return $lines
}

proc ::nantic::settle::circuit {kit integrator includes vdd code schedule} {
    variable charging_frames
    variable state
    variable step
    nantic::bench::check_code $code
    set load_pf [dict get $integrator load_pf]
    set sampling_pf [dict get $integrator sampling_pf]
    set feedback_pf [dict get $integrator feedback_pf]
    set lines {}
    foreach path $includes {
        if {![file isfile $path]} {
            error "settle: the file $path to include does not exist"
        }
        lappend lines ".include \"[file normalize $path]\""
    }
    lappend lines \
        "vdd VDD 0 dc $vdd" \
        "vss VSS 0 dc 0" \
        "vref REF 0 dc [format %.6g [expr {$vdd / 2.0}]]"
    foreach index {0 1 2} {
        lappend lines "vtrim$index TRIM$index 0 dc [expr {(($code >> $index) & 1) ? $vdd : 0}]"
    }
    lappend lines \
        "xdut IN OUT TRIM0 TRIM1 TRIM2 VDD VSS invamp" \
        "cl OUT 0 [format %.6g $load_pf]p"

    # Ideal phases and their inverses
    dict for {name pulses} [dict get $schedule pulses] {
        lappend lines \
            "v$name $name 0 [pwl $pulses 0 $vdd]" \
            "v${name}_b ${name}_b 0 [pwl $pulses $vdd 0]"
    }

    # Inputs about REF, mirrored for the negative half
    set ratio [expr {double($sampling_pf) / $feedback_pf}]
    set charge [expr {$state / ($charging_frames * $ratio)}]
    set times [dict get $schedule inputs]
    set positive {}
    set negative {}
    foreach level [list 0 $charge $step] {
        lappend positive [format %.6g [expr {$vdd * (0.5 + $level)}]]
        lappend negative [format %.6g [expr {$vdd * (0.5 - $level)}]]
    }
    lappend lines \
        "vinp VIP 0 [step_pwl $times $positive]" \
        "vinn VIN 0 [step_pwl $times $negative]"

    # Both halves are drawn. The step frame ends in the held phi2 of the positive
    # half, so the negative half is idle there and loads IN and OUT with its open
    # switches, as in operation.
    lappend lines {*}[half $kit $integrator p VIP phi1 phi2 phi12]
    lappend lines {*}[half $kit $integrator n VIN phi3 phi4 phi34]
    return $lines
}

# Transient with the tolerances of the bench, and OUT written to the run folder
proc ::nantic::settle::control {stop_ns} {
    variable data
    return [list \
        "option reltol=1e-5 vntol=1e-6" \
        "set wr_vecnames" \
        "set wr_singlescale" \
        "tran 0.1n [nanoseconds $stop_ns] 0 0.1n" \
        "wrdata $data v(out)"]
}

proc ::nantic::settle::deck {kit integrator includes vdd code schedule} {
    return [nantic::bench::deck "invamp integrator settling, trim code $code" \
        [circuit $kit $integrator $includes $vdd $code $schedule] [control [dict get $schedule end]]]
}

# Waveform of a run folder, times in ns
proc ::nantic::settle::waveform {folder} {
    variable data
    set columns [read_waveform [file join $folder $data] {time v(out)}]
    set times {}
    foreach time [dict get $columns time] {
        lappend times [expr {$time * 1e9}]
    }
    return [list $times [dict get $columns v(out)]]
}

# Charge balance: the output step must lie within step_tolerance of EXPECTED
proc ::nantic::settle::balance {found expected} {
    variable step_tolerance
    if {![finite $found] || ![finite $expected] || $expected <= 0} {
        error "settle: charge balance needs finite steps and a positive expected step, got '$found' and '$expected'"
    }
    if {abs($found - $expected) > $step_tolerance * $expected} {
        error "settle: the output steps by [format %.4g $found] V where charge balance gives [format %.4g $expected] V, so the integrator does not integrate"
    }
}

# Error at TIME against FINAL, in ppm of STEP
proc ::nantic::settle::nominal_error {times values time final step} {
    if {![finite $final] || ![finite $step] || $step == 0} {
        error "settle: the nominal error needs a finite final value and a step other than 0, got '$final' and '$step'"
    }
    set value [value_at $times $values $time]
    return [expr {1e6 * abs($value - $final) / abs($step)}]
}

# INTEGRATOR holds load_pf, sampling_pf, feedback_pf and switches, from the
# design source
proc ::nantic::settle::bench {folder includes vdd code kit integrator} {
    variable data
    variable nominal_ns
    variable state
    variable step
    if {![nantic::bench::number $vdd] || $vdd <= 0} {
        error "settle: supply must be a positive number of volts, got '$vdd'"
    }
    foreach key {load_pf sampling_pf feedback_pf} {
        if {[catch {dict get $integrator $key} value] || ![nantic::bench::number $value] || $value <= 0} {
            error "settle: the integrator needs a positive $key in pF, got '$integrator'"
        }
    }
    if {[catch {dict get $integrator switches} switches] || [catch {dict get $switches length}]} {
        error "settle: the integrator has no switch sizes: '$integrator'"
    }
    set sampling_pf [dict get $integrator sampling_pf]
    set feedback_pf [dict get $integrator feedback_pf]
    set schedule [schedule]
    set text [deck $kit $integrator $includes $vdd $code $schedule]

    set folder [file normalize $folder]
    file mkdir $folder
    file delete -force [file join $folder $data]
    nantic::kit::prepare_run $kit $folder
    nantic::bench::run $folder settle $text [dict get [nantic::kit::get $kit] env]

    lassign [waveform $folder] times values
    set edge [dict get $schedule edge]
    set result [measure $times $values $edge [dict get $schedule end] \
        [dict get $schedule edge_start] rising]

    # The output leaves the reset level for the integrator's new state, which
    # charge balance puts at the charging state plus the step times Cs/Cf.
    set found [dict get $result step]
    balance $found [expr {$vdd * ($state + $step * $sampling_pf / $feedback_pf)}]

    set error [nominal_error $times $values [expr {$edge + $nominal_ns}] [dict get $result final] $found]
    return [dict create \
        t_settle_ns [dict get $result settle] \
        err_nominal_ppm $error \
        step_v $found \
        reset_v [dict get $result initial] \
        final_v [dict get $result final] \
        code $code]
}
