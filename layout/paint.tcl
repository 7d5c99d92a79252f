# Painting helpers for the Magic generators, all sizes in um
#
# The generators draw in the project's own layer names and read every size
# that a design rule sets from the table of the kit (::paint::kits). The
# layer names:
#   local  the first layer over the contacts (li on SKY130, Metal1 on SG13G2)
#   cut1   local to wire1      (mcon on SKY130, Via1 on SG13G2)
#   wire1  first routing metal (met1 on SKY130, Metal2 on SG13G2)
#   cut2, wire2, cut3, wire3   the two metals above, with their vias
# and the device layers by their Magic names, which both kits share: ndiff,
# pdiff, ndc, pdc, poly, pc, nwell, nsubdiff, psubdiff, nsc, psc.
#
# SG13G2 has no local interconnect, so its whole stack is one metal higher
# than SKY130's: the trim inputs arrive on Metal4 there and on met3 here.

namespace eval ::paint {
    variable grid 0.005
    variable kit ""
    variable layers {}
    variable rules {}

    # Rules, each the kit's minimum unless said otherwise (SKY130: periphery
    # rules of the kit's design rule manual; SG13G2: the layout rules of the
    # kit, names in brackets):
    #   contact        diffusion and poly contact as Magic draws it (licon 0.17; Cnt.a 0.16)
    #   contact_space  contact to gate poly (licon.11 0.055; Cnt.f 0.11)
    #   contact_enclosure  diffusion around a contact (licon.5a 0.06; Cnt.c 0.07)
    #   contact_end_enclosure  the same at the ends of a contact column (licon.5c 0.04; Cnt.c 0.07)
    #   tap_fet_space  tap to transistor (difftap.3 0.27; pSD.i, pSD.j 0.30 and pSD.c1 0.03)
    #   local_end      local layer past a contact at its ends (li.5 0.08; M1.c1 0.05, 0.06 drawn)
    #   local_width, local_space  (li.1 0.17, li.3 0.17; M1.a 0.16, M1.b 0.18)
    #   pc_poly        poly pad of a poly contact, across and along (0.27 0.33; Cnt.d 0.07 around 0.16)
    #   pc_local       local pad of a poly contact, across and along
    #   gate_endcap    poly past the diffusion at a gate's ends (poly.8 0.13; Gat.c 0.18)
    #   diffusion_extension  diffusion past a gate (poly.7 0.25; Act.c 0.23)
    #   poly_diffusion_space  (poly.4 0.075; Gat.d 0.07)
    #   diffusion_space  (difftap.3 0.27; Act.b 0.21)
    #   nwell_enclosure  nwell around p diffusion (nwell.5a 0.18; NW.c 0.31)
    #   tap_enclosure  nwell around an n tap (0.18; NW.e 0.24)
    #   poly_space     (poly.2 0.21; Gat.b 0.18)
    #   pc_enclosure   poly around a poly contact, as the input bus draws it (0.05; Cnt.d 0.07)
    #   min_area       least area of a metal that only a via stack holds, in um2,
    #                  where the via's own metal is smaller (none on SKY130;
    #                  M1.d 0.09, M2.d to M4.d 0.144)
    #   cut1, cut2, cut3  each {cut} {lower metal across along} {upper metal across along},
    #                  for a via drawn horizontally (along = x); Magic draws the
    #                  cut array inside the cut area
    variable kits [dict create \
        sky130 [dict create \
            layers [dict create local li cut1 mcon wire1 m1 cut2 via1 wire2 m2 cut3 via2 wire3 m3] \
            rules [dict create \
                contact 0.17 contact_space 0.055 contact_enclosure 0.06 contact_end_enclosure 0.04 \
                local_end 0.08 local_width 0.17 local_space 0.17 \
                pc_poly {0.27 0.33} pc_local {0.17 0.34} \
                gate_endcap 0.13 diffusion_extension 0.25 poly_diffusion_space 0.075 \
                diffusion_space 0.27 nwell_enclosure 0.18 tap_enclosure 0.18 tap_fet_space 0.27 \
                poly_space 0.21 pc_enclosure 0.05 min_area {} \
                cut1 {0.17 {0.17 0.33} {0.29 0.29}} \
                cut2 {0.26 {0.26 0.32} {0.26 0.32}} \
                cut3 {0.28 {0.28 0.37} {0.33 0.33}}]] \
        ihp-sg13g2 [dict create \
            layers [dict create local m1 cut1 via1 wire1 m2 cut2 via2 wire2 m3 cut3 via3 wire3 m4] \
            rules [dict create \
                contact 0.16 contact_space 0.11 contact_enclosure 0.07 contact_end_enclosure 0.07 \
                local_end 0.06 local_width 0.16 local_space 0.18 \
                pc_poly {0.30 0.30} pc_local {0.16 0.30} \
                gate_endcap 0.18 diffusion_extension 0.23 poly_diffusion_space 0.07 \
                diffusion_space 0.21 nwell_enclosure 0.31 tap_enclosure 0.24 tap_fet_space 0.33 \
                poly_space 0.18 pc_enclosure 0.07 \
                min_area {local 0.09 wire1 0.144 wire2 0.144 wire3 0.144} \
                cut1 {0.20 {0.21 0.30} {0.29 0.29}} \
                cut2 {0.20 {0.20 0.29} {0.20 0.29}} \
                cut3 {0.20 {0.20 0.29} {0.29 0.29}}]]]
}

