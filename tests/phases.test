# Phase timing measure against hand values

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require nantic

set cases [file join $here cases phases]
set names {time clk phi12 phi34 phi1 phi2 phi3 phi4}
set vdd 1.8
set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary phases-[pid]]
file delete -force $work
file mkdir $work

# Pulses of COUNT frames of 400 ns, as threshold crossings in ns. Per frame
# the hand values are:
#   gaps   phi1/phi2 10, phi1/phi3 128, phi1/phi4 45, phi2/phi3 40,
#          phi2/phi4 118, phi3/phi4 6, phi12/phi34 30 (35 across frames)
#   phases phi1 70, phi2 80, phi3 72, phi4 77
#   clk    period 200, high 90 (45 %)
proc frames {count} {
    set pulses [dict create]
    for {set frame 0} {$frame < $count} {incr frame} {
        set origin [expr {400 * $frame}]
        foreach {name rise fall} {
            clk 20 110  clk 220 310
            phi12 20 190  phi34 220 385
            phi1 25 95  phi2 105 185  phi3 225 297  phi4 303 380
        } {
            dict lappend pulses $name [list [expr {$origin + $rise}] [expr {$origin + $fall}]]
        }
    }
    return $pulses
}

# Samples every 0.25 ns with 1 ns edges centred on the crossings, times in s
proc waveform {pulses {end_ns ""}} {
    if {$end_ns eq ""} {
        set end_ns [expr {400 * [llength [dict get $pulses phi12]] + 20}]
    }
    set result [dict create]
    foreach name $::names {
        dict set result $name {}
    }
    set count [expr {int(round($end_ns / 0.25))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 0.25}]
        dict lappend result time [expr {$time * 1e-9}]
        foreach name [lrange $::names 1 end] {
            set level 0
            foreach pulse [dict get $pulses $name] {
                lassign $pulse rise fall
                set ramp [expr {min($time - $rise + 0.5, $fall + 0.5 - $time)}]
                set level [expr {max($level, min(1.0, max(0.0, $ramp)))}]
            }
            dict lappend result $name [expr {$::vdd * $level}]
        }
    }
    return $result
}

# Frames with some pulses replaced, given as name index rise fall
proc changed {count args} {
    set pulses [frames $count]
    foreach {name index rise fall} $args {
        dict set pulses $name [lreplace [dict get $pulses $name] $index $index [list $rise $fall]]
    }
    return $pulses
}

proc swapped {pulses first second} {
    set other [dict get $pulses $second]
    dict set pulses $second [dict get $pulses $first]
    dict set pulses $first $other
    return $pulses
}

# Phase pulses rising at FROM or later moved DELAY later, CLK kept
proc delayed {pulses from delay} {
    dict for {name phase_pulses} $pulses {
        if {$name ne "clk"} {
            dict set pulses $name [lmap pulse $phase_pulses {
                lassign $pulse rise fall
                if {$rise >= $from} {
                    list [expr {$rise + $delay}] [expr {$fall + $delay}]
                } else {
                    set pulse
                }
            }]
        }
    }
    return $pulses
}

# COUNT frames with CLK of PERIOD ns at 45 % duty
proc clocked {count period} {
    set pulses [frames $count]
    set end [expr {400 * $count + 20}]
    dict set pulses clk {}
    for {set index 0} {20 + $index * $period < $end} {incr index} {
        set rise [expr {20 + $index * $period}]
        dict lappend pulses clk [list $rise [expr {$rise + 0.45 * $period}]]
    }
    return $pulses
}

proc measured {pulses {min_phase_ns 50} {from_ns 0}} {
    nantic::phases::measure [waveform $pulses] $::vdd $from_ns $min_phase_ns
}

proc rounded {result names} {
    lmap name $names {format %.3f [dict get $result $name]}
}

set gaps {gap_phi1_phi2_ns gap_phi1_phi3_ns gap_phi1_phi4_ns gap_phi2_phi3_ns
    gap_phi2_phi4_ns gap_phi3_phi4_ns gap_phi12_phi34_ns}
set clean [measured [frames 2]]

test phases-clean-1 {every gap of a clean four-phase pattern} -body {
    rounded $clean $gaps
} -result {10.000 128.000 45.000 40.000 118.000 6.000 30.000}

test phases-clean-2 {phase lengths, clock and frame of a clean pattern} -body {
    rounded $clean {phi1_ns phi2_ns phi3_ns phi4_ns duty_pct period_ns frame_ns}
} -result {70.000 80.000 72.000 77.000 45.000 200.000 400.000}

