# Prediction check of the sizer: tclsh tools/prediction.tcl KIT ?FOLDER?
#
# At every corner, the code the sizer picked is simulated at its trip point on
# the netlist emitted into FOLDER (build/KIT by default), and the predicted gm of
# the input devices, supply current and device capacitance on the node must lie
# within 25 % of the operating point.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic

if {[llength $argv] ni {1 2}} {
    puts stderr "usage: tclsh tools/prediction.tcl KIT ?FOLDER?"
    exit 2
}
lassign $argv kit folder

if {[catch {
    set build [dict get [nantic::kit::get $kit] build]
    if {$folder eq ""} {
        set folder [file join $root build $build]
    }
    set table [nantic::prediction::read [file join $folder invamp_pred.tsv]]
    set netlist [file join $folder invamp.spice]
    set misses 0
    puts [format "%-7s %4s  %24s  %24s  %24s" corner code "gm_input_us pred/sim" "idd_ua pred/sim" "c_device_pf pred/sim"]
    foreach corner [nantic::char::corners] {
        set code [nantic::prediction::picked $table $corner]
        set predicted [dict get $table $corner $code]
        set simulated [nantic::prediction::simulate $kit $corner $netlist $code \
            [file join $folder prediction]]
        set line [format "%-7s %4d" $corner $code]
        foreach quantity $::nantic::prediction::quantities {
            set p [dict get $predicted $quantity]
            set s [dict get $simulated $quantity]
            append line [format "  %9.4g %9.4g %+5.1f %%" $p $s [expr {100.0 * ($p / $s - 1)}]]
        }
        set missed [nantic::prediction::compare $predicted $simulated]
        if {[llength $missed] > 0} {
            incr misses [llength $missed]
            append line "  outside 25 %: [join [lmap miss $missed {lindex $miss 0}] {, }]"
        }
        puts $line
    }
} message]} {
    puts stderr "prediction check failed: $message"
    exit 1
}
if {$misses > 0} {
    puts "$misses predictions outside 25 % of the operating point"
    exit 1
}
puts "every prediction within 25 % of the operating point"
