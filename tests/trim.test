# Trim code choice tests

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 $root]
package require nantic

# Targets of the specification
set rows [nantic::spec::limits [file join $root signoff invamp_sky130.limits.toml]]
set ugf_min [dict get $rows ugf min]
set idd_max [dict get $rows supply_current max]
set targets [list -ugf_min $ugf_min -idd_max $idd_max]

proc pick {text args} {
    nantic::trim::pick [nantic::trim::parse $text] {*}$::targets {*}$args
}

proc choose {text args} {
    set pick [pick $text {*}$args]
    list [dict get $pick code] [dict get $pick meets]
}

# Code 0 looks best at tt alone, but its weak corner loses to code 1
test trim-worst-corner {the worst corner decides, in every order} -body {
    list [choose {
        0 40 40 tt
        0 26 40 ss
        1 35 45 tt
        1 33 45 ss
    } -codes {0 1}] [choose {
        1 33 45 tt
        0 26 40 tt
        1 35 45 ss
        0 40 40 ss
    } -codes {0 1}] [choose {
        1 40 40 tt
        1 26 40 ss
        0 35 45 tt
        0 33 45 ss
    } -codes {0 1}]
} -result {{1 1} {1 1} {0 1}}

test trim-centred {the code with the largest smallest margin wins} -body {
    set pick [pick {
        2 24.0 20
        3 25.7 30
        4 32.0 45
        5 40.0 59.8
        6 45.0 65
    } -codes {2 3 4 5 6}]
    list [dict get $pick code] [dict get $pick meets] [format %.4f [dict get $pick smallest]] \
        [lmap value [dict get $pick margins 4] {
            expr {[string is double $value] ? [format %.4f $value] : $value}
        }]
} -result {4 1 0.2231 {ugf 0.2231 current 0.2877}}

test trim-other-keys {gain and phase margin do not steer the choice} -body {
    set results {
        {code 0 ugf_mhz 30 idd_ua 50 gain_db 40 pm_deg 80}
        {code 1 ugf_mhz 35 idd_ua 40 gain_db 20 pm_deg 30}
    }
    dict get [nantic::trim::pick $results {*}$targets -codes {0 1}] code
} -result 1

test trim-ugf-limit {0.01 MHz under the ugf row misses, 0.01 MHz over meets and the pick follows} -body {
    set under [expr {$ugf_min - 0.01}]
    set over [expr {$ugf_min + 0.01}]
    list [choose "0 $under 30" -codes 0] [choose "0 $over 30" -codes 0] \
        [choose "0 $under 30\n1 $over 30" -codes {0 1}] \
        [choose "0 $over 30\n1 $under 30" -codes {0 1}]
} -result {{0 0} {0 1} {1 1} {0 1}}

test trim-current-limit {0.01 uA over the current row misses, 0.01 uA under meets and the pick follows} -body {
    set over [expr {$idd_max + 0.01}]
    set under [expr {$idd_max - 0.01}]
    list [choose "0 50 $over" -codes 0] [choose "0 50 $under" -codes 0] \
        [choose "0 50 $over\n1 50 $under" -codes {0 1}] \
        [choose "0 50 $under\n1 50 $over" -codes {0 1}]
} -result {{0 0} {0 1} {1 1} {0 1}}

# The two codes trade equal margins, so only the current tells them apart
test trim-full-tie {a full tie goes to the lower current, then the lower code} -body {
    list [choose "0 38.4 48\n1 32 40" -codes {0 1}] \
        [choose "0 32 40\n1 38.4 48" -codes {0 1}] \
        [choose "3 30 50\n5 30 50" -codes {3 5}]
} -result {{1 1} {0 1} {3 1}}

test trim-none-meets {with no code inside both limits the best still comes back} -body {
    set pick [pick "0 20 30\n1 24 70" -codes {0 1}]
    list [dict get $pick code] [dict get $pick meets] \
        [expr {abs([dict get $pick smallest] - log(double($idd_max) / 70)) < 1e-12}]
} -result {1 0 1}

proc sweep {codes} {
    join [lmap code $codes {list $code [expr {20 + 2 * $code}] [expr {30 + 4 * $code}]}] \n
}

test trim-default-codes {codes 0 to 7 by default} -body {
    choose [sweep {0 1 2 3 4 5 6 7}]
} -result {5 1}

test trim-default-missing {code 7 is needed by default} -body {
    choose [sweep {0 1 2 3 4 5 6}]
} -returnCodes error -result {trim: code 7 has no result}

test trim-missing-code {a code without a result is an error} -body {
    pick "0 30 40\n1 30 40" -codes {0 1 2}
} -returnCodes error -match glob -result {trim: code 2 has no result}

test trim-foreign-code {a code outside -codes is an error} -body {
    pick "0 30 40\n9 30 40" -codes {0 1}
} -returnCodes error -match glob -result {trim: result 2 has code '9', which is not one of the trim codes 0 1}

