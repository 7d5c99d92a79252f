# Bias chain of the ring model against the ngspice operating point:
# tclsh tools/bias_check.tcl KIT CORNER CODE ?FOLDER?
#
# Prints the diode voltages and the reference and trimmed currents that the
# ring model solves from the gm/ID tables beside those of an operating point
# of the emitted netlist in FOLDER (build/KIT by default), with RST held, and
# exits 1 when a current is more than 25 % off. The reference current is that
# of the top device of the stack, and the trimmed current is the pull-up
# diode's times diode_ratio.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic
source [file join $root designs clkgen.tcl]

if {[llength $argv] ni {3 4}} {
    puts stderr "usage: tclsh tools/bias_check.tcl KIT CORNER CODE ?FOLDER?"
    exit 2
}
lassign $argv kit corner code folder
set tolerance 0.25
if {[catch {
    if {$kit ne "sky130"} {
        error "the operating-point names of the clock's devices are known for sky130 only"
    }
    if {$folder eq ""} {
        set folder [file join $root build [dict get [nantic::kit::get $kit] build]]
    }
    set design [::design::clkgen::sizes $kit $folder]
    set model [nantic::ring::bias $kit $corner $design $code]
    lassign [nantic::char::parse_corner $corner] process temperature
    set record [nantic::kit::get $kit]
    set vdd [dict get $record vdd]
    set pmos [dict get $record pmos]
    set nmos [dict get $record nmos]
    set includes [list [file join $folder clkgen.spice]]
    set lines [list [nantic::kit::lib_line $kit $process] ".temp $temperature" \
        {*}[nantic::clock::circuit $includes $vdd $code [dict get $design phase_load_ff] 1]]
    set control [list "op" \
        "print v(xdut.nref) v(xdut.pbias) v(xdut.nbias)" \
        "print @m.xdut.xref0.m$pmos\[id\] @m.xdut.xpd.m$pmos\[id\]"]
    set work [file join $folder bias_check $corner-$code]
    set output [nantic::bench::run $work bias [nantic::bench::deck "clkgen bias at code $code" $lines $control]]
    set simulated [dict create]
    foreach {key pattern} [list vref {v\(xdut\.nref\)} pbias {v\(xdut\.pbias\)} vn {v\(xdut\.nbias\)} \
            i_ref "@m\\.xdut\\.xref0\\.m$pmos\\\[id\\\]" i_trim "@m\\.xdut\\.xpd\\.m$pmos\\\[id\\\]"] {
        if {![regexp -line "^$pattern = (\\S+)\\s*$" $output -> value] || ![nantic::bench::number $value]} {
            error "no value of $key in the operating point: see $work"
        }
        dict set simulated $key [expr {abs($value)}]
    }
    dict set simulated vp [expr {$vdd - [dict get $simulated pbias]}]

    # the pull-up diode is diode_ratio times narrower than a starver
    dict set simulated i_trim [expr {[dict get $simulated i_trim] * [dict get $design starve diode_ratio]}]

    set failed 0
    puts [format "%-8s %12s %12s %8s" quantity model ngspice error]
    foreach {key unit scale} {vref V 1 vp V 1 vn V 1 i_ref uA 1e6 i_trim uA 1e6} {
        lassign [nantic::ring::compare [dict get $model $key] [dict get $simulated $key] $tolerance] error ok
        if {!$ok && [string match i_* $key]} {
            set failed 1
        }
        puts [format "%-8s %10.4g %s %10.4g %s %+7.1f %%" $key [expr {[dict get $model $key] * $scale}] $unit \
            [expr {[dict get $simulated $key] * $scale}] $unit [expr {100 * $error}]]
    }
    if {$failed} {
        error "a current is more than [expr {int(100 * $tolerance)}] % off"
    }
} message]} {
    puts stderr "bias check failed: $message"
    exit 1
}
