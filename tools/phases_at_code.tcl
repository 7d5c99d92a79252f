# Phases of the clock generator at one code:
# tclsh tools/phases_at_code.tcl KIT HEADER NETLIST CODE FOLDER
#
# Runs the phases bench's phase run at CODE with the trim set directly, for
# comparing the phase lengths that the phases bench computes for the code
# above its own with a simulation of that code. HEADER is the models and
# temperature of a corner, such as the header.spice that a sign-off run
# leaves in spec/phases/CORNER.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic
source [file join $root designs clkgen.tcl]

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh tools/phases_at_code.tcl KIT HEADER NETLIST CODE FOLDER"
    exit 2
}
lassign $argv kit header netlist code folder
if {[catch {
    set choices [::design::clkgen::choices $kit]
    set work [file normalize $folder]
    file mkdir $work
    set data [file join $work $::nantic::clock::phase_data]
    file delete $data
    set vdd [dict get [nantic::kit::get $kit] vdd]
    set lines [nantic::clock::circuit [list $header $netlist] $vdd $code [dict get $choices phase_load_ff]]
    set control [list "set wr_vecnames" "set wr_singlescale" {*}[nantic::clock::phase_run_lines]]
    nantic::bench::run $work phases [nantic::bench::deck "clkgen phases at code $code" $lines $control]
    set figures [nantic::clock::phase_figures $data $vdd $::nantic::settle::nominal_ns]
    foreach name {phi1_ns phi2_ns phi3_ns phi4_ns duty_pct period_ns gap_min_ns} {
        puts "$name = [format %.6g [dict get $figures $name]]"
    }
} message]} {
    puts stderr "phases at code failed: $message"
    exit 1
}
