# Calibration bench: FSM parameters, its deck and the error after the hold

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require nantic
source [file join $root designs clkgen.tcl]

set design [::design::clkgen::choices sky130]

proc changed {key value} {
    set choices $::design
    dict set choices calibration $key $value
    return $choices
}

# Parameters
test cal-parameters-1 {the design counts 400 reference cycles over the fine window} -body {
    nantic::cal::parameters $design
} -result {BITS 5 TARGET 400 COARSE_LOG2 1 FINE_LOG2 3 SETTLE 1}

test cal-parameters-2 {windows that are no power of two are refused} -body {
    list [catch {nantic::cal::parameters [changed fine_periods 6]} message] [string match *power* $message] \
        [catch {nantic::cal::parameters [changed coarse_periods 3]}] \
        [catch {nantic::cal::parameters [changed coarse_periods 0]}] \
        [catch {nantic::cal::parameters [changed coarse_periods 1.5]}]
} -result {1 1 1 1 1}

test cal-parameters-3 {windows that shrink or reach the fine window after the last bit are refused} -body {
    set late [changed coarse_periods 1]
    dict set late calibration fine_periods 32
    list [catch {nantic::cal::parameters [changed coarse_periods 16]}] \
        [catch {nantic::cal::parameters $late} message] [string match *last* $message] \
        [catch {nantic::cal::parameters [changed fine_periods 1]}]
} -result {1 1 1 1}

test cal-parameters-4 {a target that is no whole count is refused, one just whole reads} -body {
    set off $design
    dict set off ring_mhz 5.0
    set whole $design
    dict set whole ring_mhz 6.4
    list [catch {nantic::cal::parameters $off} message] [string match {*409.6*not a whole*} $message] \
        [dict get [nantic::cal::parameters $whole] TARGET]
} -result {1 1 320}

test cal-parameters-5 {a missing or garbled choice is refused} -body {
    set missing $design
    dict unset missing calibration settle_periods
    set nokey $design
    dict unset nokey calibration
    list [catch {nantic::cal::parameters $missing} message] [string match *settle_periods* $message] \
        [catch {nantic::cal::parameters $nokey}] \
        [catch {nantic::cal::parameters [changed ref_mhz fast]}] \
        [catch {nantic::cal::parameters [changed ref_mhz -256]}] \
        [catch {nantic::cal::parameters [changed tail_periods 1]}] \
        [catch {nantic::cal::parameters [changed tail_slack 0.9]}] \
        [catch {nantic::cal::parameters [changed settle_periods -1]}]
} -result {1 1 1 1 1 1 1 1}

# By hand: a reference of 2,048 MHz makes a target of 3,200 counts, and the
# 2-period window times out at 2 x 3,200 x (2 + 18) / 2 = 64,000 counts with
# 18 settling edges and at 67,200 with 19, over 16 bits
test cal-parameters-6 {a time-out just inside 16 bits reads, one past it is refused} -body {
    set inside [changed ref_mhz 2048]
    dict set inside calibration settle_periods 18
    set past [changed ref_mhz 2048]
    dict set past calibration settle_periods 19
    list [dict get [nantic::cal::parameters $inside] TARGET] \
        [catch {nantic::cal::parameters $past} message] [string match {*67200*16 bits*} $message] \
        [catch {nantic::cal::parameters [changed settle_periods 0]}] \
        [catch {nantic::cal::parameters [changed settle_periods 65]}]
} -result {3200 1 1 1 1}

# By hand: windows of 2, 4, 8, 8 and 8 periods for the bits and 8 for the
# rounding, each after one settling edge
test cal-periods-1 {a search takes 44 ring periods} -body {
    nantic::cal::search_periods $design
} -result 44

# Verilator headers
test cal-header-1 {ports come in the order of the header} -body {
    nantic::cal::header_ports "/* Generated code: do not edit. */\nVL_DATA(8,ref_clk,0,0)\nVL_DATA(8,ring,0,0)\nVL_DATA(8,rst,0,0)\n"
} -result {ref_clk ring rst}

test cal-header-2 {a garbled header line is refused} -body {
    nantic::cal::header_ports "VL_DATA(8,trim,4,0)\nVL_IN8(&done,0,0);\n"
} -returnCodes error -match glob -result {*unreadable line*VL_IN8*}

# Square wave of a period in ns from t = 0, 1 ns edges, every 0.25 ns, and a
# DONE that rises at held_ns
proc waveform {periods_ns stop_ns held_ns} {
    set times {}
    set clk {}
    set done {}
    set start 0.0
    set index 0
    for {set step 0} {$step * 0.25 <= $stop_ns} {incr step} {
        set t [expr {$step * 0.25}]
        while {$t >= $start + [lindex $periods_ns $index]} {
            set start [expr {$start + [lindex $periods_ns $index]}]
            set index [expr {min($index + 1, [llength $periods_ns] - 1)}]
        }
        set period [lindex $periods_ns $index]
        set phase [expr {$t - $start}]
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
        lappend times [expr {$t * 1e-9}]
        lappend clk $v
        lappend done [expr {$t >= $held_ns ? 1.8 : 0.0}]
    }
    return [list $times $clk $done]
}

