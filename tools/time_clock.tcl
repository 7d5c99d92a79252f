# CPU time of one calibration-length transient of the clock generator:
# tclsh tools/time_clock.tcl KIT CORNER MICROSECONDS ?FOLDER?
#
# The ring runs at code 16 with the divider and phases working, as under the
# calibration FSM, for the given time with the sweep's time step. Prints the
# CPU seconds of ngspice and the cycles of CLK it counted.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic
source [file join $root designs clkgen.tcl]

if {[llength $argv] ni {3 4}} {
    puts stderr "usage: tclsh tools/time_clock.tcl KIT CORNER MICROSECONDS ?FOLDER?"
    exit 2
}
lassign $argv kit corner microseconds folder
if {[catch {
    if {$folder eq ""} {
        set folder [file join $root build [dict get [nantic::kit::get $kit] build]]
    }
    lassign [nantic::char::parse_corner $corner] process temperature
    set work [file normalize [file join $folder timing $corner]]
    file mkdir $work
    set vdd [dict get [nantic::kit::get $kit] vdd]
    set lines [list [nantic::kit::lib_line $kit $process] ".temp $temperature" \
        {*}[nantic::clock::circuit [list [file join $folder clkgen.spice]] $vdd 16 \
            [dict get [::design::clkgen::choices $kit] phase_load_ff]]]
    set control [list "tran ${::nantic::clock::sweep_step_ns}n ${microseconds}u" \
        "set wr_vecnames" "set wr_singlescale" "wrdata clk.data v(CLK)"]
    file delete [file join $work clk.data]
    set deck [file join $work timing.sp]
    set handle [open $deck w]
    puts -nonewline $handle [nantic::bench::deck "clkgen timing at $corner" $lines $control]
    close $handle

    # user time of ngspice alone, from the shell's time
    set here [pwd]
    cd $work
    set failed [catch {exec bash -c {TIMEFORMAT=%U; time ngspice -b timing.sp > timing.log 2>&1} 2>@1} seconds]
    cd $here
    if {$failed || ![string is double -strict [string trim $seconds]]} {
        error "ngspice failed on $deck: $seconds"
    }
    set seconds [string trim $seconds]
    lassign [nantic::clock::read_clk [file join $work clk.data]] times values
    set f [nantic::clock::frequency $times $values $vdd]
    puts [format "%s, %s us at code 16: %.1f s of CPU, CLK at %.4g MHz, %d cycles" $corner $microseconds \
        $seconds $f [expr {int($f * $microseconds)}]]
} message]} {
    puts stderr "timing failed: $message"
    exit 1
}
