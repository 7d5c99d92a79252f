# Settling measure and integrator bench

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require nantic

set cases [file join $here cases settle]
source [file join $root designs invamp.tcl]
set integrator [::design::invamp::integrator sky130]
set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary settle-[pid]]
file delete -force $work
file mkdir $work

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# RC network stepped up at 10 ns and down at 410 ns, edges of 1 ns
set rise_ns 10
set fall_ns 410
set stop_ns 810
proc rc {name resistance level {kit ""}} {
    global cases work rise_ns fall_ns stop_ns
    set folder [file join $work $name]
    set environment {}
    if {$kit ne ""} {
        nantic::kit::prepare_run $kit $folder
        set environment [dict get [nantic::kit::get $kit] env]
    }
    set source [format "vin in 0 pwl(0 0 %gn 0 %gn %g %gn %g %gn 0)" \
        $rise_ns [expr {$rise_ns + 1}] $level $fall_ns $level [expr {$fall_ns + 1}]]
    set lines [list ".param resistance=$resistance capacitance=1p" \
        ".include \"[file join $cases rc.spice]\"" $source]
    set text [nantic::bench::deck "RC settling check" $lines [nantic::settle::control $stop_ns]]
    nantic::bench::run $folder rc $text $environment
    return [nantic::settle::waveform $folder]
}

proc rc_rising {waveform} {
    lassign $waveform times values
    return [nantic::settle::measure $times $values [expr {$::rise_ns + 0.5}] $::fall_ns $::rise_ns rising]
}

set tau_ns 10
set single [rc single 10k 1]
set double [rc double 20k 1]
set expected_ns [expr {$tau_ns * log(1000)}]

test settle-rc-1 {an RC step settles in tau ln 1000 within 2 %} -body {
    set settle [dict get [rc_rising $single] settle]
    puts [format "RC, tau %g ns: %.5g ns against %.5g ns" $tau_ns $settle $expected_ns]
    within [expr {$settle / $expected_ns}] 1 0.02
} -result 1

test settle-rc-2 {doubling tau doubles the settling time} -body {
    set settle [dict get [rc_rising $double] settle]
    set ratio [expr {$settle / [dict get [rc_rising $single] settle]}]
    puts [format "RC, tau %g ns: %.5g ns, %.4f times the time at %g ns" \
        [expr {2 * $tau_ns}] $settle $ratio $tau_ns]
    within $ratio 2 0.04
} -result 1

test settle-rc-sg13g2 {the RC step settles the same in a run folder of SG13G2, with its start file} -body {
    set settle [dict get [rc_rising [rc sg13g2 10k 1 ihp-sg13g2]] settle]
    list [within [expr {$settle / $expected_ns}] 1 0.02] \
        [within $settle [dict get [rc_rising $single] settle] 1e-6] [file exists [file join $work sg13g2 .spiceinit]]
} -result {1 1 1}

test settle-rc-3 {the falling edge taken for the rising one is refused} -body {
    lassign $single times values
    set failed [catch {nantic::settle::measure $times $values \
        [expr {$fall_ns + 0.5}] $stop_ns $fall_ns rising} message]
    puts "RC, falling edge taken as rising: $message"
    list $failed $message
} -match glob -result {1 {*a change of -1, but a rising step was expected}}

test settle-rc-4 {the falling edge taken as falling gives the same time} -body {
    lassign $single times values
    set settle [dict get [nantic::settle::measure $times $values [expr {$fall_ns + 0.5}] \
        $stop_ns $fall_ns falling] settle]
    within [expr {$settle / $expected_ns}] 1 0.02
} -result 1

test settle-rc-5 {a step in the other sense is refused} -body {
    set failed [catch {rc_rising [rc negative 10k -1]} message]
    puts "RC, step of -1 V: $message"
    list $failed $message
} -match glob -result {1 {*a change of -1, but a rising step was expected}}

test settle-rc-6 {an edge taken after the step has settled is refused} -body {
    lassign $single times values
    nantic::settle::measure $times $values 300 $fall_ns $rise_ns rising
} -returnCodes error -match glob -result {*already inside the band at the edge 300*}