test cal-figures-1 {a ring at 5.12 MHz after the hold is 0 % off} -body {
    lassign [waveform {195.3125} 3000 500] times clk done
    set figures [nantic::cal::figures $times $clk $done 1.8 $design 1]
    list [expr {abs([dict get $figures freq_err_pct]) < 1e-4}] [dict get $figures tail_periods] \
        [format %.3f [dict get $figures held_us]]
} -result {1 4 0.500}

test cal-figures-2 {rings 5 % fast and 5 % slow give +5 and -5} -body {
    set found {}
    foreach factor {1.05 0.95} {
        lassign [waveform [expr {195.3125 / $factor}] 3000 500] times clk done
        lappend found [format %.4f [dict get [nantic::cal::figures $times $clk $done 1.8 $design 1] freq_err_pct]]
    }
    set found
} -result {5.0000 -5.0000}

test cal-figures-3 {the period in which DONE rises and the next one are left out} -body {
    # DONE rises in a 300 ns period, then one of 250 ns, then 5.12 MHz
    lassign [waveform {300 300 250 195.3125} 3000 450] times clk done
    expr {abs([dict get [nantic::cal::figures $times $clk $done 1.8 $design 1] freq_err_pct]) < 1e-4}
} -result 1

test cal-figures-4 {no code held, or a ring that stops after the hold, gives -100} -body {
    lassign [waveform {195.3125} 3000 500] times clk done
    set flat [lrepeat [llength $times] 0.0]
    list [dict get [nantic::cal::figures $times $clk $done 1.8 $design 0] freq_err_pct] \
        [dict get [nantic::cal::figures $times $flat $done 1.8 $design 1] freq_err_pct]
} -result {-100 -100}

test cal-figures-5 {a tail shorter than tail_periods is measured over what it holds} -body {
    lassign [waveform {195.3125} 1300 500] times clk done
    set figures [nantic::cal::figures $times $clk $done 1.8 $design 1]
    list [expr {abs([dict get $figures freq_err_pct]) < 1e-4}] [dict get $figures tail_periods]
} -result {1 2}

test cal-figures-6 {unequal lists, a garbled held flag and a DONE that never rises are refused} -body {
    lassign [waveform {195.3125} 3000 5000] times clk done
    list [catch {nantic::cal::figures $times [lrange $clk 1 end] $done 1.8 $design 1}] \
        [catch {nantic::cal::figures $times $clk $done 1.8 $design yes}] \
        [catch {nantic::cal::figures $times $clk $done 1.8 $design 1} message] \
        [string match {*DONE never rises*} $message]
} -result {1 1 1 1}

# Deck
set netlist [file join $here cases phases clkgen_ports.spice]
set library [file join [tcltest::temporaryDirectory] cal_fsm-[pid].so]
close [open $library w]

test cal-deck-1 {the deck loads the FSM and drives every trim bit and RST from it} -body {
    set deck [nantic::cal::deck [list $netlist] 1.8 $design $library]
    list [regexp -all {\.model fsm d_cosim simulation="[^"]*cal_fsm-\d+\.so"} $deck] \
        [regexp {afsm \[d_ref d_ring d_rst\] \[d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done d_w3 d_w2 d_w1 d_w0\] fsm} $deck] \
        [regexp {\[TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RST DONE W0 W1 W2 W3\] to_analog} $deck] \
        [regexp {freq_array=\[256000000 256000000\]} $deck] \
        [regexp {\nxdut TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RST CLK } $deck] \
        [regexp {\n\.options xtrtol=7\n} $deck] \
        [regexp {stop when v\(DONE\) > 0.9} $deck]
} -result {1 1 1 1 1 1 1}

test cal-deck-2 {six trim bits give six TRIM ports} -body {
    set wide $design
    dict set wide bits 6
    set deck [nantic::cal::deck [list $netlist] 1.8 $wide $library]
    list [regexp {\nxdut TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RST CLK } $deck] \
        [regexp {\[d_trim5 d_trim4 } $deck]
} -result {1 1}

test cal-deck-3 {a missing library or netlist and a bad supply are refused} -body {
    list [catch {nantic::cal::deck [list $netlist] 1.8 $design /nonexistent/cal_fsm.so} message] \
        [string match {*make fsm*} $message] \
        [catch {nantic::cal::deck [list /nonexistent/clkgen.spice] 1.8 $design $library}] \
        [catch {nantic::cal::deck [list $netlist] 0 $design $library}]
} -result {1 1 1 1}

# By hand: the time-out is three searches of 44 periods at 5.12 MHz after
# the 20 ns reset, 25.80125 us, written with six digits
test cal-deck-4 {the transient ends at the time-out} -body {
    regexp {\ntran 1n (\S+)u\n} [nantic::cal::deck [list $netlist] 1.8 $design $library] -> stop
    set stop
} -result 25.8012

file delete $library
cleanupTests
