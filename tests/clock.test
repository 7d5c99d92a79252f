# Clock benches: frequency of CLK, decks of the sweep and of the phase run

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require nantic

# Square wave of a period in ns, 1 ns edges, sampled every 0.25 ns
proc square {period_ns high_ns stop_ns} {
    set times {}
    set values {}
    for {set step 0} {$step * 0.25 <= $stop_ns} {incr step} {
        set t [expr {$step * 0.25}]
        set phase [expr {fmod($t, $period_ns)}]
        if {$phase < 1} {
            set v [expr {1.8 * $phase}]
        } elseif {$phase < $high_ns} {
            set v 1.8
        } elseif {$phase < $high_ns + 1} {
            set v [expr {1.8 * (1 - ($phase - $high_ns))}]
        } else {
            set v 0.0
        }
        lappend times [expr {$t * 1e-9}]
        lappend values $v
    }
    return [list $times $values]
}

test clock-frequency-1 {a 195.3125 ns square wave is 5.12 MHz} -body {
    lassign [square 195.3125 97.65625 700] times values
    format %.5f [nantic::clock::frequency $times $values 1.8]
} -result 5.12000

test clock-frequency-2 {the duty cycle does not move the frequency} -body {
    lassign [square 200 60 700] times values
    format %.5f [nantic::clock::frequency $times $values 1.8]
} -result 5.00000

test clock-frequency-3 {one rising edge is a stopped ring} -body {
    lassign [square 400 200 300] times values
    nantic::clock::frequency $times $values 1.8
} -returnCodes error -match glob -result {*1 rising edges, 2 are needed*}

test clock-frequency-4 {a flat CLK is a stopped ring} -body {
    nantic::clock::frequency {0 1e-9 2e-9} {0 0 0} 1.8
} -returnCodes error -match glob -result {*0 rising edges*}

test clock-frequency-5 {unequal lists are refused} -body {
    nantic::clock::frequency {0 1e-9 2e-9} {0 0} 1.8
} -returnCodes error -match glob -result {*3 times and 2 values*}

test clock-read-1 {a CLK file with other columns is refused} -body {
    set path [file join [tcltest::temporaryDirectory] clk-[pid].data]
    set handle [open $path w]
    puts $handle "time v(phi1)\n0 0\n1e-9 1.8"
    close $handle
    set failed [catch {nantic::clock::read_clk $path} message]
    file delete $path
    list $failed [string match {*columns*} $message]
} -result {1 1}

# Decks
set netlist [file join $here cases phases clkgen_ports.spice]

test clock-deck-1 {the sweep sets every trim bit of every code} -body {
    set deck [nantic::clock::sweep_deck [list $netlist] 1.8 {0 5 31} 200]
    list [regexp -all {alter vtrim\d dc = } $deck] [regexp -all {\ntran } $deck] \
        [regexp {alter vtrim0 dc = 1.8\nalter vtrim1 dc = 0\nalter vtrim2 dc = 1.8} $deck] \
        [regexp {vrst RST 0 dc 1.8} $deck]
} -result {15 3 1 1}

test clock-deck-2 {repeated or out-of-range codes and a missing netlist are refused} -body {
    list [catch {nantic::clock::sweep_deck [list $netlist] 1.8 {3 3} 200}] \
        [catch {nantic::clock::sweep_deck [list $netlist] 1.8 {32} 200}] \
        [catch {nantic::clock::sweep_deck [list $netlist] 1.8 {} 200}] \
        [catch {nantic::clock::sweep_deck [list /nonexistent/clkgen.spice] 1.8 {0} 200}]
} -result {1 1 1 1}

test clock-deck-3 {the phase run releases the reset and refuses a bad target} -body {
    set deck [nantic::clock::phase_deck [list $netlist] 1.8 200 5.12]
    list [regexp {vrst RST 0 pwl\(0 1.8 20n 1.8 21n 0\)} $deck] [regexp {if f <= 5.12} $deck] \
        [catch {nantic::clock::phase_deck [list $netlist] 1.8 200 -1}] \
        [catch {nantic::clock::phase_deck [list $netlist] 1.8 200 fast}]
} -result {1 1 1 1}

# The bits of a vector code in the control script, evaluated here as ngspice
# would: floor(code / w) - 2 floor(code / 2w) for every weight w
test clock-bits-1 {the control script's bit formula gives the bits of 0, 13 and 31} -body {
    set found {}
    foreach code {0 13 31} {
        set bits {}
        foreach line [nantic::clock::vector_bit_lines 1 code] {
            if {[regexp {^let level = 1 \* \(floor\(code / (\d+)\) - 2 \* floor\(code / (\d+)\)\)$} $line -> w w2]} {
                lappend bits [expr {int(floor($code / double($w)) - 2 * floor($code / double($w2)))}]
            }
        }
        lappend found [join $bits ""]
    }
    set found
} -result {00000 10110 11111}

cleanupTests
