# Painting helpers for the Magic generators, all sizes in um

namespace eval ::paint {
    variable grid 0.005
}



proc ::paint::area {x1 y1 x2 y2} {
    variable grid
    set coordinates {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coordinates [format %.3fum [expr {round($value / $grid) * $grid}]]
    }
    magic::box {*}$coordinates
}

proc ::paint::rect {layer x1 y1 x2 y2} {
    area [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    magic::paint $layer
}

# centred rectangle
proc ::paint::crect {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Diffusion or tap contact column from y1 to y2 at x, with li over it
proc ::paint::dcontact {type x y1 y2} {
    crect $type $x [expr {($y1 + $y2) / 2.0}] 0.17 [expr {$y2 - $y1}]
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
}

# Poly contact with its poly and li pads, long side along y so that it fits
# between the contact columns of a gate
proc ::paint::pcontact {x y} {
    crect poly $x $y 0.27 0.33
    crect pc $x $y 0.17 0.17
    crect li $x $y 0.17 0.34
}

# li to metal1
proc ::paint::mcon {x y {horizontal 1}} {
    crect mcon $x $y 0.17 0.17
    if {$horizontal} {
        crect li $x $y 0.33 0.17
        crect m1 $x $y 0.29 0.29
    } else {
        crect li $x $y 0.17 0.33
        crect m1 $x $y 0.29 0.29
    }
}

# metal1 to metal2, Magic draws a via with its minimum enclosure
proc ::paint::via1 {x y {horizontal 1}} {
    crect via1 $x $y 0.26 0.26
    if {$horizontal} {
        crect m1 $x $y 0.32 0.26
        crect m2 $x $y 0.32 0.26
    } else {
        crect m1 $x $y 0.26 0.32
        crect m2 $x $y 0.26 0.32
    }
}

# metal2 to metal3
proc ::paint::via2 {x y {horizontal 1}} {
    crect via2 $x $y 0.28 0.28
    if {$horizontal} {
        crect m2 $x $y 0.37 0.28
    } else {
        crect m2 $x $y 0.28 0.37
    }
    crect m3 $x $y 0.33 0.33
}

# Port label on a metal rectangle of the top cell
proc ::paint::port {name layer x1 y1 x2 y2 index {use signal} {direction inout}} {
    rect $layer $x1 $y1 $x2 $y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    area [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    magic::label $name FreeSans 0.1um 0 0 0 c $layer
    magic::port make $index
    magic::port use $use
    magic::port class $direction
}

proc ::paint::drc_report {} {
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    set lines {}
    foreach {why boxes} [drc listall why] {
        lappend lines "$why: [llength $boxes] at [lrange $boxes 0 2]"
    }
    return [list $count $lines]
}
