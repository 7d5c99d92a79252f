# Clock benches: frequency of CLK, decks of the sweep and of the phase run

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require nantic
source [file join $root designs clkgen.tcl]

set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary clock-[pid]]
file delete -force $work
file mkdir $work

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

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

# A walk over the four codes of two trim bits, sampled every 0.5 ns. The
# ring's phase runs at each code's period, three nodes a third of a period
# apart, and CLK rises at every whole phase. The counter holds code 0 up to
# the third rise and each later code for two periods. SETTLE stretches the
# period over the first 40 % of each settling period and TAIL over the later
# half of each measured period.
proc walk_wave {periods {settle 1} {tail 1} {bits 2}} {
    set times {}
    set clk {}
    set trims [lrepeat $bits {}]
    set rings {{} {} {}}
    set phase 0.25
    set time 0.0
    set last [expr {2 * [llength $periods] + 1.2}]
    while {$phase < $last} {
        set code [expr {$phase < 3 ? 0 : int(floor(($phase - 1) / 2.0))}]
        set code [expr {min($code, [llength $periods] - 1)}]
        lappend times [expr {$time * 1e-9}]
        lappend clk [expr {sin(2 * acos(-1) * $phase) >= 0 ? 1.8 : 0.0}]
        for {set bit 0} {$bit < $bits} {incr bit} {
            lset trims $bit [list {*}[lindex $trims $bit] [expr {(($code >> $bit) & 1) ? 1.8 : 0.0}]]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset rings $k [list {*}[lindex $rings $k] [expr {0.9 * (1 + sin(2 * acos(-1) * ($phase - $k / 3.0)))}]]
        }
        set period [lindex $periods $code]
        set within [expr {$phase - (2 * $code + 1)}]
        if {$within >= 0 && $within < 0.4} {
            set period [expr {$period * $settle}]
        } elseif {$within >= 1.5 && $within < 2} {
            set period [expr {$period * $tail}]
        }
        set phase [expr {$phase + 0.5 / $period}]
        set time [expr {$time + 0.5}]
    }
    return [list $times $clk $trims $rings]
}

proc walked {wave} {
    lassign $wave times clk trims rings
    nantic::clock::walk_figures $times $clk $trims $rings 1.8
}

proc rounded_walk {figures} {
    list [lmap f [dict get $figures frequencies] {format %.5f $f}] \
        [lmap s [dict get $figures scatters] {format %.3f $s}]
}

test clock-walk-1 {each code's frequency from its measured period, with no scatter} -body {
    rounded_walk [walked [walk_wave {200 190 180 170}]]
} -result {{5.00000 5.26316 5.55556 5.88235} {0.000 0.000 0.000 0.000}}

test clock-walk-2 {a slow start of each settling period is left out} -body {
    rounded_walk [walked [walk_wave {200 190 180 170} 1.01]]
} -result {{5.00000 5.26316 5.55556 5.88235} {0.000 0.000 0.000 0.000}}

# A lap that ends in the tail runs slow by 0.2 % of its share in it, and the
# six crossings of a period end laps a sixth apart, so three laps in the
# later half give 0.067 % and two give 0.033 %
test clock-walk-3 {a slow tail of the measured period shows as scatter} -body {
    lindex [rounded_walk [walked [walk_wave {200 190 180 170} 1 1.002]]] 1
} -result {0.067 0.033 0.067 0.033}

test clock-walk-4 {a walk cut short is a stopped or slow ring} -body {
    lassign [walk_wave {200 190 180 170}] times clk trims rings
    set cut [expr {[llength $times] - 300}]
    nantic::clock::walk_figures [lrange $times 0 $cut] [lrange $clk 0 $cut] \
        [lmap t $trims {lrange $t 0 $cut}] [lmap r $rings {lrange $r 0 $cut}] 1.8
} -returnCodes error -match glob -result {clock: CLK rises 8 times in the walk, 9 are needed for 4 codes*}