test phases-clean-3 {a clean pattern is covered and meets its phase length} -body {
    list [dict get $clean cover_ok] [dict get $clean cover_short_ns] [dict get $clean phase_short_ns] \
        [format %.3f [dict get $clean gap_min_ns]]
} -result {1 0 0 6.000}

test phases-clean-4 {every key is returned} -body {
    lsort [dict keys $clean]
} -result [lsort [concat $gaps {phi1_ns phi2_ns phi3_ns phi4_ns cover_ok cover_short_ns
    phase_short_ns order_ok duty_pct period_ns frame_ns frame_ok frame_error_pct gap_min_ns}]]

test phases-clean-5 {a clean pattern is in order and its frame is two clock periods} -body {
    list [dict get $clean order_ok] [dict get $clean frame_ok] [format %.3f [dict get $clean frame_error_pct]]
} -result {1 1 0.000}

# The same pattern read back from a wrdata file
test phases-file-1 {a clean pattern through read_waveform} -setup {
    set path [file join $work clean.data]
    set waveform [waveform [frames 2]]
    set channel [open $path w]
    puts $channel $names
    set count [llength [dict get $waveform time]]
    for {set index 0} {$index < $count} {incr index} {
        puts $channel [lmap name $names {lindex [dict get $waveform $name] $index}]
    }
    close $channel
} -body {
    set result [nantic::phases::measure [nantic::settle::read_waveform $path $names] $vdd 0 50]
    rounded $result [concat $gaps gap_min_ns duty_pct]
} -result {10.000 128.000 45.000 40.000 118.000 6.000 30.000 6.000 45.000}

# Overlap of the halves, each way round
test phases-overlap-1 {phi12 falling 6 ns after phi34 rises gives -6 ns} -body {
    set result [measured [changed 2 phi12 0 20 226]]
    rounded $result {gap_phi12_phi34_ns gap_min_ns}
} -result {-6.000 -6.000}

test phases-overlap-2 {phi34 falling 4 ns after the next phi12 rises gives -4 ns} -body {
    set result [measured [changed 2 phi34 0 220 424]]
    rounded $result {gap_phi12_phi34_ns gap_min_ns}
} -result {-4.000 -4.000}

# Least gap wherever it sits, and least over pulse pairs either way
test phases-least-1 {the least gap is taken from the first, sixth or last pair} -body {
    set first [measured [changed 2 phi2 0 100 185]]
    set last [measured [changed 2 phi34 0 192 385]]
    list [rounded $first {gap_phi1_phi2_ns gap_min_ns}] [rounded $clean {gap_phi3_phi4_ns gap_min_ns}] \
        [rounded $last {gap_phi12_phi34_ns gap_min_ns}]
} -result {{5.000 5.000} {6.000 6.000} {2.000 2.000}}

test phases-least-2 {the gap of the halves is the least over their pulses, in frame or across} -body {
    set inside [measured [changed 2 phi34 0 215 385]]
    set across [measured [changed 2 phi34 0 220 395]]
    list [rounded $inside gap_phi12_phi34_ns] [rounded $across gap_phi12_phi34_ns]
} -result {25.000 25.000}

# Cover of the quarter phases
test phases-cover-1 {phi1 rising 1 ns before phi12 fails the cover} -body {
    set result [measured [changed 2 phi1 0 19 95]]
    list [dict get $result cover_ok] [rounded $result {cover_short_ns gap_min_ns}]
} -result {0 {1.000 -1.000}}

test phases-cover-2 {phi2 falling 2 ns after phi12 fails the cover} -body {
    set result [measured [changed 2 phi2 1 505 592]]
    list [dict get $result cover_ok] [rounded $result {cover_short_ns gap_min_ns}]
} -result {0 {2.000 -2.000}}

test phases-cover-3 {phi1 rising with phi12 is covered, 0.01 ns earlier it is not} -body {
    lmap rise {20 19.99} {
        set result [measured [changed 2 phi1 0 $rise 95]]
        list [dict get $result cover_ok] {*}[rounded $result {cover_short_ns gap_min_ns}]
    }
} -result {{1 0.000 6.000} {0 0.010 -0.010}}

test phases-cover-4 {phi4 falling 0.01 ns after phi34 fails the cover} -body {
    set result [measured [changed 2 phi4 1 703 785.01]]
    list [dict get $result cover_ok] {*}[rounded $result {cover_short_ns gap_min_ns}]
} -result {0 0.010 -0.010}

test phases-cover-5 {a phase outside its half is short by its whole length} -body {
    set result [measured [changed 2 phi3 1 591 605] 10]
    list [dict get $result cover_ok] {*}[rounded $result {cover_short_ns gap_min_ns}]
} -result {0 14.000 -14.000}