# Synthetic waveforms: 0 at 0 ns, 1 from 10 ns, and points off by a deviation
proc blips {deviations} {
    set times {}
    set values {}
    for {set time 0} {$time <= 200} {incr time} {
        lappend times $time
        if {$time < 10} {
            lappend values [expr {$time / 10.0}]
        } elseif {[dict exists $deviations $time]} {
            lappend values [expr {1 + [dict get $deviations $time]}]
        } else {
            lappend values 1.0
        }
    }
    return [nantic::settle::measure $times $values 0 200 0 rising]
}

proc blip {deviation} {
    return [blips [list 100 $deviation]]
}

test settle-band-1 {a point just inside the band at the end is not an exit} -body {
    within [dict get [blip 0.00099] settle] 9.99 1e-9
} -result 1

test settle-band-2 {a point just above the band at the end is the last exit} -body {
    within [dict get [blip 0.00101] settle] [expr {100 + 0.00001 / 0.00101}] 1e-9
} -result 1

test settle-band-3 {a point just below the band at the end is the last exit} -body {
    within [dict get [blip -0.00101] settle] [expr {100 + 0.00001 / 0.00101}] 1e-9
} -result 1

test settle-band-4 {of two exits the later decides, the larger one first} -body {
    within [dict get [blips {50 0.01 100 0.00101}] settle] [expr {100 + 0.00001 / 0.00101}] 1e-9
} -result 1

test settle-band-5 {of two exits the later decides, the larger one last} -body {
    within [dict get [blips {50 0.00101 100 0.01}] settle] [expr {100 + 0.009 / 0.01}] 1e-9
} -result 1

test settle-band-6 {the band is 0.1 % of the step from the start value} -body {
    set result [blip 0.00099]
    list [dict get $result step] [within [dict get $result band] 0.001 1e-12]
} -result {1.0 1}

# 1 - exp(-t/20) cos(2 pi t/20) first enters the band near 5 ns and leaves it last near 132 ns
proc ring {time} {
    return [expr {1 - exp(-$time / 20.0) * cos(2 * acos(-1) * $time / 20.0)}]
}

test settle-ring-1 {a ringing waveform settles at its last exit} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 8000} {incr index} {
        set time [expr {$index * 0.05}]
        lappend times $time
        lappend values [ring $time]
    }
    set settle [dict get [nantic::settle::measure $times $values 0 400 0 rising] settle]

    # Exact exit between the last outside peak at 130 ns and the zero crossing at 135 ns
    set low 130.0
    set high 135.0
    while {$high - $low > 1e-9} {
        set middle [expr {($low + $high) / 2}]
        if {abs([ring $middle] - [ring 400]) > 0.001 * abs([ring 400])} {
            set low $middle
        } else {
            set high $middle
        }
    }
    puts [format "ringing: last exit %.4f ns, exact %.4f ns" $settle $low]
    list [within $settle $low 0.01] [expr {$settle > 100}]
} -result {1 1}

test settle-never-1 {a waveform still rising at the end fails the 150 ns row} -body {
    set times {}
    set values {}
    for {set time 0} {$time <= 400} {incr time} {
        lappend times $time
        lappend values [expr {$time / 400.0}]
    }
    set settle [dict get [nantic::settle::measure $times $values 0 400 0 rising] settle]
    list [expr {$settle > 399}] [expr {$settle > 150}]
} -result {1 1}

test settle-never-2 {a slow exponential gets nearly the whole window} -body {
    set times {}
    set values {}
    for {set time 0} {$time <= 400} {incr time} {
        lappend times $time
        lappend values [expr {1 - exp(-$time / 100.0)}]
    }
    expr {[dict get [nantic::settle::measure $times $values 0 400 0 rising] settle] > 390}
} -result 1

test settle-input-1 {lists of unequal length are refused} -body {
    nantic::settle::measure {0 1 2} {0 1} 0 2 0 rising
} -returnCodes error -result {settle: the waveform has 3 times but 2 values}

test settle-input-2 {times that do not rise are refused} -body {
    nantic::settle::measure {0 1 1 2} {0 1 1 1} 0 2 0 rising
} -returnCodes error -result {settle: the waveform times do not rise at 1 then 1}

test settle-input-3 {a NaN value is refused} -body {
    nantic::settle::measure {0 1 2} {0 NaN 1} 0 2 0 rising
} -returnCodes error -result {settle: the waveform point '1 NaN' is not a pair of finite numbers}

