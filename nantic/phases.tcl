# Clock and phase timing of the clock generator's benches

namespace eval ::nantic::phases {
    namespace export measure
    variable signals {clk phi12 phi34 phi1 phi2 phi3 phi4}
    variable pairs {{phi1 phi2} {phi1 phi3} {phi1 phi4} {phi2 phi3} {phi2 phi4} {phi3 phi4} {phi12 phi34}}
    variable covers {phi12 {phi1 phi2} phi34 {phi3 phi4}}

    # Shortfalls up to 1 fs are rounding of the time scale from seconds to ns,
    # so a phase exactly at its limit is not called short
    variable resolution_ns 1e-6

    # The frame of phi12 against two clock periods, as a fraction
    variable frame_tolerance 0.01

    # Phases out of order count as minus the length of their half, at least
    # this much, so that a glitch of a half never reads as a near miss
    variable order_floor_ns 1.0
}

proc ::nantic::phases::finite {value} {
    # NaN makes expr raise, so the catch also rejects it
    return [expr {[string is double -strict $value]
        && ![catch {expr {abs($value) < Inf}} ok] && $ok}]
}

# Waveform vectors, with the times returned in ns
proc ::nantic::phases::check_waveform {waveform} {
    variable signals
    if {[catch {dict size $waveform}]} {
        error "phases: the waveform is not a dict of vectors"
    }
    foreach name [list time {*}$signals] {
        if {![dict exists $waveform $name]} {
            error "phases: the waveform has no vector '$name', only '[dict keys $waveform]'"
        }
    }

    set times [dict get $waveform time]
    set count [llength $times]
    if {$count < 2} {
        error "phases: the waveform has $count points, at least 2 are needed"
    }
    foreach name $signals {
        set values [dict get $waveform $name]
        if {[llength $values] != $count} {
            error "phases: the waveform has $count times but [llength $values] values of $name"
        }
        foreach value $values {
            if {![finite $value]} {
                error "phases: $name holds '$value', not a finite number"
            }
        }
    }

    set scaled {}
    set previous ""
    foreach time $times {
        if {![finite $time]} {
            error "phases: the time '$time' is not a finite number"
        }
        if {$previous ne "" && $time <= $previous} {
            error "phases: the waveform times do not rise at $previous then $time"
        }
        lappend scaled [expr {$time * 1e9}]
        set previous $time
    }
    return $scaled
}

# High intervals at THRESHOLD as {start end rose fell}, clipped to the part
# from FROM on. rose and fell say whether the ends are crossings inside that
# part; an interval is a complete pulse only with both.
proc ::nantic::phases::intervals {times values threshold from} {
    set found {}
    set start ""
    set rose 0
    set previous_time ""
    foreach time $times value $values {
        set high [expr {$value > $threshold}]
        if {$previous_time eq ""} {
            if {$high} {
                set start $time
            }
        } elseif {$high != $previous_high} {
            set crossing [expr {$previous_time + ($time - $previous_time)
                * ($threshold - $previous_value) / ($value - $previous_value)}]
            if {$high} {
                set start $crossing
                set rose 1
            } else {
                lappend found [list $start $crossing $rose 1]
                set start ""
                set rose 0
            }
        }
        set previous_time $time
        set previous_value $value
        set previous_high $high
    }
    if {$start ne ""} {
        lappend found [list $start $previous_time $rose 0]
    }

    set result {}
    foreach interval $found {
        lassign $interval start end rose fell
        if {$end <= $from} {
            continue
        }
        if {$start < $from} {
            set start $from
            set rose 0
        }
        lappend result [list $start $end $rose $fell]
    }
    return $result
}

proc ::nantic::phases::pulses {intervals} {
    set result {}
    foreach interval $intervals {
        lassign $interval start end rose fell
        if {$rose && $fell} {
            lappend result [list $start $end]
        }
    }
    return $result
}

