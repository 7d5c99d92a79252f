# Figures of the ring's frequency over its trim codes

namespace eval ::nantic::freqs {
    namespace export figures
}

proc ::nantic::freqs::positive {value} {
    # NaN makes expr raise, so the catch also rejects it
    return [expr {[string is double -strict $value]
        && ![catch {expr {$value > 0 && $value < Inf}} ok] && $ok}]
}

proc ::nantic::freqs::figures {frequencies target_mhz} {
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

    # Steps between neighbouring codes
    set steps {}
    set step_max -1
    set step_code ""
    set monotonic 1
    set code 0
    foreach f [lrange $frequencies 0 end-1] next [lrange $frequencies 1 end] {
        set step [expr {100.0 * ($next / double($f) - 1)}]
        lappend steps $step
        if {abs($step) > $step_max} {
            set step_max [expr {abs($step)}]
            set step_code $code
        }
        if {$next <= $f} {
            set monotonic 0
        }
        incr code
    }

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
        monotonic $monotonic]
}