test settle-input-4 {an end past the waveform is refused} -body {
    nantic::settle::measure {0 1 2} {0 1 1} 0 3 0 rising
} -returnCodes error -result {settle: time 3 lies outside the waveform, which runs from 0 to 2}

test settle-input-5 {an unknown sense is refused} -body {
    nantic::settle::measure {0 1 2} {0 1 1} 0 2 0 up
} -returnCodes error -result {settle: the sense must be rising or falling, got 'up'}

test settle-input-6 {a flat waveform is refused} -body {
    nantic::settle::measure {0 1 2} {1 1 1} 0 2 0 rising
} -returnCodes error -match glob -result {*a change of 0, but a rising step was expected}

test settle-file-1 {a missing waveform file is refused} -body {
    nantic::settle::read_waveform [file join $cases no_such.data] {time v(out)}
} -returnCodes error -match glob -result {*no_such.data does not exist}

test settle-file-2 {a waveform file with a word for a number is refused} -body {
    nantic::settle::read_waveform [file join $cases garbled.data] {time v(out)}
} -returnCodes error -match glob -result {settle: line 3 of *garbled.data holds 'abc', not a finite number}

test settle-file-3 {a waveform file of another vector is refused} -body {
    nantic::settle::read_waveform [file join $cases wrong_column.data] {time v(out)}
} -returnCodes error -match glob -result {*has the columns 'time v(in)', not 'time v(out)'}

test settle-file-4 {a waveform file with a short line is refused} -body {
    nantic::settle::read_waveform [file join $cases short_line.data] {time v(out)}
} -returnCodes error -match glob -result {settle: line 3 of *short_line.data has 1 fields, not 2*}

test settle-file-5 {an empty waveform file is refused} -body {
    nantic::settle::read_waveform [file join $cases empty.data] {time v(out)}
} -returnCodes error -match glob -result {*empty.data is empty}

# Phase schedule
test settle-phases-1 {phases keep 5 ns gaps and the covers hold their phases} -body {
    set schedule [nantic::settle::schedule]
    set pulses [dict get $schedule pulses]
    set sequence {}
    foreach name {phi1 phi2 phi3 phi4} {
        foreach pulse [lrange [dict get $pulses $name] 1 end] {
            lappend sequence [list {*}$pulse $name]
        }
    }
    set sequence [lsort -real -index 0 $sequence]
    set gaps {}
    foreach earlier [lrange $sequence 0 end-1] later [lrange $sequence 1 end] {
        lappend gaps [format %.6g [expr {[lindex $later 0] - [lindex $earlier 1] - 1}]]
    }

    set covered 1
    foreach {cover members} {phi12 {phi1 phi2} phi34 {phi3 phi4}} {
        foreach name $members {
            foreach pulse [lrange [dict get $pulses $name] 1 end] {
                lassign $pulse rise fall
                set inside 0
                foreach span [lrange [dict get $pulses $cover] 1 end] {
                    if {[lindex $span 0] + 1 < $rise && $fall + 1 < [lindex $span 1]} {
                        set inside 1
                    }
                }
                set covered [expr {$covered && $inside}]
            }
        }
    }
    set held [expr {[lindex [dict get $pulses phi2] end 1] >= [dict get $schedule end]}]
    list [lsort -unique $gaps] [llength $sequence] $covered $held \
        [format %.6g [expr {[dict get $schedule end] - [dict get $schedule edge]}]]
} -result {5 10 1 1 400}

# Charge balance: the step may differ from the expected one by 10 %
test settle-balance-1 {a step 9.9 % off either way passes, 10.1 % off fails} -body {
    set results {}
    foreach factor {1.099 0.901 1.101 0.899} {
        lappend results [catch {nantic::settle::balance [expr {0.36 * $factor}] 0.36}]
    }
    set results
} -result {0 0 1 1}

test settle-balance-2 {a garbled step fails} -body {
    nantic::settle::balance abc 0.36
} -returnCodes error -match glob -result {settle: charge balance needs finite steps*}

