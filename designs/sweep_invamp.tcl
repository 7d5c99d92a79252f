# First-cut sizing sweep of the amplifier: tclsh designs/sweep_invamp.tcl KIT FOLDER
#
# One finger family (input L 0.5 um, pMOS three times the nMOS) is scaled in
# width, with the rest of the full array present but disabled, and the loop gain
# is measured at every corner. Because both figures scale with the enabled width,
# each corner's window (the widths that meet the ugf and current rows of the
# kit's limits file) follows from two widths. doc/invamp.md gives the table this
# printed.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic
source [file join $root designs invamp.tcl]

lassign $argv kit folder
if {$kit eq "" || $folder eq ""} {
    puts stderr "usage: tclsh designs/sweep_invamp.tcl KIT FOLDER"
    exit 2
}
set build [dict get [nantic::kit::get $kit] build]
set rows [nantic::spec::limits [file join $root signoff invamp_$build.limits.toml]]
set ugf_min [dict get $rows ugf min]
set idd_max [dict get $rows supply_current max]
set load_pf [dict get [::design::invamp::choices $kit] load_pf]
set full 25.5
set widths {5.0 20.0}
set corners {tt 27 tt -40 tt 125 ss -40 ss 27 ss 125 ff -40 ff 27 ff 125}

# Stand-in for invamp: enabled and disabled parts of one finger family, nMOS width in um
proc stand_in {kit enabled disabled} {
    set lines [list ".subckt invamp IN OUT TRIM0 TRIM1 TRIM2 VDD VSS"]
    foreach {name width enb en} [list on $enabled VSS VDD off $disabled VDD VSS] {
        set wn $width
        set wp [expr {3.0 * $width}]
        lappend lines \
            [nantic::kit::device_line $kit p x${name}_bp ${name}_sp $enb VDD VDD $wp 0.15] \
            [nantic::kit::device_line $kit p x${name}_p OUT IN ${name}_sp VDD $wp 0.5] \
            [nantic::kit::device_line $kit n x${name}_n OUT IN ${name}_sn VSS $wn 0.5] \
            [nantic::kit::device_line $kit n x${name}_bn ${name}_sn $en VSS VSS $wn 0.15]
    }
    lappend lines ".ends invamp"
    return [join $lines \n]\n
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

file mkdir $folder
set vdd [dict get [nantic::kit::get $kit] vdd]
puts [format "%-8s %10s %10s %8s" corner "W for ugf" "W for idd" ratio]
foreach {process temp} $corners {
    set corner ${process}_[string map {- n} $temp]
    set header [write_file [file join $folder $corner.header.spice] \
        "[nantic::kit::lib_line $kit $process]\n.temp $temp\n"]
    set per_width {}
    foreach width $widths {
        set amplifier [write_file [file join $folder $corner.$width.spice] \
            [stand_in $kit $width [expr {$full - $width}]]]
        set result [nantic::bench::loopgain $folder $corner.$width \
            [list $header $amplifier] $vdd 0 $load_pf]
        lappend per_width [list $width [dict get $result ugf_mhz] [dict get $result idd_ua]]
    }

    # Windows from the two widths: ugf and idd taken as linear in W
    lassign [lindex $per_width 0] w0 ugf0 idd0
    lassign [lindex $per_width 1] w1 ugf1 idd1
    set w_ugf [expr {$w0 + ($ugf_min - $ugf0) * ($w1 - $w0) / ($ugf1 - $ugf0)}]
    set w_idd [expr {$w0 + ($idd_max - $idd0) * ($w1 - $w0) / ($idd1 - $idd0)}]
    puts [format "%-8s %10.2f %10.2f %8.2f" $corner $w_ugf $w_idd [expr {$w_idd / $w_ugf}]]
}