# Select the kit's table; the generators call this before drawing
proc ::paint::use {name} {
    variable kits
    variable kit
    variable layers
    variable rules
    if {![dict exists $kits $name]} {
        error "no layout rules for kit '$name': known kits are [join [dict keys $kits] {, }]"
    }
    set kit $name
    set layers [dict get $kits $name layers]
    set rules [dict get $kits $name rules]
}

proc ::paint::rule {name} {
    variable rules
    variable kit
    if {$kit eq ""} {
        error "no kit selected for the layout rules (paint::use)"
    }
    if {![dict exists $rules $name]} {
        error "kit $kit has no layout rule '$name'"
    }
    return [dict get $rules $name]
}

# Magic's name of a layer of the project's stack; device layers pass as they are
proc ::paint::layer {name} {
    variable layers
    variable kit
    if {$kit eq ""} {
        error "no kit selected for the layout rules (paint::use)"
    }
    if {[dict exists $layers $name]} {
        return [dict get $layers $name]
    }
    if {$name in {ndiff pdiff ndc pdc poly pc nwell nsubdiff psubdiff nsd psd nsc psc}} {
        return $name
    }
    error "unknown layer '$name'"
}

proc ::paint::area {x1 y1 x2 y2} {
    variable grid
    set coordinates {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coordinates [format %.3fum [expr {round($value / $grid) * $grid}]]
    }
    magic::box {*}$coordinates
}

proc ::paint::rect {name x1 y1 x2 y2} {
    set magic_layer [layer $name]
    area [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    magic::paint $magic_layer
}

# centred rectangle
proc ::paint::crect {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Diffusion or tap contact column from y1 to y2 at x, with the local layer over it
proc ::paint::dcontact {type x y1 y2} {
    set contact [rule contact]
    set end [rule local_end]
    crect $type $x [expr {($y1 + $y2) / 2.0}] $contact [expr {$y2 - $y1}]
    rect local [expr {$x - $contact / 2.0}] [expr {$y1 - $end}] [expr {$x + $contact / 2.0}] [expr {$y2 + $end}]
}

# Poly contact with its poly and local pads, long side along y so that it fits
# between the contact columns of a gate
proc ::paint::pcontact {x y} {
    crect poly $x $y {*}[rule pc_poly]
    crect pc $x $y [rule contact] [rule contact]
    crect local $x $y {*}[rule pc_local]
}

# A via of the stack (cut1, cut2 or cut3) with its metals, drawn long along x
# or along y
proc ::paint::via {level x y horizontal} {
    lassign [rule $level] cut lower upper
    set below [dict get {cut1 local cut2 wire1 cut3 wire2} $level]
    set above [dict get {cut1 wire1 cut2 wire2 cut3 wire3} $level]
    crect $level $x $y $cut $cut
    foreach metal [list $below $above] size [list $lower $upper] {
        lassign $size across along
        if {$horizontal} {
            crect $metal $x $y $along $across
        } else {
            crect $metal $x $y $across $along
        }
    }
}

# local to wire1
proc ::paint::cut1 {x y {horizontal 1}} {
    via cut1 $x $y $horizontal
}

# wire1 to wire2
proc ::paint::cut2 {x y {horizontal 1}} {
    via cut2 $x $y $horizontal
}

# wire2 to wire3
proc ::paint::cut3 {x y {horizontal 1}} {
    via cut3 $x $y $horizontal
}

# Port label on a metal rectangle of the top cell
proc ::paint::port {name layer x1 y1 x2 y2 index {use signal} {direction inout}} {
    rect $layer $x1 $y1 $x2 $y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    area [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    magic::label $name FreeSans 0.1um 0 0 0 c [layer $layer]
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

# Size {across along} of the pad of a metal at the rule's least area, for a
# via of a stack whose metal between the cuts connects nothing else: square,
# or given across and as long as the area needs. Empty on a kit without an
# area rule beyond the via's own metal.
proc ::paint::pad_size {layer {across ""}} {
    variable grid
    set areas [rule min_area]
    if {![dict exists $areas $layer]} {
        return {}
    }
    set area [dict get $areas $layer]
    if {$across eq ""} {
        set across [expr {ceil(sqrt($area) / (2 * $grid) - 1e-9) * 2 * $grid}]
    }
    set along [expr {ceil($area / $across / (2 * $grid) - 1e-9) * 2 * $grid}]
    return [list $across $along]
}

# That pad, centred at x y, long along y
proc ::paint::pad {layer x y {across ""}} {
    set size [pad_size $layer $across]
    if {[llength $size]} {
        crect $layer $x $y {*}$size
    }
}
