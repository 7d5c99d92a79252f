# Start-up bench: forced states, and the judgement of its three runs

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require nantic

test startup-pattern-1 {nine stages with one edge alternate, with the equal pair at the wrap} -body {
    set levels [nantic::startup::pattern 9 1]
    list $levels [nantic::startup::edge_count $levels]
} -result {{0 1 0 1 0 1 0 1 0} 1}

test startup-pattern-2 {nine stages with three edges hold three equal pairs, evenly spaced} -body {
    set levels [nantic::startup::pattern 9 3]
    list $levels [nantic::startup::edge_count $levels]
} -result {{0 1 0 0 1 0 0 1 0} 3}

test startup-pattern-3 {seven stages with three edges still hold three equal pairs} -body {
    nantic::startup::edge_count [nantic::startup::pattern 7 3]
} -result 3

test startup-pattern-4 {an even ring, two edges and a garbled stage count are refused} -body {
    list [catch {nantic::startup::pattern 8 1}] [catch {nantic::startup::pattern 9 2}] \
        [catch {nantic::startup::pattern nine 1}] [catch {nantic::startup::pattern 1 1}]
} -result {1 1 1 1}

# Square wave from START_NS to STOP_NS with a period in ns, sampled every
# 0.25 ns, 1 ns edges, low before START_NS; periods is a list of
# {until_ns period_ns}
proc wave {start_ns stop_ns periods} {
    set times {}
    set values {}
    set origin $start_ns
    set index 0
    for {set step 0} {$step * 0.25 <= $stop_ns} {incr step} {
        set t [expr {$step * 0.25}]
        while {$index < [llength $periods] - 1 && $t >= [lindex $periods $index 0]} {
            set origin [lindex $periods $index 0]
            incr index
        }
        set period [lindex $periods $index 1]
        if {$t < $start_ns} {
            set v 0.0
        } else {
            set phase [expr {fmod($t - $origin, $period)}]
            set high [expr {$period / 2.0}]
            if {$phase < 1} {
                set v [expr {1.8 * $phase}]
            } elseif {$phase < $high} {
                set v 1.8
            } elseif {$phase < $high + 1} {
                set v [expr {1.8 * (1 - ($phase - $high))}]
            } else {
                set v 0.0
            }
        }
        lappend times [expr {$t * 1e-9}]
        lappend values $v
    }
    return [list $times $values]
}

set one [wave 0 600 {{600 200}}]
set ramp [wave 1100 1600 {{1600 200}}]

test startup-judge-1 {a ring back to one edge after 1 us passes} -body {
    set three [wave 0 2500 {{1000 66.6667} {2500 200}}]
    set figures [nantic::startup::judge $one $three $ramp 1.8]
    list [format %.3f [dict get $figures f_one_mhz]] [format %.3f [dict get $figures f_three_mhz]] \
        [dict get $figures three_ok] [dict get $figures ramp_ok] [dict get $figures ok]
} -result {5.000 5.000 1 1 1}

test startup-judge-2 {a ring that keeps three edges at three times the frequency fails} -body {
    set three [wave 0 2500 {{2500 66.6667}}]
    set figures [nantic::startup::judge $one $three $ramp 1.8]
    list [format %.0f [dict get $figures three_err_pct]] [dict get $figures three_ok] [dict get $figures ok]
} -result {200 0 0}

test startup-judge-3 {0.98 % off passes, 1.02 % off fails, on either side} -body {
    set found {}
    foreach period {198.06 201.98 197.98 202.06} {
        set three [wave 0 2500 [list [list 1000 66.6667] [list 2500 $period]]]
        lappend found [dict get [nantic::startup::judge $one $three $ramp 1.8] three_ok]
    }
    set found
} -result {1 1 0 0}

test startup-judge-4 {a ramp after which the ring gives one edge has not started} -body {
    set three [wave 0 2500 {{2500 200}}]
    set late [wave 1500 1600 {{1600 200}}]
    set figures [nantic::startup::judge $one $three $late 1.8]
    list [dict get $figures ramp_edges] [dict get $figures ramp_ok] [dict get $figures ok]
} -result {1 0 0}

test startup-judge-5 {a three-edge run that stops gives no frequency and fails} -body {
    set three [wave 0 1500 {{1500 200}}]
    set figures [nantic::startup::judge $one $three $ramp 1.8]
    list [dict get $figures f_three_mhz] [dict get $figures three_ok]
} -result {0.0 0}

test startup-judge-6 {a one-edge run without three rising edges is refused} -body {
    nantic::startup::judge [wave 0 300 {{300 200}}] $one $ramp 1.8
} -returnCodes error -match glob -result {*3 are needed*}

# Deck
set netlist [file join $here cases phases clkgen_ports.spice]

test startup-deck-1 {every ring node is forced, for both states of both codes} -body {
    set deck [nantic::startup::deck [list $netlist] 1.8 9 {0 31} 200]
    list [regexp -all {\nshold\d xdut\.r\d set\d force 0 hold} $deck] [regexp -all {\nalter vset\d dc = } $deck] \
        [regexp -all {\ntran 1n } $deck] [regexp {alter @vdd\[pwl\] = \[ 0 0 1e-6 1.8 \]} $deck] \
        [regexp {\nvrst RST 0 dc 1.8} $deck]
} -result {9 36 6 1 1}

test startup-deck-2 {repeated or out-of-range codes and a missing netlist are refused} -body {
    list [catch {nantic::startup::deck [list $netlist] 1.8 9 {0 0} 200}] \
        [catch {nantic::startup::deck [list $netlist] 1.8 9 {32} 200}] \
        [catch {nantic::startup::deck [list $netlist] 1.8 9 {} 200}] \
        [catch {nantic::startup::deck [list /nonexistent/clkgen.spice] 1.8 9 {0} 200}]
} -result {1 1 1 1}

cleanupTests
