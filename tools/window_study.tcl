# Windows of every candidate of the design's search at one corner:
# tclsh tools/window_study.tcl KIT CORNER
#
# For each input length, pMOS ratio and degeneration length, prints the least
# predicted gain over the nine corners and, at CORNER, Gm/I of a finger, the
# node capacitance with the whole array enabled and the window: the ratio of the
# widest to the narrowest enabled width that meets both the ugf and current rows.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic
source [file join $root designs invamp.tcl]

lassign $argv kit corner
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/window_study.tcl KIT CORNER"
    exit 2
}
set design [::design::invamp::choices $kit]
set build [dict get [nantic::kit::get $kit] build]
set limits [nantic::sizer::limits [file join $root signoff invamp_$build.limits.toml]]
set search [dict get $design search]
set fingers 15

puts "| input L nMOS (um) | input L pMOS (um) | pMOS ratio | degeneration L (um) | least gain (dB) | Gm/I at $corner (S/A) | C_node (pF) | window at $corner |"
puts "|---|---|---|---|---|---|---|---|"
foreach {length_n length_p} [nantic::sizer::pairs [dict get $search l_n] [dict get $search l_p]] {
    foreach ratio [dict get $search ratio] {
        foreach degeneration [dict get $search degeneration] {
            set sizes [nantic::sizer::candidate $kit $design $length_n $length_p $ratio $degeneration]
            set gain Inf
            foreach each [nantic::char::corners] {
                set finger [nantic::sizer::finger $kit $each $sizes]
                set gain [expr {min($gain, [dict get $finger gain_db])}]
                if {$each eq $corner} {
                    set at $finger
                }
            }
            set all [nantic::sizer::code_figures $at $sizes $fingers $fingers]
            set window [expr {([dict get $limits idd_max] / [dict get $all idd_ua]) \
                * ([dict get $all ugf_mhz] / [dict get $limits ugf_min])}]
            puts [format "| %.3g | %.3g | %.3g | %.3g | %.1f | %.2f | %.3f | %.2f |" $length_n $length_p $ratio $degeneration $gain \
                [expr {[dict get $at gm_effective] / [dict get $at current]}] \
                [expr {[dict get $all c_node] * 1e12}] $window]
        }
    }
}