# Intervals that start with a rising crossing
proc ::nantic::phases::rises {intervals} {
    set result {}
    foreach interval $intervals {
        if {[lindex $interval 2]} {
            lappend result $interval
        }
    }
    return $result
}

# Times of the rising crossings at THRESHOLD from FROM on
proc ::nantic::phases::rise_times {times values threshold from} {
    return [lmap interval [rises [intervals $times $values $threshold $from]] {lindex $interval 0}]
}

# Least separation over all pairs of pulses, negative where they overlap
proc ::nantic::phases::gap {first second} {
    set least Inf
    foreach one $first {
        lassign $one one_start one_end
        foreach other $second {
            lassign $other other_start other_end
            set least [expr {min($least, max($other_start - $one_end, $one_start - $other_end))}]
        }
    }
    return $least
}

# Shortfall of the cover interval that overlaps PULSE most; without any
# overlap the whole pulse is uncovered
proc ::nantic::phases::shortfall {pulse intervals} {
    lassign $pulse start end
    set best ""
    set most 0
    foreach interval $intervals {
        lassign $interval cover_start cover_end
        set overlap [expr {min($end, $cover_end) - max($start, $cover_start)}]
        if {$overlap > $most} {
            set most $overlap
            set best $interval
        }
    }
    if {$best eq ""} {
        return [expr {$end - $start}]
    }
    lassign $best cover_start cover_end
    return [expr {max($cover_start - $start, $end - $cover_end, 0)}]
}

# Index of the interval of HALVES that PULSE overlaps most. The overlap is
# negative apart, so a pulse outside every half goes to the nearest one and
# is left to the cover check.
proc ::nantic::phases::owner {pulse halves} {
    lassign $pulse start end
    set best ""
    set most -Inf
    set index 0
    foreach half $halves {
        lassign $half half_start half_end
        set overlap [expr {min($end, $half_end) - max($start, $half_start)}]
        if {$overlap > $most} {
            set most $overlap
            set best $index
        }
        incr index
    }
    return $best
}

# Length of the longest complete pulse of HALVES that does not hold exactly
# one pulse of each quarter phase, starting in the order of QUARTERS (a dict
# of name and pulses), or 0 when every one does
proc ::nantic::phases::disorder {halves quarters} {
    variable order_floor_ns
    set held [lrepeat [llength $halves] {}]
    dict for {name quarter_pulses} $quarters {
        foreach pulse $quarter_pulses {
            set index [owner $pulse $halves]
            lset held $index [linsert [lindex $held $index] end [list [lindex $pulse 0] $name]]
        }
    }

    set worst 0
    foreach half $halves members $held {
        lassign $half start end rose fell
        if {!($rose && $fell)} {
            continue
        }
        set members [lsort -real -index 0 $members]
        set starts [lmap member $members {lindex $member 0}]
        set ordered [expr {[lmap member $members {lindex $member 1}] eq [dict keys $quarters]}]
        foreach earlier [lrange $starts 0 end-1] later [lrange $starts 1 end] {
            if {$earlier >= $later} {
                set ordered 0
            }
        }
        if {!$ordered} {
            set worst [expr {max($worst, $end - $start, $order_floor_ns)}]
        }
    }
    return $worst
}

proc ::nantic::phases::significant {shortfall} {
    variable resolution_ns
    return [expr {$shortfall > $resolution_ns ? $shortfall : 0}]
}

