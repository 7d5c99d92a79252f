# Trim code choice

namespace eval ::nantic::trim {
    namespace export pick parse
    variable tolerance 1e-12
}

proc ::nantic::trim::number {what value} {
    # NaN makes expr raise, so the catch also rejects it
    if {![string is double -strict $value]
            || [catch {expr {$value > 0 && $value < Inf}} ok] || !$ok} {
        error "trim: $what must be a positive finite number, got '$value'"
    }
    return [expr {double($value)}]
}

proc ::nantic::trim::options {arguments} {
    set options [dict create -codes {0 1 2 3 4 5 6 7}]
    if {[llength $arguments] % 2} {
        error "trim: options come in pairs, got '$arguments'"
    }
    foreach {key value} $arguments {
        if {$key ni {-ugf_min -idd_max -codes}} {
            error "trim: unknown option '$key': use -ugf_min, -idd_max or -codes"
        }
        dict set options $key $value
    }

    # The targets are rows of the specification, so they have no default here
    foreach key {-ugf_min -idd_max} {
        if {![dict exists $options $key]} {
            error "trim: $key is missing: the targets come from the limits file"
        }
        number $key [dict get $options $key]
    }

    set codes [dict get $options -codes]
    if {[llength $codes] == 0} {
        error "trim: -codes is empty"
    }
    foreach code $codes {
        if {![string is integer -strict $code]} {
            error "trim: trim code '$code' in -codes is not a whole number"
        }
    }
    if {[llength [lsort -unique $codes]] != [llength $codes]} {
        error "trim: -codes repeats a code: $codes"
    }
    return $options
}

# Options of pick from the rows of a limits file (nantic::spec::limits)
proc ::nantic::trim::targets {rows} {
    foreach name {ugf supply_current} key {min max} {
        if {![dict exists $rows $name $key]} {
            error "trim: the limits have no $key of the row $name"
        }
    }
    return [list -ugf_min [dict get $rows ugf min] -idd_max [dict get $rows supply_current max]]
}

# Results by code and condition
proc ::nantic::trim::group {results codes} {
    if {[llength $results] == 0} {
        error "trim: no results given"
    }
    set table [dict create]
    set index 0
    foreach result $results {
        incr index
        if {[catch {dict size $result}]} {
            error "trim: result $index is not a dict: '$result'"
        }
        set crosses 1
        if {[dict exists $result crosses]} {
            set crosses [dict get $result crosses]
            if {$crosses ni {0 1}} {
                error "trim: result $index has crosses '$crosses', not 0 or 1"
            }
        }
        foreach key [expr {$crosses ? {code ugf_mhz idd_ua} : {code idd_ua}}] {
            if {![dict exists $result $key]} {
                error "trim: result $index has no key $key: '$result'"
            }
        }
        set code [dict get $result code]
        if {$code ni $codes} {
            error "trim: result $index has code '$code', which is not one of the trim codes $codes"
        }
        set condition nominal
        if {[dict exists $result condition]} {
            set condition [dict get $result condition]
        }
        set ugf none
        if {$crosses} {
            set ugf [number "ugf_mhz of result $index (code $code, $condition)" [dict get $result ugf_mhz]]
        }
        set idd [number "idd_ua of result $index (code $code, $condition)" [dict get $result idd_ua]]
        set pairs {}
        if {[dict exists $table $code $condition]} {
            set pairs [dict get $table $code $condition]
        }
        dict set table $code $condition [linsert $pairs end [list $ugf $idd]]
    }

    foreach code $codes {
        if {![dict exists $table $code]} {
            error "trim: code $code has no result"
        }
    }
    set conditions [lsort -unique [concat {*}[lmap code $codes {dict keys [dict get $table $code]}]]]
    foreach code $codes {
        foreach condition $conditions {
            if {![dict exists $table $code $condition]} {
                error "trim: code $code has no result for condition '$condition'"
            }
        }
    }
    return $table
}

# Positive when a is ahead of b, negative when behind, 0 on a full tie
proc ::nantic::trim::compare {a b} {
    variable tolerance
    foreach x $a y $b {
        if {$x - $y > $tolerance} {return 1}
        if {$y - $x > $tolerance} {return -1}
    }
    return 0
}

# A code whose loop gain never crosses 0 dB under some condition has no ugf
# margin there. It ranks below every code that crosses everywhere, and among
# such codes only the current margin counts.
proc ::nantic::trim::pick {results args} {
    set options [options $args]
    set ugf_min [dict get $options -ugf_min]
    set idd_max [dict get $options -idd_max]
    set codes [lsort -integer [dict get $options -codes]]
    set table [group $results $codes]

    # Worst condition per code
    set margins [dict create]
    set crossing [dict create]
    set worst_idd [dict create]
    foreach code $codes {
        set ugf_values {}
        set idd_values {}
        set crosses 1
        dict for {condition pairs} [dict get $table $code] {
            foreach pair $pairs {
                lassign $pair ugf idd
                if {$ugf eq "none"} {
                    set crosses 0
                } else {
                    lappend ugf_values $ugf
                }
                lappend idd_values $idd
            }
        }
        set ugf_margin none
        if {$crosses} {
            set ugf_margin [expr {log([tcl::mathfunc::min {*}$ugf_values] / $ugf_min)}]
        }
        set current_margin [expr {log($idd_max / [tcl::mathfunc::max {*}$idd_values])}]
        dict set margins $code [list ugf $ugf_margin current $current_margin]
        dict set crossing $code $crosses
        dict set worst_idd $code [tcl::mathfunc::max {*}$idd_values]
    }

    # Crossing first, then sorted margins, then current, then code
    set best ""
    foreach code $codes {
        set sorted [lsort -real [lsearch -all -inline -not -exact [dict values [dict get $margins $code]] none]]
        set key [list [dict get $crossing $code] {*}$sorted]
        if {$best eq ""} {
            set best $code
            set best_key $key
            continue
        }
        set order [compare $key $best_key]
        if {$order == 0 && [dict get $worst_idd $code] < [dict get $worst_idd $best]} {
            set order 1
        }
        if {$order > 0} {
            set best $code
            set best_key $key
        }
    }

    set chosen [dict get $margins $best]
    if {[dict get $crossing $best]} {
        set smallest [lindex $best_key 1]
        set meets [expr {[dict get $chosen ugf] >= 0 && [dict get $chosen current] >= 0}]
    } else {
        set smallest -Inf
        set meets 0
    }
    return [dict create code $best margins $margins crosses $crossing smallest $smallest meets $meets]
}

proc ::nantic::trim::parse {text} {
    set results {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set content [string trim [regsub {#.*} $line ""]]
        if {$content eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $content]
        if {[llength $fields] ni {3 4}
                || ![string is integer -strict [lindex $fields 0]]
                || !([string is double -strict [lindex $fields 1]] || [lindex $fields 1] eq "none")
                || ![string is double -strict [lindex $fields 2]]} {
            error "trim: line $number is not 'code ugf_mhz|none idd_ua ?condition?': '$line'"
        }
        lassign $fields code ugf idd condition
        if {$ugf eq "none"} {
            set result [dict create code $code crosses 0 idd_ua $idd]
        } else {
            set result [dict create code $code ugf_mhz $ugf idd_ua $idd]
        }
        if {[llength $fields] == 4} {
            dict set result condition $condition
        }
        lappend results $result
    }
    return $results
}
