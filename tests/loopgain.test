# Loop gain measurement against known answers

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require nantic

set cases [file join $here cases loopgain]
set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary loopgain-[pid]]
file delete -force $work
file mkdir $work

# Model vccs.spice with its transconductance
proc transconductor {name gm} {
    set path [file join $::work $name.spice]
    set channel [open $path w]
    puts $channel ".param gm=$gm"
    close $channel
    return [list [file join $::cases vccs.spice] $path]
}

# The bench's load and the model's 0.5 pF at IN share the node
set load_pf 3.0
set rout 200e3
set capacitance [expr {($load_pf + 0.5) * 1e-12}]

proc measure {name gm} {
    return [nantic::bench::loopgain $::work $name [transconductor $name $gm] 1.8 0 $::load_pf]
}

# Exact |T| = 1 crossing of gm Rout / (1 + s Rout C)
proc exact_ugf_mhz {gm} {
    set gain [expr {$gm * $::rout}]
    return [expr {sqrt($gain ** 2 - 1) / (2 * acos(-1) * $::rout * $::capacitance) / 1e6}]
}

proc exact_pm_deg {gm} {
    set gain [expr {$gm * $::rout}]
    return [expr {180 - atan(sqrt($gain ** 2 - 1)) * 180 / acos(-1)}]
}

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc printout {args} {
    set defaults {idd_ua 10 lf_real 100 lf_imag 0 gain_db 40 gain_10hz_db 40 peak_db 40 ugf_mhz 22.7 pm_deg 90.5}
    set text ""
    dict for {name value} [dict merge $defaults $args] {
        append text "$name = $value\n"
    }
    return $text
}

set single [measure single 500u]

test loopgain-1.1 {single pole ugf matches the exact crossing} {
    within [dict get $single ugf_mhz] [exact_ugf_mhz 500e-6] [expr {0.005 * [exact_ugf_mhz 500e-6]}]
} 1

test loopgain-1.2 {single pole phase margin} {
    within [dict get $single pm_deg] [exact_pm_deg 500e-6] 2
} 1

test loopgain-1.3 {single pole gain is gm Rout} {
    within [dict get $single gain_db] 40 0.1
} 1

test loopgain-1.4 {supply current of the 180 kOhm load} {
    within [dict get $single idd_ua] 10 0.1
} 1

test loopgain-1.5 {doubled gm doubles the ugf} {
    set double [measure double 1m]
    within [expr {[dict get $double ugf_mhz] / [dict get $single ugf_mhz]}] 2 0.04
} 1

test loopgain-1.6 {non-inverting model is regenerative} -body {
    measure reversed -500u
} -returnCodes error -match glob -result {*not positive real, so the loop is regenerative}

test loopgain-1.7 {deck that fails in ngspice} -body {
    nantic::bench::loopgain $work broken [list [file join $cases broken.spice]] 1.8 0 $load_pf
} -returnCodes error -match glob -result {bench: ngspice exited with status 1 after 'could not find a valid modelname'*}

test loopgain-1.8 {ugf above the sweep fails the measure} -body {
    measure fast 0.5
} -returnCodes error -match glob -result {bench: ngspice reported 'meas ac ugf when loop_db=0 fall=1 failed!'*}

test loopgain-1.9 {loop gain below 1 has no ugf} -body {
    measure weak 4u
} -returnCodes error -match glob -result {*peaks at -1.9* dB and never reaches 1*}

test loopgain-1.10 {sweep decodes the trim bits} {
    set includes [list [file join $cases vccs_trim.spice]]
    set found {}
    foreach result [nantic::bench::sweep $work sweep $includes 1.8 {0 1 2 3 4 5 6 7} $load_pf] {
        set code [dict get $result code]
        if {![dict get $result crosses]} {
            lappend found $code none
            continue
        }
        set expected [exact_ugf_mhz [expr {4e-6 + 100e-6 * $code}]]
        lappend found $code [within [dict get $result ugf_mhz] $expected [expr {0.005 * $expected}]]
    }
    set found
} {0 none 1 1 2 1 3 1 4 1 5 1 6 1 7 1}

test loopgain-2.1 {garbled figure} -body {
    nantic::bench::figures [printout gain_db 4.0e+01x]
} -returnCodes error -result {bench: gain_db is not a finite number: 'gain_db = 4.0e+01x'}

test loopgain-2.2 {figure that is not a number} -body {
    nantic::bench::figures [printout ugf_mhz nan]
} -returnCodes error -result {bench: ugf_mhz is not a finite number: 'ugf_mhz = nan'}

test loopgain-2.3 {missing figure} -body {
    nantic::bench::figures [string map {"peak_db = 40\n" ""} [printout]]
} -returnCodes error -result {bench: no line 'peak_db = number' in the output}

test loopgain-2.4 {missing ugf where the loop gain crosses 1} -body {
    nantic::bench::figures [string map {"ugf_mhz = 22.7\n" ""} [printout]]
} -returnCodes error -result {bench: the loop gain reaches 40 dB, but no line 'ugf_mhz = number' was printed}

