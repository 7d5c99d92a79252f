package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tool [file join $root tools symbol.tcl]
set netlist [file join $root build sky130 invamp.spice]
set sg13g2_netlist [file join $root build sg13g2 invamp.spice]

set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary symbol-test-[pid]]
file delete -force $work
file mkdir $work
configure {*}$argv -tmpdir $work

# xschem netlists a schematic with one invamp whose pins carry labels in the
# order of the subcircuit, so its instance line shows the symbol's pin order.
proc instance_line {netlist name} {
    set folder [makeDirectory $name]
    exec tclsh $::tool $netlist [file join $folder invamp.sym]
    file copy -force [file join $::here cases symbol top.sch] $folder
    file mkdir [file join $folder home .xschem]
    set saved $::env(HOME)
    set ::env(HOME) [file join $folder home]
    # xschem 3.4.7 exits with status 10 after a good netlist here, so its
    # status is not read; the netlist it writes is.
    # xschem finds invamp.sym beside the schematic only from that folder
    set here_before [pwd]
    cd $folder
    try {
        catch {exec xschem -n -s -q -x --tcl {set undo_type memory} -o $folder -N top.spice top.sch 2>@1}
    } finally {
        set ::env(HOME) $saved
        cd $here_before
    }
    set handle [open [file join $folder top.spice]]
    set text [read $handle]
    close $handle
    return [regexp -line -inline {^x1 .*$} $text]
}

# Whether the committed symbol is the one the tool writes from the netlist
proc committed {netlist name view} {
    set folder [makeDirectory $name]
    exec tclsh $::tool $netlist [file join $folder invamp.sym]
    set handle [open [file join $folder invamp.sym]]
    set built [read $handle]
    close $handle
    set handle [open $view]
    set committed [read $handle]
    close $handle
    return [expr {$built eq $committed}]
}

test symbol-1 {xschem writes the pins in the order of the subcircuit} -body {
    instance_line $netlist symbol
} -result {{x1 a_in y b0 b1 b2 supply ground invamp}}

test symbol-2 {the committed symbol is the one the tool writes} -body {
    committed $netlist symbol_committed [file join $root views sky130 invamp.sym]
} -result 1

test symbol-3 {a netlist without the subcircuit is refused} -body {
    set file [makeFile "* nothing here\n" empty.spice]
    exec tclsh $tool $file [file join [temporaryDirectory] none.sym]
} -returnCodes error -match glob -result {*has no .subckt invamp line*}

test symbol-4 {a port the tool cannot place is refused} -body {
    set file [makeFile ".subckt invamp IN OUT TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS\n.ends\n" extra.spice]
    exec tclsh $tool $file [file join [temporaryDirectory] extra.sym]
} -returnCodes error -match glob -result {*no place for port TRIM3*}

test symbol-5 {xschem writes the pins of the SG13G2 symbol in the order of its subcircuit} -body {
    instance_line $sg13g2_netlist symbol_sg13g2
} -result {{x1 a_in y b0 b1 b2 supply ground invamp}}

test symbol-6 {the committed SG13G2 symbol is the one the tool writes} -body {
    committed $sg13g2_netlist symbol_sg13g2_committed [file join $root views sg13g2 invamp.sym]
} -result 1

file delete -force $work
cleanupTests