test clock-walk-5 {a counter that does not step fails} -body {
    lassign [walk_wave {200 190 180 170}] times clk trims rings
    set stuck [lmap t $trims {lmap value $t {expr 0.0}}]
    nantic::clock::walk_figures $times $clk $stuck $rings 1.8
} -returnCodes error -result {clock: the trim levels give code 0, not 1, in the measured period of code 1}

test clock-walk-6 {flat ring nodes give no laps} -body {
    lassign [walk_wave {200 190 180 170}] times clk trims rings
    set flat [lmap r $rings {lmap value $r {expr 0.0}}]
    nantic::clock::walk_figures $times $clk $trims $flat 1.8
} -returnCodes error -result {clock: code 0 has 0 ring laps in its measured period, at least 2 are needed}

test clock-walk-7 {unequal lists and too few signals are refused} -body {
    lassign [walk_wave {200 190 180 170}] times clk trims rings
    list [catch {nantic::clock::walk_figures $times [lrange $clk 1 end] $trims $rings 1.8} message] \
        [string match {*a signal of * values} $message] \
        [catch {nantic::clock::walk_figures $times $clk $trims [lrange $rings 0 1] 1.8} message] \
        [string match {*at least three ring nodes*} $message] \
        [catch {nantic::clock::walk_figures $times $clk {} $rings 1.8}]
} -result {1 1 1 1 1}

test clock-read-1 {a CLK file with other columns is refused} -body {
    set path [file join $work clk.data]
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

test clock-walk-deck-1 {the walk counts CLK into the trim bits with RST held and no trim sources} -body {
    set deck [nantic::clock::walk_deck [list $netlist] 1.8 9 200 5.12]
    list [regexp -all -line {^acount\d+ d_high } $deck] [regexp {acount0 d_high d_count } $deck] \
        [regexp {aanalog \[d_q1 d_q2 d_q3 d_q4 d_q5 d_q6\] \[TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 WALKED\] to_analog} $deck] \
        [regexp {agate \[d_clk d_armed\] d_count gate} $deck] [regexp -line {^vtrim} $deck] \
        [regexp {vrst RST 0 dc 1.8} $deck] [regexp {\nsave v\(CLK\) v\(TRIM0\) .* v\(xdut.r8\) v\(WALKED\)\nstop when v\(WALKED\) > 0.9\ntran 1n 25.7812u\n} $deck] \
        [regexp {wrdata walk.data v\(CLK\) v\(TRIM0\) v\(TRIM1\) v\(TRIM2\) v\(TRIM3\) v\(TRIM4\) v\(xdut.r0\) .* v\(xdut.r8\)\n} $deck] \
        [regexp {xtrtol=7} $deck]
} -result {7 1 1 1 0 1 1 1 1}

test clock-walk-deck-2 {a bad stage count or frequency and a missing netlist are refused} -body {
    list [catch {nantic::clock::walk_deck [list $netlist] 1.8 8 200 5.12} message] [string match {*odd stage count*} $message] \
        [catch {nantic::clock::walk_deck [list $netlist] 1.8 nine 200 5.12}] \
        [catch {nantic::clock::walk_deck [list $netlist] 1.8 9 200 0}] \
        [catch {nantic::clock::walk_deck [list $netlist] 1.8 9 200 fast}] \
        [catch {nantic::clock::walk_deck [list /nonexistent/clkgen.spice] 1.8 9 200 5.12}]
} -result {1 1 1 1 1 1}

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
        foreach line [nantic::clock::vector_bit_lines 5 1 code] {
            if {[regexp {^let level = 1 \* \(floor\(code / (\d+)\) - 2 \* floor\(code / (\d+)\)\)$} $line -> w w2]} {
                lappend bits [expr {int(floor($code / double($w)) - 2 * floor($code / double($w2)))}]
            }
        }
        lappend found [join $bits ""]
    }
    set found
} -result {00000 10110 11111}

# Trim width: the sizes of build/sky130 with the design's bits, or six
set sizes [dict merge [::design::clkgen::choices sky130] {kit sky130 base_units 58 reference_units 193 load_w 7.86}]
set wide $sizes
dict set wide bits 6
set wide_netlist [write_file [file join $work clkgen_6.spice] [nantic::clkgen::netlist sky130 $wide]]