proc ::nantic::phases::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc ::nantic::phases::measure {waveform vdd from_ns min_phase_ns} {
    variable signals
    variable pairs
    variable covers
    variable frame_tolerance
    if {![finite $vdd] || $vdd <= 0} {
        error "phases: vdd must be a positive number, got '$vdd'"
    }
    if {![finite $from_ns]} {
        error "phases: the start time must be a finite number of ns, got '$from_ns'"
    }
    if {![finite $min_phase_ns] || $min_phase_ns < 0} {
        error "phases: the least phase length must be a finite number of ns, 0 or more, got '$min_phase_ns'"
    }
    set times [check_waveform $waveform]
    set threshold [expr {$vdd / 2.0}]

    # Pulses of every signal
    foreach name $signals {
        set high($name) [intervals $times [dict get $waveform $name] $threshold $from_ns]
        set pulses($name) [pulses $high($name)]
        if {[llength $pulses($name)] == 0} {
            error "phases: $name has no complete pulse after $from_ns ns"
        }
    }

    # Clock period and duty cycle. Every high interval but the last ends in a
    # fall, so each period holds its own high time.
    set edges [rises $high(clk)]
    if {[llength $edges] < 3} {
        error "phases: clk needs 3 rising edges after $from_ns ns for 2 complete periods, it has [llength $edges]"
    }
    set periods {}
    set duties {}
    foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        lassign $edge rise fall
        set period [expr {[lindex $next 0] - $rise}]
        lappend periods $period
        lappend duties [expr {100.0 * ($fall - $rise) / $period}]
    }

    set frames [rises $high(phi12)]
    if {[llength $frames] < 2} {
        error "phases: phi12 needs 2 rising edges after $from_ns ns for the frame, it has [llength $frames]"
    }
    set frame [expr {([lindex $frames end 0] - [lindex $frames 0 0]) / ([llength $frames] - 1)}]

    # Frame of two clock periods
    set clock_period [mean $periods]
    set frame_error [expr {abs($frame - 2 * $clock_period)}]
    set frame_ok [expr {[significant [expr {$frame_error - $frame_tolerance * 2 * $clock_period}]] == 0}]
    set frame_short [expr {$frame_ok ? 0 : $frame_error}]

    set result [dict create]
    set gaps {}
    foreach pair $pairs {
        lassign $pair first second
        set value [gap $pulses($first) $pulses($second)]
        dict set result gap_${first}_${second}_ns $value
        lappend gaps $value
    }

    # Cover of the quarter phases by their halves
    set cover_short 0
    dict for {cover names} $covers {
        foreach name $names {
            foreach pulse $pulses($name) {
                set cover_short [expr {max($cover_short, [shortfall $pulse $high($cover)])}]
            }
        }
    }
    set cover_short [significant $cover_short]
    set cover_ok [expr {$cover_short == 0}]

    # Order of the quarter phases in their halves
    set order_short 0
    dict for {cover names} $covers {
        set quarters [dict create]
        foreach name $names {
            dict set quarters $name $pulses($name)
        }
        set order_short [expr {max($order_short, [disorder $high($cover) $quarters])}]
    }
    set order_ok [expr {$order_short == 0}]

    set shortest Inf
    foreach name {phi1 phi2 phi3 phi4} {
        set length [tcl::mathfunc::min {*}[lmap pulse $pulses($name) {
            expr {[lindex $pulse 1] - [lindex $pulse 0]}
        }]]
        dict set result ${name}_ns $length
        set shortest [expr {min($shortest, $length)}]
    }
    set phase_short [significant [expr {max(0, $min_phase_ns - $shortest)}]]

    # A failed cover, a short phase, phases out of order or a wrong frame
    # count as a negative gap
    set gap_min [tcl::mathfunc::min {*}$gaps]
    if {!$cover_ok || $phase_short > 0 || !$order_ok || !$frame_ok} {
        set gap_min [expr {min($gap_min, -$cover_short, -$phase_short, -$order_short, -$frame_short)}]
    }

    dict set result cover_ok $cover_ok
    dict set result cover_short_ns $cover_short
    dict set result phase_short_ns $phase_short
    dict set result order_ok $order_ok
    dict set result duty_pct [mean $duties]
    dict set result period_ns $clock_period
    dict set result frame_ns $frame
    dict set result frame_ok $frame_ok
    dict set result frame_error_pct [expr {100 * ($frame / (2 * $clock_period) - 1)}]
    dict set result gap_min_ns $gap_min
    return $result
}
