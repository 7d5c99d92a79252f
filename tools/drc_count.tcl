# DRC count of a layout log: tclsh tools/drc_count.tcl LOG
#
# The layout generator prints one line "DRC errors: N". Exits 0 only when that
# line is there once and N is 0.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/drc_count.tcl LOG"
    exit 2
}
set log [lindex $argv 0]
if {![file isfile $log]} {
    puts stderr "drc count: $log does not exist"
    exit 1
}
set handle [open $log]
set text [read $handle]
close $handle

set lines [regexp -all -inline -line {^DRC errors:.*$} $text]
if {[llength $lines] != 1} {
    puts stderr "drc count: $log has [llength $lines] lines 'DRC errors: N', not 1"
    exit 1
}
if {![regexp {^DRC errors: (\d+)$} [lindex $lines 0] -> count]} {
    puts stderr "drc count: garbled line in $log: '[lindex $lines 0]'"
    exit 1
}
puts "DRC errors: $count"
if {$count != 0} {
    puts stderr "drc count: $log reports $count DRC errors"
    puts stderr [string trim [lindex [split $text \n] end]]
    exit 1
}