proc subckt_line {text} {
    regexp -line {^\.subckt clkgen .*$} $text line
    return $line
}

# trim gate of every switch, in bit order
proc switch_gates {text} {
    lmap {- bit gate} [regexp -all -inline -line {^xsw(\d+) leg\d+ (\S+) } $text] {list $bit $gate}
}

test clock-trim-1 {six bits give six TRIM ports and a switch on each} -body {
    set text [nantic::clkgen::netlist sky130 $wide]
    list [subckt_line $text] [switch_gates $text]
} -result {{.subckt clkgen TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RST CLK PHI12 PHI34 PHI1 PHI2 PHI3 PHI4 VDD VSS} {{0 TRIM0} {1 TRIM1} {2 TRIM2} {3 TRIM3} {4 TRIM4} {5 TRIM5}}}

test clock-trim-2 {the design's bits give five TRIM ports and a switch on each} -body {
    set text [nantic::clkgen::netlist sky130 $sizes]
    list [subckt_line $text] [switch_gates $text]
} -result {{.subckt clkgen TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RST CLK PHI12 PHI34 PHI1 PHI2 PHI3 PHI4 VDD VSS} {{0 TRIM0} {1 TRIM1} {2 TRIM2} {3 TRIM3} {4 TRIM4}}}

test clock-trim-3 {1 and 8 bits are taken, 0, 9 and garbled counts are refused} -body {
    list [llength [nantic::clkgen::ports 1]] [llength [nantic::clkgen::ports 8]] \
        [catch {nantic::clkgen::ports 0}] [catch {nantic::clkgen::ports 9} message] [string match {*1 to 8 bits*} $message] \
        [catch {nantic::clkgen::ports five}] [catch {nantic::clkgen::ports 5.0}] [catch {nantic::clkgen::ports ""}]
} -result {11 18 1 1 1 1 1 1}

test clock-trim-4 {a design without bits is refused} -body {
    nantic::clkgen::netlist sky130 [dict remove $sizes bits]
} -returnCodes error -match glob -result {*has no bits*}

test clock-trim-5 {the bench drives a source on every trim port of the netlist} -body {
    set lines [nantic::clock::circuit [list $wide_netlist] 1.8 37 200]
    list [lsearch -all -inline -regexp $lines {^vtrim}] [lsearch -inline -regexp $lines {^xdut }]
} -result {{{vtrim0 TRIM0 0 dc 1.8} {vtrim1 TRIM1 0 dc 0} {vtrim2 TRIM2 0 dc 1.8} {vtrim3 TRIM3 0 dc 0} {vtrim4 TRIM4 0 dc 0} {vtrim5 TRIM5 0 dc 1.8}} {xdut TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RST CLK PHI12 PHI34 PHI1 PHI2 PHI3 PHI4 VDD VSS clkgen}}

test clock-trim-6 {six bits sweep codes up to 63 and search from bit 32} -body {
    set deck [nantic::clock::phase_deck [list $wide_netlist] 1.8 200 5.12]
    list [regexp -all {alter vtrim\d dc = } [nantic::clock::sweep_deck [list $wide_netlist] 1.8 {0 63} 200]] \
        [catch {nantic::clock::sweep_deck [list $wide_netlist] 1.8 {64} 200}] \
        [regexp {let bit = 32\n} $deck] [regexp {min\(code \+ 1, 63\)} $deck] [regexp -all {alter vtrim5 } $deck]
} -result {12 1 1 1 5}

test clock-trim-9 {six bits walk 64 codes with a seventh counter bit that ends the walk} -body {
    set deck [nantic::clock::walk_deck [list $wide_netlist] 1.8 7 200 5.12]
    list [regexp -all -line {^acount\d+ d_high } $deck] \
        [regexp {\[d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7\] \[TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 WALKED\]} $deck] \
        [regexp {v\(TRIM5\) v\(xdut.r0\)} $deck] [regexp {v\(xdut.r6\)\n} $deck] [regexp {xdut.r7} $deck]
} -result {8 1 1 1 0}

