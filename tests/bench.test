package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require nantic

set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary bench-test-[pid]]
file delete -force $work
file mkdir $work
configure {*}$argv -tmpdir $work

set cases [file join $here cases bench]
set model [file join $cases transconductor.spice]
set limits [file join $root signoff invamp_sky130.limits.toml]
set rows [nantic::spec::limits $limits]

# Runs bench/run.tcl on a model and returns its figures and its output
proc run_bench {name arguments parameters {netlist ""} {environment {}}} {
    global root model
    if {$netlist eq ""} {
        set netlist $model
    }
    set folder [makeDirectory bench_$name]
    set header [makeFile ".param $parameters\n" header_$name.spice $folder]
    set environment [dict merge [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder \
        SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt_27 SIGNOFF_TEMP 27] $environment]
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
    return [list $figures $output]
}

proc bench {name arguments gm rout rsupply} {
    lindex [run_bench $name $arguments "gm=$gm rout=$rout rsupply=$rsupply"] 0
}

test bench-ac-1 {ac prints every figure} -body {
    set figures [bench ac [list ac $limits] 1m 200k 180k]
    list [lsort [dict keys $figures]] [expr {abs([dict get $figures idd_ua] - 10) < 0.1}]
} -result {{gain_db idd_ua pm_deg trim_code ugf_mhz} 1}

test bench-ac-2 {ac without its limits file is refused} -body {
    exec tclsh [file join $root bench run.tcl] ac
} -returnCodes error -match glob -result {*usage*}

test bench-ac-3 {ac with a missing limits file fails} -body {
    bench ac3 [list ac [file join $here no_such.toml]] 1m 200k 180k
} -returnCodes error -match glob -result {*does not exist*}

# Predictions at tt_27: the model's ugf does not move with the code, so every
# code ties and the bench chooses code 0, while the table marks code 3 as picked
proc predictions {name ugf_pred {corner tt_27}} {
    set lines [list [join $::nantic::prediction::columns \t]]
    foreach code {0 1 2 3 4 5 6 7} {
        lappend lines [join [list $corner $code [expr {$code == 3}] $ugf_pred 10 46 3.5 0.5 1000 1000] \t]
    }
    return [makeFile [join $lines \n] $name.tsv $::work]
}

set simulated [dict get [bench reference [list ac $limits] 1m 200k 180k] ugf_mhz]

proc predicted_error {name factor} {
    set path [predictions $name [expr {$::simulated * $factor}]]
    set figures [bench $name [list ac $::limits $path] 1m 200k 180k]
    set error [dict get $figures gbw_pred_err_pct]
    set missed [nantic::spec::misses $::rows gbw_prediction [list ac.gbw_pred_err_pct $error]]
    list [format %.1f $error] $missed [dict get $figures trim_code] [dict get $figures trim_code_pred]
}

test bench-pred-1 {a prediction 14.9 % high or low meets the 15 % row} -body {
    list [predicted_error high_inside 1.149] [predicted_error low_inside 0.851]
} -result {{14.9 {} 0 3} {14.9 {} 0 3}}

test bench-pred-2 {a prediction 15.1 % high or low misses the 15 % row} -body {
    list [predicted_error high_outside 1.151] [predicted_error low_outside 0.849]
} -result {{15.1 gbw_prediction 0 3} {15.1 gbw_prediction 0 3}}

test bench-pred-3 {at a temperature the tables do not hold, no prediction is printed} -body {
    set path [predictions other_temperature $simulated]
    lassign [run_bench other_temperature [list ac $limits $path] "gm=1m rout=200k rsupply=180k" "" \
        {SIGNOFF_TEMP 0}] figures output
    list [string match "*no prediction at 0 C*" $output] [dict exists $figures gbw_pred_err_pct] \
        [dict exists $figures trim_code_pred] [dict exists $figures ugf_mhz]
} -result {1 0 0 1}