test loopgain-2.5 {figure printed twice} -body {
    nantic::bench::figures "[printout]gain_db = 40\n"
} -returnCodes error -result {bench: gain_db is printed twice}

test loopgain-3.1 {low end just flat enough} {
    dict get [nantic::bench::figures [printout gain_10hz_db 39.91]] gain_db
} 40

test loopgain-3.2 {low end just past flat} -body {
    nantic::bench::figures [printout gain_10hz_db 39.89]
} -returnCodes error -match glob -result {bench: the loop gain is not flat at the low end*}

test loopgain-3.3 {low end phase just inside 5 degrees} {
    dict get [nantic::bench::figures [printout lf_imag -8.7]] gain_db
} 40

test loopgain-3.4 {low end phase just past 5 degrees} -body {
    nantic::bench::figures [printout lf_imag -8.8]
} -returnCodes error -match glob -result {*has a phase of -5.03 degrees, not near 0}

# The sweep measures the crossing in a band that starts at 1 MHz and ends at
# 1 GHz: a crossing above or below it is given as the bound, never as none
proc band_sweep {name gm rout} {
    set path [file join $::work $name.spice]
    set channel [open $path w]
    puts $channel ".param gm=$gm rout=$rout rsupply=180k"
    close $channel
    set model [file join [file dirname $::cases] bench transconductor.spice]
    lindex [nantic::bench::sweep $::work $name [list $path $model] 1.8 {0} $::load_pf] 0
}

test loopgain-5.1 {a crossing above the band is a crossing at its top} -body {
    set result [band_sweep above 0.5 200k]
    list [dict get $result crosses] [dict get $result ugf_mhz] [dict get $result ugf_bound]
} -result {1 1000.0 above}

# gm rout of 200 or more, crossings at gm / (2 pi 3.5 pF)
test loopgain-5.2 {a crossing at 0.9 MHz is a crossing at the start of the band, one at 1.1 MHz is measured} -body {
    set gm_below [expr {2 * acos(-1) * 0.9e6 * $capacitance}]
    set gm_inside [expr {2 * acos(-1) * 1.1e6 * $capacitance}]
    set below [band_sweep below $gm_below 10meg]
    set inside [band_sweep just_inside $gm_inside 10meg]
    list [dict get $below crosses] [dict get $below ugf_mhz] [dict get $below ugf_bound] \
        [dict get $inside ugf_bound] [within [dict get $inside ugf_mhz] 1.1 0.01]
} -result {1 1.0 below {} 1}

test loopgain-5.3 {a crossing inside the band is measured there as in the full sweep} -body {
    set result [band_sweep inside 500u 200k]
    list [dict get $result ugf_bound] [within [dict get $result ugf_mhz] [dict get $single ugf_mhz] 1e-6]
} -result {{} 1}

test loopgain-5.4 {a loop gain under 1 everywhere has no crossing} -body {
    dict get [band_sweep none 4u 200k] crosses
} -result 0

test loopgain-5.5 {a garbled band end fails} -body {
    nantic::bench::figures "[printout]band_high_db = high\n"
} -returnCodes error -match glob -result {*band_high_db is not a finite number*}

# The probe under SG13G2's start file and environment, which load the kit's
# compiled models into every run, gives the same single pole
test loopgain-6.1 {the single pole measures the same in a run folder of SG13G2} -body {
    set folder [file join $work sg13g2]
    nantic::kit::prepare_run ihp-sg13g2 $folder
    set saved [array get ::env]
    array set ::env [dict get [nantic::kit::get ihp-sg13g2] env]
    try {
        set result [nantic::bench::loopgain $folder single [transconductor sg13g2_single 500u] 1.8 0 $load_pf]
    } finally {
        foreach key [dict keys [dict get [nantic::kit::get ihp-sg13g2] env]] {
            if {[dict exists $saved $key]} {
                set ::env($key) [dict get $saved $key]
            } else {
                unset -nocomplain ::env($key)
            }
        }
    }
    list [file exists [file join $folder .spiceinit]] \
        [within [dict get $result ugf_mhz] [dict get $single ugf_mhz] 1e-6] \
        [within [dict get $result ugf_mhz] [exact_ugf_mhz 500e-6] [expr {0.005 * [exact_ugf_mhz 500e-6]}]]
} -result {1 1 1}

# The load comes from the caller, which takes it from the design source
test loopgain-4.1 {the load at OUT is the one given, and there is no default} -body {
    set lines [nantic::bench::circuit {} 1.8 0 2.5]
    list [lsearch -inline -glob $lines "cl OUT 0 *"] \
        [catch {nantic::bench::circuit {} 1.8 0} message] [string match "wrong # args*" $message] \
        [catch {nantic::bench::circuit {} 1.8 0 abc}]
} -result {{cl OUT 0 2.5p} 1 1 1}

test loopgain-4.2 {the design source holds the load of every kit} -body {
    source [file join [file dirname $here] designs invamp.tcl]
    lmap kit [nantic::kit::names] {dict exists [::design::invamp::choices $kit] load_pf}
} -result {1 1}

file delete -force $work
cleanupTests
