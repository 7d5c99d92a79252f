# tclsh tools/emit.tcl KIT FOLDER

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nantic

lassign $argv kit folder
if {$kit eq "" || $folder eq ""} {
    puts stderr "usage: tclsh tools/emit.tcl KIT FOLDER"
    exit 2
}
puts [nantic::emit::write $kit $folder]
