# tclsh tools/emit_clkgen.tcl KIT FOLDER

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nantic

lassign $argv kit folder
if {$kit eq "" || $folder eq ""} {
    puts stderr "usage: tclsh tools/emit_clkgen.tcl KIT FOLDER"
    exit 2
}
if {[catch {nantic::clkgen::write $kit $folder} path]} {
    puts stderr "emit failed: $path"
    exit 1
}
puts $path