test clock-trim-7 {a netlist with no clkgen, two of them or other ports is refused} -body {
    set header [write_file [file join $work header.spice] "* corner\n.temp 27\n"]
    set gap [write_file [file join $work gap.spice] \
        ".subckt clkgen TRIM0 TRIM1 TRIM3 RST CLK PHI12 PHI34 PHI1 PHI2 PHI3 PHI4 VDD VSS\n.ends clkgen\n"]
    set bare [write_file [file join $work bare.spice] ".subckt clkgen\n.ends clkgen\n"]
    list [catch {nantic::clock::trim_bits [list $header]} message] [string match {*0 clkgen subcircuits*} $message] \
        [catch {nantic::clock::trim_bits [list $netlist $wide_netlist]} message] [string match {*2 clkgen subcircuits*} $message] \
        [catch {nantic::clock::trim_bits [list $gap]} message] [string match {*not those*} $message] \
        [catch {nantic::clock::trim_bits [list $bare]}] \
        [catch {nantic::clock::trim_bits [list $header [file join $work none.spice]]}]
} -result {1 1 1 1 1 1 1 1}

test clock-trim-8 {the ports may run over continuation lines and beside a header} -body {
    set split [write_file [file join $work split.spice] \
        "* split\n.SUBCKT clkgen TRIM0 TRIM1\n+ TRIM2 RST CLK PHI12\n  + PHI34 PHI1 PHI2 PHI3 PHI4 VDD VSS\n.ends clkgen\n"]
    set header [write_file [file join $work header.spice] "* corner\n.temp 27\n"]
    list [nantic::clock::trim_bits [list $split]] [nantic::clock::trim_bits [list $header $netlist]]
} -result {3 5}

# Stale results: a stub of the ngspice run writes the deck and, when asked,
# fresh data, and prints the given output
proc stub_run {output data} {
    rename ::nantic::bench::run ::real_run
    set write {{output data folder name text} {
        file mkdir $folder
        write_file [file join $folder $name.sp] $text
        dict for {file content} $data {
            write_file [file join $folder $file] $content
        }
        return $output
    }}
    proc ::nantic::bench::run {folder name text {environment {}}} \
        "[list apply $write $output $data] \$folder \$name \$text"
}

proc restore_run {} {
    rename ::nantic::bench::run ""
    rename ::real_run ::nantic::bench::run
}

proc clk_data {period_ns} {
    lassign [square $period_ns [expr {$period_ns / 2}] 700] times values
    set text "time v(clk)\n"
    foreach t $times v $values {
        append text "$t $v\n"
    }
    return $text
}

test clock-stale-1 {a sweep in which ngspice writes nothing fails, with an earlier code_0.data left} -setup {
    set folder [file join $work stale_sweep]
    file mkdir $folder
    write_file [file join $folder code_0.data] [clk_data 250]
    stub_run "" {}
} -body {
    nantic::clock::sweep $folder sweep [list $netlist] 1.8 {0} 200
} -cleanup {
    restore_run
} -returnCodes error -match glob -result {*ngspice wrote no *code_0.data (code 0)}

test clock-stale-2 {a sweep reads the data of its own run over an earlier one} -setup {
    set folder [file join $work fresh_sweep]
    file mkdir $folder
    write_file [file join $folder code_0.data] [clk_data 250]
    stub_run "" [dict create code_0.data [clk_data 200]]
} -body {
    format %.5f [lindex [nantic::clock::sweep $folder sweep [list $netlist] 1.8 {0} 200] 0]
} -cleanup {
    restore_run
} -result 5.00000

# A walk's data file from a synthetic walk of two trim bits
proc walk_data {periods} {
    lassign [walk_wave $periods] times clk trims rings
    set text "time v(clk) v(trim0) v(trim1) v(xdut.r0) v(xdut.r1) v(xdut.r2)\n"
    foreach t $times c $clk a [lindex $trims 0] b [lindex $trims 1] r0 [lindex $rings 0] r1 [lindex $rings 1] r2 [lindex $rings 2] {
        append text "$t $c $a $b $r0 $r1 $r2\n"
    }
    return $text
}
set narrow_netlist [write_file [file join $work clkgen_2.spice] \
    ".subckt clkgen TRIM0 TRIM1 RST CLK PHI12 PHI34 PHI1 PHI2 PHI3 PHI4 VDD VSS\n.ends clkgen\n"]