# Nominal error: a step of 1 whose value at 88 ns sits 999 or 1001 ppm off the final value
proc nominal {offset} {
    set times {0 10 88 200}
    set values [list 0 0.5 [expr {1 + $offset}] 1.0]
    nantic::settle::nominal_error $times $values 88 1.0 1.0
}

test settle-nominal-1 {999 ppm and 1001 ppm either side of the final value} -body {
    lmap offset {999e-6 1001e-6 -999e-6 -1001e-6} {
        set ppm [nominal $offset]
        list [format %.0f $ppm] [expr {$ppm > 1e6 * $::nantic::settle::band}]
    }
} -result {{999 0} {1001 1} {999 0} {1001 1}}

test settle-nominal-2 {a step of 0 and a time past the waveform fail} -body {
    list [catch {nantic::settle::nominal_error {0 1} {0 1} 1 1 0} one] $one \
        [catch {nantic::settle::nominal_error {0 1} {0 1} 2 1 1} two] $two
} -match glob -result {1 {*a step other than 0*} 1 {*time 2 lies outside the waveform*}}

test settle-integrator-1 {the capacitors of the deck are the ones given} -body {
    set lines [nantic::settle::circuit sky130 [dict merge $integrator {load_pf 2.5 sampling_pf 0.7 feedback_pf 3.5}] \
        {} 1.8 4 [nantic::settle::schedule]]
    list [lsearch -inline -glob $lines "cl OUT 0 *"] [lsearch -inline -glob $lines "csp *"] [lsearch -inline -glob $lines "cfp *"]
} -result {{cl OUT 0 2.5p} {csp ap xp 0.7p} {cfp xp yp 3.5p}}

# A single pole that enters the band 155 ns after the edge, on the bench's own
# schedule and measure, must fail the settling row. The hold stays at least
# 300 ns, since the final value is read at its end.
set rows [nantic::spec::limits [file join $root signoff invamp_sky130.limits.toml]]
proc single_pole {settle_ns} {
    set schedule [nantic::settle::schedule]
    set edge [dict get $schedule edge]
    set end [dict get $schedule end]
    set tau [expr {$settle_ns / log(1000)}]
    set times {}
    set values {}
    set count [expr {int(ceil($end / 0.1))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 0.1}]
        lappend times $time
        if {$time <= $edge} {
            lappend values 0.7
        } else {
            lappend values [expr {0.7 + 0.36 * (1 - exp(-($time - $edge) / $tau))}]
        }
    }
    nantic::settle::measure $times $values $edge $end [dict get $schedule edge_start] rising
}

test settle-hold-1 {the held phase lasts at least 300 ns} -body {
    set schedule [nantic::settle::schedule]
    expr {[dict get $schedule end] - [dict get $schedule edge] >= 300}
} -result 1

test settle-hold-2 {a single pole settling in 155 ns fails the row, one in 145 ns meets it} -body {
    set slow [dict get [single_pole 155] settle]
    set fast [dict get [single_pole 145] settle]
    list [format %.0f $slow] [nantic::spec::misses $rows settling [list settle.t_settle_ns $slow]] \
        [format %.0f $fast] [nantic::spec::misses $rows settling [list settle.t_settle_ns $fast]]
} -result {155 settling 145 {}}

# Bench refusals before any simulation
test settle-bench-1 {an unknown kit is refused} -body {
    nantic::settle::bench [file join $work nokit] {} 1.8 4 nokit $integrator
} -returnCodes error -result {unknown kit 'nokit': known kits are sky130 and ihp-sg13g2}

test settle-bench-switches {an integrator without switch sizes is refused} -body {
    nantic::settle::bench [file join $work switches] {} 1.8 4 sky130 [dict remove $integrator switches]
} -returnCodes error -match glob -result {settle: the integrator has no switch sizes*}

test settle-switches-sg13g2 {SG13G2 switches leave ad and as to the model and carry SI units} -body {
    set lines [nantic::settle::circuit ihp-sg13g2 [::design::invamp::integrator ihp-sg13g2] {} 1.2 4 [nantic::settle::schedule]]
    set line [lsearch -inline -glob $lines "Xfeedbackp_n *"]
    list [string match "* w=8u l=0.13u ng=1" $line] [string match "*ad=*" $line]
} -result {1 0}

