# Sizes the amplifier of one kit: tclsh tools/size.tcl KIT FOLDER
#
# Writes FOLDER/invamp_sizes.dict, which designs/invamp.tcl reads, and
# FOLDER/invamp_pred.tsv with the predicted figures of every code at every
# corner. Negative margins are printed with their corners; the design is
# written all the same.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic
source [file join $root designs invamp.tcl]

lassign $argv kit folder
if {$kit eq "" || $folder eq ""} {
    puts stderr "usage: tclsh tools/size.tcl KIT FOLDER"
    exit 2
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

if {[catch {
    set build [dict get [nantic::kit::get $kit] build]
    set design [::design::invamp::choices $kit]
    set limits [nantic::sizer::limits [file join $root signoff invamp_$build.limits.toml]]
    set best [nantic::sizer::size $kit $design $limits]
} message]} {
    puts stderr "sizing failed: $message"
    exit 1
}

set sizes [dict get $best sizes]
set ladder [dict get $best ladder]
set slices [nantic::sizer::slices $ladder]
set score [dict get $best score]

# sized design
set sized [dict create \
    input [dict get $sizes input] degeneration [dict get $sizes degeneration] \
    slices $slices order [nantic::sizer::finger_order $slices] \
    ladder $ladder load_pf [dict get $sizes load_pf] wiring_ff [dict get $sizes wiring_ff]]
file mkdir $folder
write_file [file join $folder invamp_sizes.dict] \
    "# invamp sizes for $kit, written by tools/size.tcl from designs/invamp.tcl and the gm/ID tables\n$sized\n"

# predictions of every code, with the code the trim search would pick
set lines [list "# invamp predictions for $kit, written by tools/size.tcl" \
    [join {corner code picked ugf_mhz idd_ua gain_db c_node_pf gm_us gm_input_us} \t]]
dict for {corner finger} [dict get $best fingers] {
    set choice [dict get $score corners $corner]
    foreach result [nantic::sizer::code_results $finger $sizes $ladder] {
        set code [dict get $result code]
        lappend lines [join [list $corner $code [expr {$code == [dict get $choice code]}] \
            [format %.5g [dict get $result ugf_mhz]] [format %.5g [dict get $result idd_ua]] \
            [format %.5g [dict get $result gain_db]] [format %.5g [expr {[dict get $result c_node] * 1e12}]] \
            [format %.5g [expr {[dict get $result gm] * 1e6}]] \
            [format %.5g [expr {[dict get $result gm_input] * 1e6}]]] \t]
    }
}
write_file [file join $folder invamp_pred.tsv] [join $lines \n]\n

# report
puts [format "%s: input L %.3g um, Wn %.3g um, Wp %.3g um, degeneration L %.3g um, fingers %s (slices %s)" \
    $kit [dict get $sizes input l] [dict get $sizes input wn] [dict get $sizes input wp] \
    [dict get $sizes degeneration l] $ladder $slices]
puts [format "least predicted gain %.1f dB, narrowest window %.2f, smallest margin at a corner %.3f, between corners %.3f" \
    [dict get $best gain_db] [dict get $score narrowest] [dict get $score corners_smallest] [dict get $score between]]
dict for {corner choice} [dict get $score corners] {
    set margins [dict get $choice margins [dict get $choice code]]
    set flag [expr {[dict get $choice smallest] < 0 ? "  NEGATIVE MARGIN" : ""}]
    puts [format "  %-7s code %d  ugf margin %+.3f  current margin %+.3f%s" $corner [dict get $choice code] \
        [dict get $margins ugf] [dict get $margins current] $flag]
}
if {[dict get $best gain_db] < [dict get $limits gain_min]} {
    puts "  NEGATIVE MARGIN: predicted gain [format %.1f [dict get $best gain_db]] dB is under [dict get $limits gain_min] dB"
}
