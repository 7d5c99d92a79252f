# Layout rule tables of the Magic generators (layout/paint.tcl); the drawing
# itself is judged by Magic's and the kits' DRC in make layout and sign-off

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root layout paint.tcl]

test paint-1.1 {an unknown kit is refused} -body {
    paint::use nokit
} -returnCodes error -result {no layout rules for kit 'nokit': known kits are sky130, ihp-sg13g2}

test paint-1.2 {a rule before any kit is chosen is refused} -setup {
    set paint::kit ""
} -body {
    paint::rule contact
} -returnCodes error -result {no kit selected for the layout rules (paint::use)}

test paint-1.3 {a rule the table lacks is refused} -body {
    paint::use sky130
    paint::rule contact_pitch
} -returnCodes error -result {kit sky130 has no layout rule 'contact_pitch'}

test paint-1.4 {an unknown layer is refused} -body {
    paint::use sky130
    paint::layer metal9
} -returnCodes error -result {unknown layer 'metal9'}

# SG13G2 has no local interconnect, so the stack sits one metal higher
test paint-2.1 {the stack of each kit} {
    set names {}
    foreach kit {sky130 ihp-sg13g2} {
        paint::use $kit
        lappend names [lmap layer {local cut1 wire1 cut2 wire2 cut3 wire3 ndc} {paint::layer $layer}]
    }
    set names
} {{li mcon m1 via1 m2 via2 m3 ndc} {m1 via1 m2 via2 m3 via3 m4 ndc}}

test paint-2.2 {each kit has every rule the generators read} {
    set missing {}
    foreach kit {sky130 ihp-sg13g2} {
        paint::use $kit
        foreach rule {contact contact_space contact_enclosure contact_end_enclosure local_end
            local_width local_space pc_poly pc_local gate_endcap diffusion_extension
            poly_diffusion_space diffusion_space nwell_enclosure tap_enclosure tap_fet_space
            poly_space pc_enclosure min_area cut1 cut2 cut3} {
            if {[catch {paint::rule $rule}]} {
                lappend missing $kit:$rule
            }
        }
    }
    set missing
} {}

# Hand values of the SG13G2 layout rules: Cnt.a 0.16, Gat.c 0.18, NW.c 0.31,
# V1.a 0.19 drawn as 0.20 in Magic, M1.d 0.09 um2, M2.d 0.144 um2
test paint-2.3 {SG13G2 rules against the kit's layout rules} {
    paint::use ihp-sg13g2
    list [paint::rule contact] [paint::rule gate_endcap] [paint::rule nwell_enclosure] \
        [lindex [paint::rule cut1] 0] [dict get [paint::rule min_area] local] \
        [dict get [paint::rule min_area] wire1]
} {0.16 0.18 0.31 0.20 0.09 0.144}

test paint-3.1 {a via pad on SG13G2 reaches the least area, square} {
    paint::use ihp-sg13g2
    lassign [paint::pad_size wire1] across along
    list $across $along [expr {$across * $along >= 0.144}]
} {0.38 0.38 1}

test paint-3.2 {a pad given its width is as long as the area needs, on the 5 nm grid} {
    paint::use ihp-sg13g2
    lassign [paint::pad_size local 0.21] across along
    list $across [format %.3f $along] [expr {$across * $along >= 0.09}] \
        [expr {$across * ($along - 0.01) < 0.09}]
} {0.21 0.430 1 1}

test paint-3.3 {SKY130's vias hold their own area, so no pad is drawn} {
    paint::use sky130
    list [paint::pad_size local] [paint::pad_size wire2 0.3]
} {{} {}}

# Strip widths that the slice generator can draw
source [file join $root layout invamp.tcl]

proc strips {bp p n bn} {
    dict create bp [dict create w $bp] p [dict create w $p] n [dict create w $n] bn [dict create w $bn]
}

test paint-4.1 {a device just narrower than a contact column is refused, one at the width drawn} -body {
    paint::use ihp-sg13g2
    list [invamp_layout::check_widths [strips 3 3 0.3 1]] \
        [catch {invamp_layout::check_widths [strips 3 3 0.295 1]} message] $message
} -result {{} 1 {device n is 0.295 um wide, narrower than the 0.3 um that a contact column needs on ihp-sg13g2}}

test paint-4.2 {the quarter-width nMOS fits on SKY130 and not on SG13G2} -body {
    paint::use sky130
    set sky130 [catch {invamp_layout::check_widths [strips 4.25 4.25 0.425 1.7]}]
    paint::use ihp-sg13g2
    list $sky130 [catch {invamp_layout::check_widths [strips 3 3 0.25 1]}]
} -result {0 1}

test paint-4.3 {a narrow device is found in any position} -body {
    paint::use ihp-sg13g2
    lmap case [list [strips 0.2 3 1 1] [strips 3 0.2 1 1] [strips 3 3 1 0.2]] {
        catch {invamp_layout::check_widths $case} message
        lindex $message 1
    }
} -result {bp p bn}

cleanupTests