test settle-bench-2 {a missing netlist is refused} -body {
    nantic::settle::bench [file join $work missing] [list [file join $work no_such.spice]] 1.8 4 sky130 $integrator
} -returnCodes error -match glob -result {settle: the file *no_such.spice to include does not exist}

test settle-bench-3 {a trim code past 7 is refused} -body {
    nantic::settle::bench [file join $work code] {} 1.8 8 sky130 $integrator
} -returnCodes error -match glob -result {*trim code '8' is not a whole number from 0 to 7}

test settle-bench-kit {the kit is a required argument} -body {
    nantic::settle::bench [file join $work kit] {} 1.8 4
} -returnCodes error -match glob -result {wrong # args*}

test settle-bench-integrator {an integrator without its feedback capacitor is refused} -body {
    nantic::settle::bench [file join $work integrator] {} 1.8 4 sky130 {load_pf 3.0 sampling_pf 0.6}
} -returnCodes error -match glob -result {settle: the integrator needs a positive feedback_pf*}

# Schematic netlist at tt, 27 C
set netlist [file join $root build sky130 invamp.spice]
test settle-bench-4 {the integrator settles within 150 ns at tt, 27 C, code 4} -body {
    if {![file isfile $netlist]} {
        error "the schematic netlist $netlist does not exist; run make netlist"
    }
    set header [file join $work tt_27.spice]
    set channel [open $header w]
    puts $channel [nantic::kit::lib_line sky130 tt]
    puts $channel ".temp 27"
    close $channel

    set started [clock milliseconds]
    set figures [nantic::settle::bench [file join $work tt_27] [list $header $netlist] 1.8 4 sky130 $integrator]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "tt_27 code 4: t_settle_ns = %.4g, err_nominal_ppm = %.4g, step %.4g V from %.4g V, %.1f s" \
        [dict get $figures t_settle_ns] [dict get $figures err_nominal_ppm] \
        [dict get $figures step_v] [dict get $figures reset_v] $seconds]
    set settle [dict get $figures t_settle_ns]

    # The error at the nominal phase end, recomputed from the bench's waveform,
    # and inside the band, since the step has settled before that time
    lassign [nantic::settle::waveform [file join $work tt_27]] times values
    set schedule [nantic::settle::schedule]
    set at [expr {[dict get $schedule edge] + $::nantic::settle::nominal_ns}]
    set again [expr {1e6 * abs([nantic::settle::value_at $times $values $at] - [dict get $figures final_v]) \
        / [dict get $figures step_v]}]
    set error [dict get $figures err_nominal_ppm]
    list [expr {$settle > 0 && $settle <= 150}] [expr {$settle < $::nantic::settle::nominal_ns}] \
        [expr {abs($error - $again) <= 1e-6 * $again + 1e-9}] [expr {$error < 1e6 * $::nantic::settle::band}]
} -result {1 1 1 1}

# Schematic netlist of SG13G2 at tt, 27 C, with its own switches and start file
set netlist_sg13g2 [file join $root build sg13g2 invamp.spice]
test settle-bench-sg13g2 {the SG13G2 integrator settles within 150 ns at tt, 27 C, code 1} -body {
    if {![file isfile $netlist_sg13g2]} {
        error "the schematic netlist $netlist_sg13g2 does not exist; run make netlist"
    }
    set header [file join $work sg13g2_tt_27.spice]
    set channel [open $header w]
    puts $channel [nantic::kit::lib_line ihp-sg13g2 tt]
    puts $channel ".temp 27"
    close $channel
    set vdd [dict get [nantic::kit::get ihp-sg13g2] vdd]
    set figures [nantic::settle::bench [file join $work sg13g2_tt_27] [list $header $netlist_sg13g2] $vdd 1 \
        ihp-sg13g2 [::design::invamp::integrator ihp-sg13g2]]
    puts [format "sg13g2 tt_27 code 1: t_settle_ns = %.4g, err_nominal_ppm = %.4g, step %.4g V" \
        [dict get $figures t_settle_ns] [dict get $figures err_nominal_ppm] [dict get $figures step_v]]
    set settle [dict get $figures t_settle_ns]
    list [expr {$settle > 0 && $settle <= 150}] [file exists [file join $work sg13g2_tt_27 .spiceinit]]
} -result {1 1}

file delete -force $work
cleanupTests
