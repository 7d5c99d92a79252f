# tclsh tools/decoder_check.tcl KIT FOLDER
#
# Evaluates the trim decoder of FOLDER/invamp.spice at codes 0 to 7 and fails
# unless every finger's enables follow the thermometer code.

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nantic

lassign $argv kit folder
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/decoder_check.tcl KIT FOLDER"
    exit 2
}
::nantic::emit::design
set order [dict get [::design::invamp::sizes $kit $folder] order]
set handle [open [file join $folder invamp.spice]]
set text [read $handle]
close $handle

set faults [::nantic::decoder::faults $text $order]
if {[llength $faults]} {
    puts "decoder of $kit in $folder: [llength $faults] faults"
    foreach fault [lrange $faults 0 19] {
        puts "  $fault"
    }
    exit 1
}
puts "decoder of $kit in $folder: the enables of [llength $order] fingers follow the thermometer code at codes 0 to 7"
