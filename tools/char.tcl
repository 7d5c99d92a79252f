# One gm/ID table: tclsh tools/char.tcl KIT DEVICE CORNER OUTPUT_TSV ?RUN_FOLDER? ?WIDTH_UM?

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nantic

proc usage {message} {
    puts stderr $message
    puts stderr "usage: tclsh tools/char.tcl KIT DEVICE CORNER OUTPUT_TSV ?RUN_FOLDER? ?WIDTH_UM?"
    puts stderr "kits: [join [nantic::kit::names] {, }]"
    puts stderr "corners: [join [nantic::char::corners] {, }]"
    exit 2
}

# Arguments
if {[llength $argv] ni {4 5 6}} {
    usage "expected 4 to 6 arguments, got [llength $argv]"
}
lassign $argv kit device corner output folder width
if {[catch {nantic::char::devices $kit} devices]} {
    usage $devices
}
if {$device ni $devices} {
    usage "unknown device '$device' for kit $kit: known devices are [join $devices {, }]"
}
if {$corner ni [nantic::char::corners]} {
    usage "unknown corner '$corner'"
}
if {$output eq ""} {
    usage "the output path is empty"
}

# Table
if {$width ne "" && [catch {nantic::char::width $width} message]} {
    usage $message
}
if {[catch {nantic::char::table $kit $device $corner $output $folder $width} message]} {
    puts stderr $message
    exit 1
}
puts "wrote $output"
