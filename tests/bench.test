package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set model [file join $here cases bench transconductor.spice]
set limits [file join $root signoff invamp_sky130.limits.toml]

# Runs bench/run.tcl on the transconductor and returns its figures
proc bench {name arguments gm rout rsupply} {
    global root model
    set folder [makeDirectory bench_$name]
    set header [makeFile ".param gm=$gm rout=$rout rsupply=$rsupply\n" header_$name.spice $folder]
    set environment [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $model SIGNOFF_DIR $folder \
        SIGNOFF_VDD 1.8 SIGNOFF_CORNER test]
    # Only these keys are set and then removed: unsetting the whole env array
    # would cut Tcl's link to the process environment.
    array set ::env $environment
    try {
        set output [exec tclsh [file join $root bench run.tcl] {*}$arguments 2>@1]
    } finally {
        foreach key [dict keys $environment] {
            unset -nocomplain ::env($key)
        }
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

test bench-ac-1 {ac prints every figure} -body {
    set figures [bench ac ac 1m 200k 180k]
    list [lsort [dict keys $figures]] [expr {abs([dict get $figures idd_ua] - 10) < 0.1}]
} -result {{gain_db idd_ua pm_deg trim_code ugf_mhz} 1}

test bench-mc-1 {a sample inside every row keeps its ugf} -body {
    set figures [bench mc1 [list mc $limits] 1m 200k 180k]
    expr {abs([dict get $figures ugf_mhz] - 45.5) < 0.5}
} -result 1

test bench-mc-2 {current just inside the limit keeps the ugf} -body {
    set figures [bench mc2 [list mc $limits] 1m 200k 30.1k]
    list [expr {[dict get $figures idd_ua] < 60}] [expr {[dict get $figures ugf_mhz] > 40}]
} -result {1 1}

test bench-mc-3 {current just past the limit gives no ugf} -body {
    set figures [bench mc3 [list mc $limits] 1m 200k 29.9k]
    list [expr {[dict get $figures idd_ua] > 60}] [dict get $figures ugf_mhz]
} -result {1 0}

test bench-mc-4 {gain under 30 dB gives no ugf} -body {
    set figures [bench mc4 [list mc $limits] 1m 30k 180k]
    list [expr {[dict get $figures gain_db] < 30}] [dict get $figures ugf_mhz]
} -result {1 0}

test bench-mc-5 {a missing limits file fails the run} -body {
    bench mc5 [list mc [file join $here no_such.toml]] 1m 200k 180k
} -returnCodes error -match glob -result {*does not exist*}

test bench-usage {mc without its limits file is refused} -body {
    exec tclsh [file join $root bench run.tcl] mc
} -returnCodes error -match glob -result {*usage*}

cleanupTests