test bench-pred-7 {at a skewed corner, which the tables do not hold, no prediction is printed} -body {
    set path [predictions skewed $simulated]
    lassign [run_bench skewed [list ac $limits $path] "gm=1m rout=200k rsupply=180k" "" \
        {SIGNOFF_CORNER sf_27}] figures output
    list [string match "*no prediction at sf_27*" $output] [dict exists $figures gbw_pred_err_pct] \
        [dict exists $figures ugf_mhz]
} -result {1 0 1}

test bench-pred-4 {a missing prediction table fails the run} -body {
    bench missing_pred [list ac $limits [file join $work no_such.tsv]] 1m 200k 180k
} -returnCodes error -match glob -result {*no_such.tsv does not exist*}

test bench-pred-5 {a garbled prediction table fails the run} -body {
    bench garbled_pred [list ac $limits [file join $here cases prediction garbled.tsv]] 1m 200k 180k
} -returnCodes error -match glob -result {*idd_ua is not a number*}

test bench-pred-6 {a table without the run's corner fails the run} -body {
    bench other_corner [list ac $limits [predictions ff_only $simulated ff_125]] 1m 200k 180k
} -returnCodes error -match glob -result {*no prediction for corner tt_27*}

test bench-mc-1 {a sample inside every row keeps its ugf} -body {
    set figures [bench mc1 [list mc $limits] 1m 200k 180k]
    expr {abs([dict get $figures ugf_mhz] - 45.5) < 0.5}
} -result 1

test bench-mc-2 {current just inside the limit keeps the ugf} -body {
    set figures [bench mc2 [list mc $limits] 1m 200k 30.1k]
    list [expr {[dict get $figures idd_ua] < [dict get $rows supply_current max]}] [expr {[dict get $figures ugf_mhz] > 40}]
} -result {1 1}

test bench-mc-3 {current just past the limit gives no ugf} -body {
    set figures [bench mc3 [list mc $limits] 1m 200k 29.9k]
    list [expr {[dict get $figures idd_ua] > [dict get $rows supply_current max]}] [dict get $figures ugf_mhz]
} -result {1 0}

test bench-mc-4 {gain under 30 dB gives no ugf} -body {
    set figures [bench mc4 [list mc $limits] 1m 30k 180k]
    list [expr {[dict get $figures gain_db] < [dict get $rows dc_gain min]}] [dict get $figures ugf_mhz] \
        [expr {[dict get $figures ugf_chosen_mhz] > 0}]
} -result {1 0 1}

test bench-mc-5 {a missing limits file fails the run} -body {
    bench mc5 [list mc [file join $here no_such.toml]] 1m 200k 180k
} -returnCodes error -match glob -result {*does not exist*}

# A second pole of the two-pole model takes the phase margin just under and
# just over the 60 degree row
proc two_pole {name cp} {
    lindex [run_bench $name [list mc $::limits] "gm=1m rout=200k rsupply=180k cp=$cp" \
        [file join $::cases two_pole.spice]] 0
}

test bench-mc-6 {a phase margin under the row gives no ugf, one over keeps it} -body {
    set under [two_pole pm_under 2.5p]
    set over [two_pole pm_over 2.3p]
    set limit [dict get $rows phase_margin min]
    list [expr {[dict get $under pm_deg] < $limit && [dict get $under pm_deg] > $limit - 3}] \
        [dict get $under ugf_mhz] \
        [expr {[dict get $over pm_deg] > $limit && [dict get $over pm_deg] < $limit + 3}] \
        [expr {[dict get $over ugf_mhz] > 30}]
} -result {1 0 1 1}

test bench-usage {mc without its limits file is refused} -body {
    exec tclsh [file join $root bench run.tcl] mc
} -returnCodes error -match glob -result {*usage*}

# Code 0 has a loop gain of -1.9 dB at its peak, so it never crosses 0 dB
test bench-no-crossing {a code without a crossing prints as no crossing and is not chosen} -body {
    lassign [run_bench no_crossing [list ac $limits] "rout=200k rsupply=180k" \
        [file join $cases trim_transconductor.spice]] figures output
    list [regexp -line {^code 0: no crossing, idd 10 uA$} $output] [regexp -line {^code 1: ugf \S+ MHz} $output] \
        [expr {[dict get $figures trim_code] != 0}]
} -result {1 1 1}

file delete -force $work
cleanupTests