# Short phases at either end of the list
test phases-short-1 {a short phi1 gives minus its shortfall} -body {
    set result [measured [changed 2 phi1 1 425 485] 65]
    rounded $result {phi1_ns phase_short_ns gap_min_ns}
} -result {60.000 5.000 -5.000}

test phases-short-2 {a short phi4 gives minus its shortfall} -body {
    set result [measured [changed 2 phi4 1 703 763] 65]
    rounded $result {phi4_ns phase_short_ns gap_min_ns}
} -result {60.000 5.000 -5.000}

test phases-short-3 {a phase exactly at the least length passes, 0.01 ns under fails} -body {
    lmap least {70 70.01} {
        rounded [measured [frames 2] $least] {phase_short_ns gap_min_ns}
    }
} -result {{0.000 6.000} {0.010 -0.010}}

# Order of the quarter phases in their halves
proc ordered {pulses {min_phase_ns 50}} {
    set result [measured $pulses $min_phase_ns]
    list [dict get $result order_ok] [dict get $result cover_ok] [format %.3f [dict get $result gap_min_ns]]
}

test phases-order-1 {phi2 before phi1 in phi12 fails by the length of phi12} -body {
    ordered [swapped [frames 2] phi1 phi2]
} -result {0 1 -170.000}

test phases-order-2 {phi4 before phi3 in phi34 fails by the length of phi34} -body {
    ordered [swapped [frames 2] phi3 phi4]
} -result {0 1 -165.000}

test phases-order-3 {phi2 rising with phi1 is out of order} -body {
    ordered [changed 2 phi2 0 25 185]
} -result {0 1 -170.000}

test phases-order-4 {a phi12 holding two phi1 and no phi2 fails} -body {
    set pulses [frames 2]
    dict set pulses phi2 [lrange [dict get $pulses phi2] 0 0]
    dict lappend pulses phi1 {505 585}
    ordered $pulses
} -result {0 1 -170.000}

test phases-order-5 {a phi34 holding no quarter fails} -body {
    set pulses [frames 2]
    foreach name {phi3 phi4} {
        dict set pulses $name [lrange [dict get $pulses $name] 0 0]
    }
    ordered $pulses
} -result {0 1 -165.000}

test phases-order-6 {a glitch of phi34 holding no quarter fails by at least 1 ns} -body {
    set pulses [frames 2]
    dict lappend pulses phi34 {400 400.5}
    ordered $pulses
} -result {0 1 -1.000}

test phases-order-7 {two phi12 out of order give the longer, first or last} -body {
    list [ordered [swapped [changed 2 phi12 1 420 588] phi1 phi2]] \
        [ordered [swapped [changed 2 phi12 0 20 188] phi1 phi2]]
} -result {{0 1 -170.000} {0 1 -170.000}}

test phases-order-8 {a phi12 and a phi34 out of order give the longer of the two} -body {
    set swaps {phi1 1 505 585 phi2 1 425 495 phi3 0 303 380 phi4 0 225 297}
    list [ordered [changed 2 {*}$swaps]] [ordered [changed 2 {*}$swaps phi34 0 210 385]]
} -result {{0 1 -170.000} {0 1 -175.000}}

test phases-order-9 {a quarter sticking out of its half or outside it fails the cover only} -body {
    list [ordered [changed 2 phi1 0 19 95]] [ordered [changed 2 phi2 1 505 592]] \
        [ordered [changed 2 phi3 1 591 605] 10]
} -result {{1 0 -1.000} {1 0 -2.000} {1 0 -14.000}}

# Frame of two clock periods
proc framed {pulses} {
    set result [measured $pulses]
    list [dict get $result frame_ok] [dict get $result order_ok] {*}[rounded $result {frame_error_pct gap_min_ns}]
}

test phases-frame-1 {a frame of one and a half clock periods fails by its error} -body {
    framed [clocked 2 [expr {400 / 1.5}]]
} -result {0 1 -25.000 -133.333}

test phases-frame-2 {a frame of one clock period fails by its error} -body {
    framed [clocked 3 400]
} -result {0 1 -50.000 -400.000}

test phases-frame-3 {a frame up to 1 % off passes, 0.01 % further fails, long or short} -body {
    lmap rise {423.96 424 424.04 416.04 416 415.96} {
        framed [changed 2 phi12 1 $rise 590]
    }
} -result {{1 1 0.990 6.000} {1 1 1.000 6.000} {0 1 1.010 -4.040} {1 1 -0.990 6.000} {1 1 -1.000 6.000} {0 1 -1.010 -4.040}}