test clock-stale-4 {a walk in which ngspice writes nothing fails, with an earlier walk.data left} -setup {
    set folder [file join $work stale_walk]
    file mkdir $folder
    write_file [file join $folder walk.data] [walk_data {200 190 180 170}]
    stub_run "" {}
} -body {
    nantic::clock::walk $folder walk [list $narrow_netlist] 1.8 3 200 5.12
} -cleanup {
    restore_run
} -returnCodes error -match glob -result {*ngspice wrote no *walk.data}

test clock-stale-5 {a walk reads the data of its own run over an earlier one} -setup {
    set folder [file join $work fresh_walk]
    file mkdir $folder
    write_file [file join $folder walk.data] [walk_data {250 240 230 220}]
    stub_run "" [dict create walk.data [walk_data {200 190 180 170}]]
} -body {
    lmap f [dict get [nantic::clock::walk $folder walk [list $narrow_netlist] 1.8 3 200 5.12] frequencies] {format %.5f $f}
} -cleanup {
    restore_run
} -result {5.00000 5.26316 5.55556 5.88235}

test clock-stale-6 {a walk whose file lacks a ring node fails} -setup {
    set folder [file join $work short_walk]
    file mkdir $folder
    stub_run "" [dict create walk.data [walk_data {200 190 180 170}]]
} -body {
    nantic::clock::walk $folder walk [list $narrow_netlist] 1.8 5 200 5.12
} -cleanup {
    restore_run
} -returnCodes error -match glob -result {*has the columns*}

test clock-stale-7 {a walk whose file holds a garbled line fails} -setup {
    set folder [file join $work garbled_walk]
    file mkdir $folder
    set lines [split [walk_data {200 190 180 170}] \n]
    lset lines 500 "1.2e-07 0.0 0.0 0.0 abc 0.9 0.9"
    stub_run "" [dict create walk.data [join $lines \n]]
} -body {
    nantic::clock::walk $folder walk [list $narrow_netlist] 1.8 3 200 5.12
} -cleanup {
    restore_run
} -returnCodes error -match glob -result {*line 501 * holds 'abc', not a finite number}

test clock-stale-3 {a phase run in which ngspice writes nothing fails, with an earlier phases.data left} -setup {
    set folder [file join $work stale_phases]
    file mkdir $folder
    set handle [open [file join $here cases phases few_pulses.data]]
    set rows [lrange [split [read $handle] \n] 1 end]
    close $handle
    write_file [file join $folder phases.data] \
        [join [list "time v(clk) v(phi12) v(phi34) v(phi1) v(phi2) v(phi3) v(phi4)" {*}$rows] \n]
    stub_run "trial = 16 f = 5.1\nchosen = 16\nchosen_mhz = 5.1\n" {}
} -body {
    nantic::clock::phases $folder phases [list $netlist] 1.8 200 5.12 88
} -cleanup {
    restore_run
} -returnCodes error -match glob -result {*ngspice wrote no *phases.data}

file delete -force $work
# The sign-off configuration names the ports by hand
test clock-config-ports-1 {the configuration's clkgen ports are those of the design's trim width} -body {
    source [file join $root designs clkgen.tcl]
    set handle [open [file join $root signoff clkgen_sky130.toml]]
    set text [read $handle]
    close $handle
    regexp {\[\[cell\]\]\s*name = "clkgen"\s*ports = "([^"]*)"} $text -> ports
    expr {$ports eq [join [nantic::clkgen::ports [dict get [::design::clkgen::choices sky130] bits]]]}
} -result 1

# Phases at the code above, by hand: a 2 % step at 5.12 MHz shortens the
# 195.3125 ns period by 195.3125 x (1 - 5.12 / 5.2224) = 3.8297 ns, each half
# by its share of the duty cycle (1.9148 ns each at 50 %)
proc phase_figures {phi1 phi2 phi3 phi4 duty} {
    return [dict create period_ns 195.3125 duty_pct $duty phi1_ns $phi1 phi2_ns $phi2 \
        phi3_ns $phi3 phi4_ns $phi4 gap_min_ns 2.5]
}

