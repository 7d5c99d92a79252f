# The trim decoder, evaluated at switch level in the emitted netlists

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require nantic
source [file join $root designs invamp.tcl]

set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary decoder-[pid]]
file delete -force $work
file mkdir $work

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# One subcircuit invamp around the device LINES
proc netlist {lines} {
    return ".subckt invamp IN OUT TRIM0 TRIM1 TRIM2 VDD VSS\n[join $lines \n]\n.ends invamp\n"
}

# Two fingers, slice 0 and slice 1, with en1 from an inverter of TRIM0: right for
# codes 0, 1, 3, 5 and 7, wrong at 2, 4 and 6, where slice 1 must be on too
set two_fingers [list \
    "xf0_bp f0_sp VSS VDD VDD pmos_model w=1 l=1" \
    "xf0_bn f0_sn VDD VSS VSS nmos_model w=1 l=1" \
    "xf1_bp f1_sp enb1 VDD VDD pmos_model w=1 l=1" \
    "xf1_bn f1_sn en1 VSS VSS nmos_model w=1 l=1" \
    "xg0_p1 VDD TRIM0 enb1 VDD pmos_model w=1 l=1" \
    "xg0_n1 VSS TRIM0 enb1 VSS nmos_model w=1 l=1" \
    "xg1_p1 VDD enb1 en1 VDD pmos_model w=1 l=1" \
    "xg1_n1 VSS enb1 en1 VSS nmos_model w=1 l=1"]

test decoder-1 {an inverter chain is evaluated through two levels} -body {
    set values [::nantic::decoder::evaluate [::nantic::decoder::devices [netlist $two_fingers]] 1]
    list [dict get $values enb1] [dict get $values en1]
} -result {0 1}

test decoder-2 {enables that follow TRIM0 alone fail at the codes where they differ from the thermometer} -body {
    set faults [::nantic::decoder::faults [netlist $two_fingers] {0 1}]
    list [llength $faults] [lindex $faults 0]
} -result {6 {code 2: finger 1 of slice 1, bn gate en1 is 0, 1 wanted}}

test decoder-3 {a node pulled to both rails is an error} -body {
    ::nantic::decoder::evaluate [::nantic::decoder::devices [netlist [list \
        "xa VDD TRIM0 out VDD pmos_model w=1 l=1" \
        "xb VSS TRIM1 out VSS nmos_model w=1 l=1"]]] 2
} -returnCodes error -result {decoder: node out is driven to both rails at code 2}

test decoder-4 {an enable that nothing drives is a fault, not a pass} -body {
    set lines [lrange $two_fingers 0 3]
    lappend lines "xg1_p1 VDD enb1 en1 VDD pmos_model w=1 l=1" "xg1_n1 VSS enb1 en1 VSS nmos_model w=1 l=1"
    lindex [::nantic::decoder::faults [netlist $lines] {0 1}] 0
} -result {code 0: finger 1 of slice 1, bn gate en1 is not driven}

test decoder-5 {a netlist without the subcircuit invamp is refused} -body {
    ::nantic::decoder::devices ".subckt other A B\n.ends other\n"
} -returnCodes error -result {decoder: the netlist has no subcircuit invamp}

test decoder-6 {a garbled device line is refused} -body {
    ::nantic::decoder::devices [netlist {"xf0_bn f0_sn en1"}]
} -returnCodes error -result {decoder: line not read as a transistor: xf0_bn f0_sn en1}

test decoder-7 {a device that is neither n- nor p-channel is refused} -body {
    ::nantic::decoder::devices [netlist {"xf0_bn f0_sn en1 VSS VSS resistor_model w=1 l=1"}]
} -returnCodes error -result {decoder: model 'resistor_model' of xf0_bn is neither an n- nor a p-channel device}

test decoder-8 {fewer fingers in the netlist than in the sizes are refused} -body {
    ::nantic::decoder::faults [netlist $two_fingers] {0 1 2}
} -returnCodes error -result {decoder: the netlist has 2 fingers, the sizes 3}

# The emitted netlists of both kits, and a copy of the design source with the
# outputs of two decoder gates swapped, emitted with the same sizes
foreach {kit build} {sky130 sky130 ihp-sg13g2 sg13g2} {
    test decoder-$build-1 "the emitted $kit netlist follows the thermometer code" -body {
        set folder [file join $root build $build]
        set order [dict get [::design::invamp::sizes $kit $folder] order]
        ::nantic::decoder::faults [read_text [file join $folder invamp.spice]] $order
    } -result {}

    test decoder-$build-2 "swapped enables on $kit fail at code 3 and only there" -body {
        set copy [file join $work $build]
        file mkdir $copy/tools $copy/folder
        foreach part {nantic designs} {
            file copy [file join $root $part] $copy
        }
        file copy [file join $root tools emit.tcl] $copy/tools
        exec patch -s -p1 -d $copy < [file join $here faults decoder_enables_swapped.patch]
        file copy [file join $root build $build invamp_sizes.dict] $copy/folder
        exec tclsh [file join $copy tools emit.tcl] $kit $copy/folder
        set order [dict get [::design::invamp::sizes $kit $copy/folder] order]
        set faults [::nantic::decoder::faults [read_text [file join $copy folder invamp.spice]] $order]
        lsort -unique [lmap fault $faults {lindex $fault 1}]
    } -result {3:}
}

file delete -force $work
cleanupTests