test phases-frame-4 {a skipped toggle fails the order and the frame it stretches} -body {
    set pulses [delayed [changed 3 phi12 1 420 590] 600 100]
    dict set pulses phi12 [lreplace [dict get $pulses phi12] 1 1 {420 700}]
    dict lappend pulses phi1 {625 695}
    framed $pulses
} -result {0 0 12.500 -280.000}

test phases-frame-5 {the larger of an order and a frame fault is taken, either way} -body {
    list [framed [swapped [clocked 3 400] phi1 phi2]] [framed [swapped [clocked 2 210] phi1 phi2]]
} -result {{0 0 -50.000 -400.000} {0 0 -4.762 -170.000}}

# Part measured
test phases-part-1 {pulses before the start or cut by it are not measured} -body {
    set pulses [changed 3 phi1 0 25 40]
    lmap from {0 30 400} {
        set result [measured $pulses 50 $from]
        list [format %.3f [dict get $result phi1_ns]] [dict get $result cover_ok]
    }
} -result {{15.000 1} {70.000 1} {70.000 1}}

test phases-part-2 {a pulse cut by the end is not measured} -body {
    set pulses [frames 2]
    dict lappend pulses phi1 {810 900}
    rounded [nantic::phases::measure [waveform $pulses 820] $vdd 0 50] {phi1_ns gap_phi1_phi2_ns}
} -result {70.000 10.000}

test phases-periods-1 {two clock periods are enough, one is not} -body {
    set pulses [frames 2]
    set three [measured [dict set pulses clk [lrange [dict get $pulses clk] 0 2]]]
    dict set pulses clk [lrange [dict get $pulses clk] 0 1]
    list [format %.3f [dict get $three period_ns]] [catch {measured $pulses} message] $message
} -result {200.000 1 {phases: clk needs 3 rising edges after 0 ns for 2 complete periods, it has 2}}

# Refusals
test phases-refuse-1 {a missing signal fails} -body {
    nantic::phases::measure [dict remove [waveform [frames 2]] phi3] $vdd 0 50
} -returnCodes error -match glob -result {phases: the waveform has no vector 'phi3'*}

test phases-refuse-2 {a garbled or non-finite value fails} -body {
    set waveform [waveform [frames 2]]
    lmap value {1.8x NaN Inf} {
        set values [lreplace [dict get $waveform phi2] 100 100 $value]
        catch {nantic::phases::measure [dict replace $waveform phi2 $values] $::vdd 0 50} message
        set message
    }
} -result {{phases: phi2 holds '1.8x', not a finite number} {phases: phi2 holds 'NaN', not a finite number} {phases: phi2 holds 'Inf', not a finite number}}

test phases-refuse-3 {a garbled file fails} -body {
    nantic::settle::read_waveform [file join $cases garbled.data] $names
} -returnCodes error -match glob -result {*holds '1.8x', not a finite number}

test phases-refuse-4 {times that do not rise fail} -body {
    nantic::phases::measure [nantic::settle::read_waveform [file join $cases not_rising.data] $names] $vdd 0 5
} -returnCodes error -result {phases: the waveform times do not rise at 2.5e-09 then 2.5e-09}

test phases-refuse-5 {vectors of unequal length fail} -body {
    set waveform [waveform [frames 2]]
    dict set waveform phi4 [lrange [dict get $waveform phi4] 1 end]
    nantic::phases::measure $waveform $vdd 0 50
} -returnCodes error -match glob -result {phases: the waveform has * times but * values of phi4}

test phases-refuse-6 {a file with one clock period fails} -body {
    nantic::phases::measure [nantic::settle::read_waveform [file join $cases few_pulses.data] $names] $vdd 0 5
} -returnCodes error -result {phases: clk needs 3 rising edges after 0 ns for 2 complete periods, it has 2}

test phases-refuse-7 {a phase without a pulse fails} -body {
    measured [dict replace [frames 2] phi3 {}]
} -returnCodes error -result {phases: phi3 has no complete pulse after 0 ns}

test phases-refuse-8 {one phi12 rise gives no frame and fails} -body {
    measured [changed 2 phi12 1 820 830]
} -returnCodes error -result {phases: phi12 needs 2 rising edges after 0 ns for the frame, it has 1}

test phases-refuse-9 {a start past every pulse fails} -body {
    measured [frames 2] 50 700
} -returnCodes error -match glob -result {phases: * has no complete pulse after 700 ns}

test phases-refuse-10 {vdd must be a positive number} -body {
    set waveform [waveform [frames 2]]
    lmap value {0 -1.8 abc} {
        catch {nantic::phases::measure $waveform $value 0 50} message
        set message
    }
} -match glob -result {{phases: vdd must be a positive number, got '0'} {*'-1.8'} {*'abc'}}

file delete -force $work
cleanupTests