test clock-above-1 {each phase shortens by half the period's change at a 50 % duty cycle} -body {
    set figures [nantic::clock::above_code [phase_figures 92 93 94 95 50] 5.12 5.2224 88]
    list [format %.4f [dict get $figures phi1_above_ns]] [format %.4f [dict get $figures phi4_above_ns]] \
        [dict get $figures phase_short_above_ns] [dict get $figures gap_min_ns]
} -result {90.0852 93.0852 0 2.5}

test clock-above-2 {the high half takes the duty cycle's share} -body {
    set figures [nantic::clock::above_code [phase_figures 92 92 92 92 60] 5.12 5.2224 88]
    list [format %.4f [dict get $figures phi1_above_ns]] [format %.4f [dict get $figures phi2_above_ns]]
} -result {89.7022 90.4681}

test clock-above-3 {a phase just under 88 ns at the code above fails, in either position} -body {
    set found {}
    foreach lengths {{89.91 95 95 95} {95 95 95 89.91}} {
        set figures [nantic::clock::above_code [phase_figures {*}$lengths 50] 5.12 5.2224 88]
        lappend found [format %.4f [dict get $figures gap_min_ns]]
    }
    set figures [nantic::clock::above_code [phase_figures 89.92 95 95 95 50] 5.12 5.2224 88]
    lappend found [dict get $figures gap_min_ns]
} -result {-0.0048 -0.0048 2.5}

test clock-above-4 {the top code has no code above and keeps its phases} -body {
    set figures [nantic::clock::above_code [phase_figures 90 91 92 93 50] 5.12 5.12 88]
    list [dict get $figures phi1_above_ns] [dict get $figures phase_short_above_ns]
} -result {90.0 0}

test clock-above-5 {missing figures and garbled frequencies are refused} -body {
    set partial [phase_figures 90 91 92 93 50]
    dict unset partial duty_pct
    list [catch {nantic::clock::above_code $partial 5.12 5.2224 88}] \
        [catch {nantic::clock::above_code [phase_figures 90 91 92 93 50] 5.12 fast 88}] \
        [catch {nantic::clock::above_code [phase_figures 90 91 92 93 50] 0 5.2224 88}]
} -result {1 1 1}

# Supply current: a flow of -10 uA for the first half of each 400 ns frame
# and -30 uA for the second averages 20 uA over whole frames
proc frames {stop_ns} {
    set times {}
    set currents {}
    set phi12 {}
    for {set step 0} {$step * 0.5 <= $stop_ns} {incr step} {
        set t [expr {$step * 0.5}]
        set phase [expr {fmod($t, 400)}]
        lappend times [expr {$t * 1e-9}]
        lappend currents [expr {$phase < 200 ? -10e-6 : -30e-6}]
        lappend phi12 [expr {$phase >= 10 && $phase < 190 ? 1.8 : 0.0}]
    }
    return [list $times $currents $phi12]
}

test clock-current-1 {the mean over whole frames is 20 uA} -body {
    lassign [frames 1150] times currents phi12
    format %.3f [nantic::clock::supply_current $times $currents $phi12 1.8 300]
} -result 20.000

test clock-current-2 {a part frame before the first rise or after the last is left out} -body {
    lassign [frames 1250] times currents phi12
    set early [nantic::clock::supply_current $times $currents $phi12 1.8 300]
    set late [nantic::clock::supply_current $times $currents $phi12 1.8 0]
    list [format %.3f $early] [format %.3f $late]
} -result {20.000 20.000}

test clock-current-3 {less than a whole frame and unequal lists are refused} -body {
    lassign [frames 700] times currents phi12
    list [catch {nantic::clock::supply_current $times $currents $phi12 1.8 300} message] \
        [string match {*no whole frame*} $message] \
        [catch {nantic::clock::supply_current $times [lrange $currents 1 end] $phi12 1.8 300}]
} -result {1 1 1}

cleanupTests
