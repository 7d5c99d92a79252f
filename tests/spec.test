package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require nantic

set cases [file join $here cases spec]
set rows [nantic::spec::limits [file join $cases rows.toml]]

test spec-read-1 {rows with their bounds, corners left out} -body {
    list [dict keys $rows] [dict get $rows dc_gain min] [dict get $rows supply_current max] \
        [dict get $rows supply_current figure]
} -result {{dc_gain supply_current} 30 60 ac.idd_ua}

test spec-read-2 {inline table kept as written} -body {
    dict get $rows supply_current at
} -result {{temp = [0, 75]}}

foreach {name file message} {
    3 garbled.toml {*line 4*not 'key = value'*min 30*}
    4 no_name.toml {*row at line 1*has no name}
    5 no_bound.toml {*neither min nor max}
    6 bad_number.toml {*min that is not a number*}
    7 twice.toml {*row gain appears twice*}
    8 empty.toml {*has no*spec*rows}
    9 missing.toml {*does not exist}
} {
    test spec-read-$name "refused: $file" -body {
        nantic::spec::limits [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

test spec-misses-1 {just inside and just past a minimum} -body {
    list [nantic::spec::misses $rows dc_gain {ac.gain_db 30.01}] \
        [nantic::spec::misses $rows dc_gain {ac.gain_db 29.99}]
} -result {{} dc_gain}

test spec-misses-2 {just inside and just past a maximum} -body {
    list [nantic::spec::misses $rows supply_current {ac.idd_ua 59.99}] \
        [nantic::spec::misses $rows supply_current {ac.idd_ua 60.01}]
} -result {{} supply_current}

test spec-misses-3 {every missed row is named, in the order asked} -body {
    list [nantic::spec::misses $rows {dc_gain supply_current} {ac.gain_db 20 ac.idd_ua 70}] \
        [nantic::spec::misses $rows {supply_current dc_gain} {ac.gain_db 20 ac.idd_ua 70}]
} -result {{dc_gain supply_current} {supply_current dc_gain}}

test spec-misses-4 {a missing figure fails} -body {
    nantic::spec::misses $rows {dc_gain supply_current} {ac.gain_db 40}
} -returnCodes error -match glob -result {*no value for ac.idd_ua*}

test spec-misses-5 {a garbled figure fails} -body {
    list [catch {nantic::spec::misses $rows dc_gain {ac.gain_db abc}} one] \
        [catch {nantic::spec::misses $rows dc_gain {ac.gain_db NaN}} two] $one
} -match glob -result {1 1 *not a number*}

test spec-misses-6 {an unknown row fails} -body {
    nantic::spec::misses $rows ugf {ac.ugf_mhz 30}
} -returnCodes error -match glob -result {*no row named ugf}

cleanupTests
