# Figures of the ring's frequency over its trim codes

namespace eval ::nantic::freqs {
    namespace export figures

    # Two codes whose errors lie on opposite sides can each move a step by
    # the scatter, so a step must exceed twice the scatter to count as rising
    variable scatter_margin 2
}

proc ::nantic::freqs::positive {value} {
    # NaN makes expr raise, so the catch also rejects it
    return [expr {[string is double -strict $value]
        && ![catch {expr {$value > 0 && $value < Inf}} ok] && $ok}]
}

# SCATTERS holds each code's scatter in %, which the monotonic figure weighs
# every step against
proc ::nantic::freqs::figures {frequencies target_mhz scatters} {
    variable scatter_margin
    if {![positive $target_mhz]} {
        error "freqs: the target must be a positive finite frequency in MHz, got '$target_mhz'"
    }
    if {[catch {llength $frequencies} count]} {
        error "freqs: the frequencies are not a list: '$frequencies'"
    }
    if {$count < 2} {
        error "freqs: the sweep has $count codes, at least 2 are needed"
    }
    set code 0
    foreach f $frequencies {
        if {![positive $f]} {
            error "freqs: the frequency of code $code is '$f', not a positive finite number of MHz"
        }
        incr code
    }
    if {[catch {llength $scatters} scatter_count] || $scatter_count != $count} {
        error "freqs: there are $count frequencies but the scatters are '$scatters'"
    }

    # Largest scatter, the lower code on a tie
    set scatter -1
    set scatter_code ""
    set code 0
    foreach value $scatters {
        if {![string is double -strict $value] || [catch {expr {$value >= 0 && $value < Inf}} ok] || !$ok} {
            error "freqs: the scatter of code $code is '$value', not a finite number of % at or above 0"
        }
        if {$value > $scatter} {
            set scatter $value
            set scatter_code $code
        }
        incr code
    }

    set low [lindex $frequencies 0]
    set high [lindex $frequencies end]

    # Nearest code, compared as |f - target|, which orders the codes as the
    # relative error does and keeps a tie exact; the lower code wins a tie
    set nearest 0
    set distance Inf
    set code 0
    foreach f $frequencies {
        if {abs($f - $target_mhz) < $distance} {
            set distance [expr {abs($f - $target_mhz)}]
            set nearest $code
        }
        incr code
    }

    # Steps between neighbouring codes: the largest by size and the least
    # as signed, each at the lower code of its pair and the first on a tie
    set steps {}
    set step_max -1
    set step_code ""
    set step_min Inf
    set step_min_code ""
    set code 0
    foreach f [lrange $frequencies 0 end-1] next [lrange $frequencies 1 end] {
        set step [expr {100.0 * ($next / double($f) - 1)}]
        lappend steps $step
        if {abs($step) > $step_max} {
            set step_max [expr {abs($step)}]
            set step_code $code
        }
        if {$step < $step_min} {
            set step_min $step
            set step_min_code $code
        }
        incr code
    }
    set monotonic [expr {$step_min > $scatter_margin * $scatter}]

    return [dict create \
        f_low_mhz $low \
        f_high_mhz $high \
        low_margin_pct [expr {100.0 * ($target_mhz / double($low) - 1)}] \
        high_margin_pct [expr {100.0 * ($high / double($target_mhz) - 1)}] \
        code_nearest $nearest \
        err_nearest_pct [expr {100.0 * ([lindex $frequencies $nearest] / double($target_mhz) - 1)}] \
        step_bottom_pct [lindex $steps 0] \
        step_top_pct [lindex $steps end] \
        step_max_pct $step_max \
        step_max_code $step_code \
        step_min_pct $step_min \
        step_min_code $step_min_code \
        scatter_pct $scatter \
        scatter_code $scatter_code \
        monotonic $monotonic]
}
