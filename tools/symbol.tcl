# xschem symbol of the amplifier: tclsh tools/symbol.tcl NETLIST SYMBOL
#
# The pins follow the port order of the subcircuit in NETLIST, which is the
# order xschem writes them in @pinlist.

lassign $argv netlist symbol
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/symbol.tcl NETLIST SYMBOL"
    exit 2
}
set handle [open $netlist]
set text [read $handle]
close $handle
if {![regexp -line {^\.subckt invamp (.*)$} $text -> ports]} {
    puts stderr "symbol: $netlist has no .subckt invamp line"
    exit 1
}

# side, direction and place of each port
set places {
    IN    {left in 0}
    TRIM0 {left in 1}
    TRIM1 {left in 2}
    TRIM2 {left in 3}
    OUT   {right out 0}
    VDD   {top inout 0}
    VSS   {bottom inout 0}
}
set lines [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" \
    "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
    "V {}" "S {}" "E {}" \
    "L 4 -80 -60 80 -60 {}" "L 4 80 -60 80 60 {}" "L 4 80 60 -80 60 {}" "L 4 -80 60 -80 -60 {}" \
    "T {@symname} -30 -10 0 0 0.3 0.3 {}" "T {@name} 80 -80 0 0 0.2 0.2 {}"]
foreach port $ports {
    if {![dict exists $places $port]} {
        puts stderr "symbol: no place for port $port"
        exit 1
    }
    lassign [dict get $places $port] side direction index
    switch -- $side {
        left   { set x -100; set y [expr {-40 + 20 * $index}]; set x1 -80; set y1 $y; set tx -75; set ty [expr {$y - 4}]; set flip 0 }
        right  { set x 100; set y 0; set x1 80; set y1 0; set tx 75; set ty -4; set flip 1 }
        top    { set x 0; set y -80; set x1 0; set y1 -60; set tx 4; set ty -58; set flip 0 }
        bottom { set x 0; set y 80; set x1 0; set y1 60; set tx 4; set ty 48; set flip 0 }
    }
    lappend lines "L 7 $x $y $x1 $y1 {}" \
        "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}" \
        "T {$port} $tx $ty 0 $flip 0.2 0.2 {}"
}
set handle [open $symbol w]
puts $handle [join $lines \n]
close $handle
puts $symbol
