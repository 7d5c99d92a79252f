# Tables at the amplifier's finger width, and the sizer's points between the
# table temperatures

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require nantic

set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary finger-tables-[pid]]
file delete -force $work
file mkdir $work

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Tables
test finger-tables-1 {a table at another width carries it in its name, the reference width does not} -body {
    list [file tail [nantic::table::path sky130 nfet_01v8 ss_n40 1.7]] \
        [file tail [nantic::table::path sky130 nfet_01v8 ss_n40 5]] \
        [file tail [nantic::table::path sky130 nfet_01v8 ss_n40]]
} -result {nfet_01v8_w1.7_ss_n40.tsv nfet_01v8_ss_n40.tsv nfet_01v8_ss_n40.tsv}

test finger-tables-2 {the finger table reads at its own width and is refused at the reference width} -body {
    set path [nantic::table::path sky130 nfet_01v8 tt_27 1.7]
    set record [nantic::table::read $path 1.7]
    list [dict get $record device] [catch {nantic::table::read $path} message] $message
} -result [list nfet_01v8 1 "table: [nantic::table::path sky130 nfet_01v8 tt_27 1.7] header width is '1.7 um', not '5 um'"]

test finger-tables-3 {a reference table read as a finger table is refused} -body {
    nantic::table::read [nantic::table::path sky130 nfet_01v8 tt_27] 1.7
} -returnCodes error -result "table: [nantic::table::path sky130 nfet_01v8 tt_27] header width is '5 um', not '1.7 um'"

test finger-tables-4 {a width that is not a positive number is refused} -body {
    nantic::char::width -1
} -returnCodes error -match glob -result {*width*}

# At 1.7 um the SKY130 nMOS carries less current per width than at 5 um, most at
# the cold slow corner: the reason for the finger tables
test finger-tables-5 {the finger table of SKY130 gives less current per width than the reference, most at ss_n40} -body {
    set ratios {}
    foreach corner {tt_27 ss_n40} {
        set finger [nantic::table::read [nantic::table::path sky130 nfet_01v8 $corner 1.7] 1.7]
        set reference [nantic::table::read [nantic::table::path sky130 nfet_01v8 $corner]]
        lappend ratios [expr {[nantic::table::lookup $finger id_w l 0.5 vgs 0.7 vds 0.7 vsb 0] \
            / [nantic::table::lookup $reference id_w l 0.5 vgs 0.7 vds 0.7 vsb 0]}]
    }
    lassign $ratios typical cold
    list [expr {$typical < 0.9}] [expr {$cold < $typical}]
} -result {1 1}

test finger-tables-6 {the sizer reads the nMOS at the finger width and the pMOS at the reference width} -body {
    set sizes {input {wn 1.7 wp 5.1}}
    list [nantic::sizer::table_width $sizes n] [nantic::sizer::table_width $sizes p]
} -result {1.7 {}}

# Temperatures of the own rows
proc config {rows} {
    write_file [file join $::work config.toml] "include = \"x.toml\"\n\n[join $rows \n\n]\n"
}

test finger-tables-mid-1 {the temperatures of ugf and current rows are collected once each, sorted} -body {
    nantic::sizer::mid_temperatures [config {
        "[[spec]]\nname = \"a\"\nfigure = \"ac.ugf_mhz\"\nmin = 1\nat = {temp = [75, 0]}"
        "[[spec]]\nname = \"b\"\nfigure = \"ac.idd_ua\"\nmax = 1\nat = {temp = [0, 75]}"
        "[[spec]]\nname = \"c\"\nfigure = \"settle.t_settle_ns\"\nmax = 1\nat = {temp = [50]}"
        "[[spec]]\nname = \"d\"\nfigure = \"ac.ugf_mhz\"\nmin = 1"}]
} -result {0 75}

test finger-tables-mid-2 {a temperature that is not a number is refused} -body {
    nantic::sizer::mid_temperatures [config {
        "[[spec]]\nname = \"a\"\nfigure = \"ac.ugf_mhz\"\nmin = 1\nat = {temp = [warm]}"}]
} -returnCodes error -match glob -result {*row a of * has a temperature that is not a number: 'warm'}

test finger-tables-mid-3 {the design's configurations give 0 and 75 C on both kits} -body {
    list [nantic::sizer::mid_temperatures [file join $root signoff invamp_sky130.toml]] \
        [nantic::sizer::mid_temperatures [file join $root signoff invamp_sg13g2.toml]]
} -result {{0 75} {0 75}}

# Interpolation, by hand: at a fraction of 0.25 between 40 and 10 uA the
# current is 40^0.75 x 10^0.25 = 28.28 uA, and 100 and 200 fF give 125 fF. At 0 C
# the point lies 40/67 of the way from 10 to 20 uA, 10 x 2^(40/67) = 15.13 uA, and
# at 75 C 48/98 of the way from 20 to 40 uA, 20 x 2^(48/98) = 28.08 uA.
set cold {current 40e-6 gm_effective 4e-4 c_on 100e-15 c_off 50e-15 gain_db 40 n {gm 3e-4} p {gm 2e-4}}
set hot {current 10e-6 gm_effective 1e-4 c_on 200e-15 c_off 70e-15 gain_db 30 n {gm 1e-4} p {gm 1e-4}}
test finger-tables-mid-4 {a finger between corners goes in log for currents and linearly for the rest} -body {
    set finger [nantic::sizer::between_fingers $cold $hot 0.25]
    list [format %.4g [expr {[dict get $finger current] * 1e6}]] [format %.4g [expr {[dict get $finger c_on] * 1e15}]] \
        [format %.4g [dict get $finger gain_db]] [format %.4g [expr {[dict get $finger n gm] * 1e6}]]
} -result {28.28 125 37.5 228}

proc corner_fingers {} {
    set fingers [dict create]
    foreach process {tt ff ss} {
        foreach temperature {-40 27 125} current {10e-6 20e-6 40e-6} {
            dict set fingers [nantic::char::corner_name $process $temperature] \
                [dict merge $::cold [dict create current $current]]
        }
    }
    return $fingers
}

test finger-tables-mid-5 {points at 0 and 75 C of every process lie between the right corners} -body {
    set mids [nantic::sizer::mid_fingers [corner_fingers] {0 75}]
    list [lsort [dict keys $mids]] \
        [format %.4g [expr {[dict get $mids ff_0 current] * 1e6}]] \
        [format %.4g [expr {[dict get $mids ss_75 current] * 1e6}]]
} -result {{ff_0 ff_75 ss_0 ss_75 tt_0 tt_75} 15.13 28.08}

test finger-tables-mid-6 {a temperature outside the tables is refused, and a table temperature adds no point} -body {
    list [dict size [nantic::sizer::mid_fingers [corner_fingers] {27}]] \
        [catch {nantic::sizer::mid_fingers [corner_fingers] {150}} message] $message
} -result {0 1 {sizer: 150 C lies outside the tables' temperatures -40, 27, 125 C}}

file delete -force $work
cleanupTests