test trim-missing-condition {every code needs every condition} -body {
    pick "0 30 40 tt\n0 30 40 ss\n1 30 40 tt" -codes {0 1}
} -returnCodes error -match glob -result {trim: code 1 has no result for condition 'ss'}

test trim-missing-key {a result without idd_ua is an error} -body {
    nantic::trim::pick {{code 0 ugf_mhz 30}} {*}$targets -codes 0
} -returnCodes error -match glob -result {trim: result 1 has no key idd_ua*}

test trim-empty {no results is an error} -body {
    nantic::trim::pick {} {*}$targets
} -returnCodes error -result {trim: no results given}

foreach value {abc nan -3 0 inf} {
    test trim-bad-ugf-$value "ugf_mhz '$value' is refused" -body {
        nantic::trim::pick [list [list code 0 ugf_mhz $value idd_ua 30]] {*}$::targets -codes 0
    } -returnCodes error -match glob -result "trim: ugf_mhz of result 1 *must be a positive finite number, got '$value'"

    test trim-bad-idd-$value "idd_ua '$value' is refused" -body {
        nantic::trim::pick [list [list code 0 ugf_mhz 30 idd_ua $value]] {*}$::targets -codes 0
    } -returnCodes error -match glob -result "trim: idd_ua of result 1 *must be a positive finite number, got '$value'"
}

test trim-parse {comments, blank lines and the optional condition} -body {
    nantic::trim::parse {
        # code ugf idd condition
        3 30.5 41.2 ss

        4   31 42   # nominal run
    }
} -result {{code 3 ugf_mhz 30.5 idd_ua 41.2 condition ss} {code 4 ugf_mhz 31 idd_ua 42}}

test trim-parse-garbled {a garbled line is quoted in the error} -body {
    nantic::trim::parse "0 30 40\n3 25.6 abc"
} -returnCodes error -match glob -result {trim: line 2 is not 'code ugf_mhz|none idd_ua ?condition?': '3 25.6 abc'}

test trim-parse-extra {a line with too many fields is refused} -body {
    nantic::trim::parse "3 25.6 40 tt spare"
} -returnCodes error -match glob -result {trim: line 1 *'3 25.6 40 tt spare'}

test trim-integers {whole-number results and limits give real margins} -body {
    set results {}
    foreach code {0 1 2 3 4 5 6 7} ugf {20 24 27 30 33 36 39 42} idd {40 45 50 55 58 62 66 70} {
        lappend results [dict create code $code ugf_mhz $ugf idd_ua $idd]
    }
    set choice [nantic::trim::pick $results -ugf_min 25 -idd_max 60]
    list [dict get $choice code] [format %.4f [dict get $choice margins 3 current]]
} -result {3 0.0870}

# No crossing
test trim-targets-missing {the pick has no default targets} -body {
    list [catch {nantic::trim::pick [nantic::trim::parse "0 30 40"] -codes 0} one] $one \
        [catch {nantic::trim::pick [nantic::trim::parse "0 30 40"] -ugf_min 25 -codes 0} two] $two
} -result {1 {trim: -ugf_min is missing: the targets come from the limits file} 1 {trim: -idd_max is missing: the targets come from the limits file}}

test trim-no-crossing-below {a code without a crossing ranks below every crossing code, in both orders} -body {
    # Code 0 has the larger current margin, but no crossing, so even a code
    # far under the ugf row wins
    list [choose "0 none 10\n1 5 59" -codes {0 1}] [choose "0 5 59\n1 none 10" -codes {0 1}]
} -result {{1 0} {0 0}}

test trim-no-crossing-condition {one condition without a crossing is enough to rank a code low} -body {
    list [choose "0 40 30 tt\n0 none 30 ss\n1 26 58 tt\n1 26 58 ss" -codes {0 1}] \
        [choose "0 26 58 tt\n0 26 58 ss\n1 40 30 tt\n1 none 30 ss" -codes {0 1}]
} -result {{1 1} {0 1}}

test trim-no-crossing-all {with no crossing anywhere the current decides and nothing meets} -body {
    set pick [pick "0 none 30\n1 none 20" -codes {0 1}]
    list [dict get $pick code] [dict get $pick meets] [dict get $pick smallest] \
        [dict get $pick margins 1 ugf] [dict get $pick crosses 1]
} -result {1 0 -Inf none 0}

test trim-no-crossing-parse {'none' parses as a result without a crossing} -body {
    nantic::trim::parse "2 none 41.2 ss"
} -result {{code 2 crosses 0 idd_ua 41.2 condition ss}}

test trim-no-crossing-bad {a garbled crossing flag is refused} -body {
    nantic::trim::pick {{code 0 crosses maybe idd_ua 30}} {*}$targets -codes 0
} -returnCodes error -result {trim: result 1 has crosses 'maybe', not 0 or 1}


cleanupTests
