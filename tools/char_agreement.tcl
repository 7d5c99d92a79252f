# Tables against a direct operating point and AC run: tclsh tools/char_agreement.tcl CORNER FOLDER
#
# For every device, every length at VGS = VDD/2 and VDD and VDS = 50 mV, VDD/2
# and VDD (VSB = 0), prints the largest difference of each column of the
# committed table from nantic::char::point, as a Markdown table.

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nantic

lassign $argv corner folder
if {$corner eq "" || $folder eq ""} {
    puts stderr "usage: tclsh tools/char_agreement.tcl CORNER FOLDER"
    exit 2
}

set columns {id_w gm_id gm_ro cgg_w cdd_w}
puts "| device | [join $columns { | }] |"
puts "|---|[string repeat ---| [llength $columns]]"
foreach kit {sky130 ihp-sg13g2} {
    set vdd [dict get [nantic::kit::get $kit] vdd]
    set grid [nantic::char::grid $kit]
    foreach device [nantic::char::devices $kit] {
        set table [nantic::table::read [nantic::table::path $kit $device $corner]]
        set worst [dict create]
        foreach column $columns {
            dict set worst $column 0.0
        }
        foreach length [dict get $grid l] {
            foreach vgs [list [expr {$vdd / 2.0}] $vdd] {
                foreach vds [list 0.05 [expr {$vdd / 2.0}] $vdd] {
                    set direct [nantic::char::point $kit $device $corner $length $vgs $vds 0 \
                        [file join $folder $device]]
                    foreach column $columns {
                        set tabled [nantic::table::lookup $table $column l $length vgs $vgs vds $vds vsb 0]
                        set error [expr {100.0 * ($tabled / [dict get $direct $column] - 1)}]
                        if {abs($error) > abs([dict get $worst $column])} {
                            dict set worst $column $error
                        }
                    }
                }
            }
        }
        puts "| $device | [join [lmap column $columns {format "%+.2g %%" [dict get $worst $column]}] { | }] |"
    }
}
