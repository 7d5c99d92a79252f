# Supply rejection bench against known answers and on the schematic

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require nantic

set cases [file join $here cases psrr]
source [file join $root designs invamp.tcl]
set load_pf [dict get [::design::invamp::choices sky130] load_pf]
set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary psrr-[pid]]
file delete -force $work
file mkdir $work

# Model linear.spice with its parameters
proc linear {name gm gvdd gvss} {
    set path [file join $::work $name.spice]
    set channel [open $path w]
    puts $channel ".param gm=$gm rout=200k gvdd=$gvdd gvss=$gvss"
    close $channel
    return [nantic::psrr::bench $::work/$name [list $path [file join $::cases linear.spice]] 1.8 0 $::load_pf]
}

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc rounded {result names} {
    lmap name $names {format %.2f [dict get $result $name]}
}

proc printout {args} {
    set defaults {bias_v 0.7 input_real -125 input_db 42 vdd_db 36 vss_db 35 selfbias_vdd_db -6 selfbias_vss_db -7}
    set text ""
    dict for {name value} [dict merge $defaults $args] {
        append text "$name = $value\n"
    }
    return $text
}

# Hand values for gm = 500 uS, Rout = 200 kOhm, 5 uS from VDD and 10 uS from VSS.
# The output conductance is G = 5 + 5 + 10 = 20 uS.
#   open loop    A_in = -gm/G = -25 (27.96 dB), A_vdd = 5/20 (-12.04 dB), A_vss = 10/20 (-6.02 dB)
#   psrr_1k_db   worse of 20 log10(500/5) = 40 and 20 log10(500/10) = 33.98, so 33.98 dB
#   self-biased  A_vdd = 5/(G + gm) = 5/520 (-40.34 dB), A_vss = 10/520 (-34.32 dB)
#   psrr_selfbias_db  worse of 20 log10(25 x 104) = 68.30 and 20 log10(25 x 52) = 62.28, so 62.28 dB
# Doubling the VSS conductance to 20 uS gives 20 log10(500/20) = 27.96 dB, 6.02 dB lower.
set gains {input_db vdd_db vss_db selfbias_vdd_db selfbias_vss_db}
set known [linear known 500u 5u 10u]
set swapped [linear swapped 500u 10u 5u]

test psrr-1.1 {known answer at 1 kHz} {
    within [dict get $known psrr_1k_db] 33.98 0.5
} 1

test psrr-1.2 {known answer of the self-biased amplifier} {
    within [dict get $known psrr_selfbias_db] 62.28 0.5
} 1

test psrr-1.3 {component gains of the known answer} {
    set found {}
    foreach name $gains expected {27.96 -12.04 -6.02 -40.34 -34.32} {
        lappend found [within [dict get $known $name] $expected 0.5]
    }
    set found
} {1 1 1 1 1}

test psrr-1.4 {swapped supply conductances keep the worse figures} {
    list [within [dict get $swapped psrr_1k_db] [dict get $known psrr_1k_db] 0.01] \
        [within [dict get $swapped psrr_selfbias_db] [dict get $known psrr_selfbias_db] 0.01]
} {1 1}

test psrr-1.5 {swapped supply conductances swap the supply gains} {
    list [rounded $known $gains] [rounded $swapped $gains]
} {{27.96 -12.04 -6.02 -40.34 -34.32} {27.96 -6.02 -12.04 -34.32 -40.34}}

test psrr-1.6 {doubled VSS conductance lowers psrr_1k_db by 6 dB} {
    set doubled [linear doubled 500u 5u 20u]
    within [expr {[dict get $known psrr_1k_db] - [dict get $doubled psrr_1k_db]}] 6.02 0.1
} 1

test psrr-1.7 {non-inverting model is refused} -body {
    linear reversed -500u 5u 10u
} -returnCodes error -result {psrr: the open-loop input gain at 1 kHz has a real part of 25, so the amplifier does not invert there}

test psrr-1.8 {deck that fails in ngspice} -body {
    nantic::psrr::bench $work/broken [list [file join $cases broken.spice]] 1.8 0 $load_pf
} -returnCodes error -match glob -result {bench: ngspice exited with status 1 after 'could not find a valid modelname'*}

test psrr-1.9 {trim code outside the ladder} -body {
    nantic::psrr::bench $work/code [list [file join $cases linear.spice]] 1.8 8 $load_pf
} -returnCodes error -result {bench: trim code '8' is not a whole number from 0 to 7}

test psrr-2.1 {VDD worse at 1 kHz, VSS worse self-biased} {
    rounded [nantic::psrr::figures [printout vdd_db 36 vss_db 35 selfbias_vdd_db -7 selfbias_vss_db -6]] \
        {psrr_1k_db psrr_selfbias_db}
} {6.00 48.00}

test psrr-2.2 {VSS worse at 1 kHz, VDD worse self-biased} {
    rounded [nantic::psrr::figures [printout vdd_db 35 vss_db 36 selfbias_vdd_db -6 selfbias_vss_db -7]] \
        {psrr_1k_db psrr_selfbias_db}
} {6.00 48.00}

test psrr-2.3 {garbled figure} -body {
    nantic::psrr::figures [printout vss_db 3.5e+01x]
} -returnCodes error -result {bench: vss_db is not a finite number: 'vss_db = 3.5e+01x'}

test psrr-2.4 {figure that is not a number} -body {
    nantic::psrr::figures [printout selfbias_vdd_db nan]
} -returnCodes error -result {bench: selfbias_vdd_db is not a finite number: 'selfbias_vdd_db = nan'}

test psrr-2.5 {missing figure} -body {
    nantic::psrr::figures [string map {"selfbias_vss_db = -7\n" ""} [printout]]
} -returnCodes error -result {bench: no line 'selfbias_vss_db = number' in the output}

test psrr-2.6 {figure printed twice} -body {
    nantic::psrr::figures "[printout]input_db = 42\n"
} -returnCodes error -result {bench: input_db is printed twice}

test psrr-2.7 {input gain just inverting} {
    rounded [nantic::psrr::figures [printout input_real -0.001]] psrr_1k_db
} 6.00

test psrr-2.8 {input gain with a zero real part} -body {
    nantic::psrr::figures [printout input_real 0]
} -returnCodes error -result {psrr: the open-loop input gain at 1 kHz has a real part of 0, so the amplifier does not invert there}

# The self-biased supply gain is the open-loop one divided by 1 - A_in, so the
# two figures differ by 20 log10 |1 - A_in|, close to 20 log10 (1 + |A_in|).
test psrr-3.1 {schematic at tt_27, code 4} -body {
    set header [file join $work tt_27.spice]
    set channel [open $header w]
    puts $channel [nantic::kit::lib_line sky130 tt]
    puts $channel ".temp 27"
    close $channel
    set netlist [file join $root build sky130 invamp.spice]
    set result [nantic::psrr::bench $work/tt_27 [list $header $netlist] 1.8 4 $load_pf]
    foreach name [list psrr_1k_db psrr_selfbias_db {*}$gains bias_v] {
        puts "tt_27 code 4: $name = [format %.4g [dict get $result $name]]"
    }
    set loop [expr {20 * log10(1 + 10 ** ([dict get $result input_db] / 20))}]
    within [expr {[dict get $result psrr_selfbias_db] - [dict get $result psrr_1k_db]}] $loop 0.5
} -result 1

file delete -force $work
cleanupTests
