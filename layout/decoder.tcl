# Thermometer decoder of the amplifier, drawn flat at transistor level

namespace eval ::invamp_layout {
    variable height_limit 7.5
}

proc ::invamp_layout::snap {value} {
    return [expr {double(round($value * 1000.0)) / 1000.0}]
}

proc ::invamp_layout::snap_up {value} {
    return [expr {ceil($value / 0.01 - 1e-9) * 0.01}]
}

# Input poly from the local layer up to a wire3 track
proc ::invamp_layout::stack {x y} {
    set cut [lindex [::paint::rule cut1] 0]
    ::paint::pcontact $x $y
    ::paint::crect cut1 $x $y $cut $cut
    ::paint::pad local $x $y [lindex [::paint::rule cut1] 1 0]
    ::paint::pad wire1 $x $y
    ::paint::cut2 $x $y 0
    ::paint::pad wire2 $x $y
    ::paint::cut3 $x $y 0
}

# Tap strip and its rail. The tap stays at least 0.18 um and the kit's well
# enclosure of a tap inside the ends, so that its implant and well stay inside
# the block.
proc ::invamp_layout::tap {diffusion contact x1 x2 rail centre} {
    set inset [expr {max(0.18, [::paint::rule tap_enclosure])}]
    ::paint::rect $diffusion [expr {$x1 + $inset}] [expr {$centre - 0.165}] \
        [expr {$x2 - $inset}] [expr {$centre + 0.165}]
    foreach layer [list $contact cut1] size [list [::paint::rule contact] [lindex [::paint::rule cut1] 0]] {
        ::paint::rect $layer [expr {$x1 + 0.38}] [expr {$centre - $size / 2.0}] \
            [expr {$x2 - 0.38}] [expr {$centre + $size / 2.0}]
    }
    ::paint::rect local [expr {$x1 + 0.28}] [expr {$centre - 0.125}] \
        [expr {$x2 - 0.28}] [expr {$centre + 0.125}]
    ::paint::rect wire1 $x1 [expr {$rail - 0.24}] $x2 [expr {$rail + 0.24}]
}

proc ::invamp_layout::decoder {drawn X0 Y0} {
    variable height_limit
    set logic [dict get $drawn logic]
    set gates [dict get $drawn gates]
    set wn [dict get $logic wn]
    set wp [dict get $logic wp]
    set length [dict get $logic l]

    # Horizontal plan
    set contact [::paint::rule contact]
    set enclosure [::paint::rule contact_end_enclosure]
    set endcap [::paint::rule gate_endcap]
    # local lines as wide as a contact; the pitch also keeps a via on an
    # input poly at the local spacing from the output column beside it
    set half [expr {$contact / 2.0}]
    set via_half [expr {[lindex [::paint::rule cut1] 1 0] / 2.0}]
    set pitch [snap_up [expr {max(0.70, $length + $contact + 2 * [::paint::rule contact_space], \
        2 * ($half + [::paint::rule local_space] + $via_half))}]]
    set overhang [expr {$contact / 2.0 + [::paint::rule contact_enclosure]}]
    set island_space [::paint::rule diffusion_space]
    set margin [::paint::rule nwell_enclosure]
    set tap_space [::paint::rule tap_fet_space]

    # Vertical plan, relative to Y0
    set vss_centre 0.24
    set vss_tap 0.29
    set yn0 [expr {$vss_tap + 0.165 + max(0.275, $tap_space)}]
    set yn1 [expr {$yn0 + $wn}]
    set strap_n [expr {$yn1 + 0.295}]
    set local [expr {$strap_n + 0.425}]
    set tracks {}
    set track [expr {$local + 0.51}]
    foreach bit {0 1 2} {
        lappend tracks $track
        set track [expr {$track + 0.65}]
    }
    # the local pad of an input via on the last track keeps the local spacing
    # from the strap above it
    set stack_pad [::paint::pad_size local [lindex [::paint::rule cut1] 1 0]]
    set stack_half [expr {max([lindex [::paint::rule pc_local] 1], [lindex [concat $stack_pad 0 0] 1]) / 2.0}]
    set strap_p [expr {[lindex $tracks end] + max(0.425, $stack_half + [::paint::rule local_space] + $half)}]
    set yp0 [expr {$strap_p + 0.295}]
    set yp1 [expr {$yp0 + $wp}]
    set vdd_tap [expr {$yp1 + max(0.27, $tap_space) + 0.165}]
    set height [snap [expr {$vdd_tap + 0.29}]]
    set vdd_centre [expr {$height - 0.24}]
    if {$height > $height_limit} {
        error "decoder height $height um exceeds $height_limit um"
    }
    set yn_contact [expr {($yn0 + $yn1) / 2.0}]
    set yp_contact [expr {($yp0 + $yp1) / 2.0}]

    # Gate placement and net checks
    set outputs {}
    foreach gate $gates {
        lappend outputs [lindex $gate 1]
    }
    set placed {}
    set x [expr {$margin + $overhang}]
    set index 0
    foreach gate $gates {
        lassign $gate type output inputs
        set topology [::nantic::emit::gate_nets $type $index]
        set count [dict get $topology inputs]
        if {[llength $inputs] != $count} {
            error "gate $index ($type) has [llength $inputs] inputs, $count expected"
        }
        set contacts {}
        for {set contact 0} {$contact <= $count} {incr contact} {
            lappend contacts [expr {$x + $contact * $pitch}]
        }
        set local_inputs 0
        foreach input $inputs {
            if {![regexp {^trim[0-2]$} $input]} {
                if {[lsearch -exact $outputs $input] != $index - 1} {
                    error "gate $index ($type): input $input must come from the gate just left of it"
                }
                incr local_inputs
            }
        }
        if {$local_inputs > 1} {
            error "gate $index ($type) has $local_inputs inputs from other gates, at most 1 can be routed"
        }
        if {![regexp {^enb?[1-7]$} $output]} {
            set next [lindex $gates [expr {$index + 1}]]
            if {$output ni [lindex $next 2]} {
                error "gate $index ($type): inner net $output must feed the gate just right of it"
            }
        }
        lappend placed [dict create type $type output $output inputs $inputs \
            topology $topology contacts $contacts]
        set x [expr {[lindex $contacts end] + 2 * $overhang + $island_space}]
        incr index
    }
    set width [snap [expr {$x - $island_space - $overhang + $margin}]]

    # Rails and taps
    set x1 $X0
    set x2 [expr {$X0 + $width}]
    tap psd psc $x1 $x2 [expr {$Y0 + $vss_centre}] [expr {$Y0 + $vss_tap}]
    tap nsd nsc $x1 $x2 [expr {$Y0 + $vdd_centre}] [expr {$Y0 + $vdd_tap}]
    ::paint::rect nwell $x1 [expr {$Y0 + $yp0 - [::paint::rule nwell_enclosure]}] \
        $x2 [expr {$Y0 + $vdd_tap + 0.165 + max(0.18, [::paint::rule tap_enclosure])}]

    # Input tracks
    set trim {}
    foreach track $tracks {
        ::paint::rect wire3 $x1 [expr {$Y0 + $track - 0.165}] $x2 [expr {$Y0 + $track + 0.165}]
        lappend trim [snap [expr {$Y0 + $track}]]
    }

    # Gates
    set enb {}
    set en {}
    set previous_output {}
    foreach gate $placed {
        set contacts [lmap contact [dict get $gate contacts] {expr {$X0 + $contact}}]
        set rows [dict get $gate topology rows]
        set output_x [lindex $contacts end]
        set left [expr {[lindex $contacts 0] - $overhang}]
        set right [expr {$output_x + $overhang}]

        # Diffusion and contacts
        foreach row {n p} diffusion {ndiff pdiff} contact_type {ndc pdc} \
                bottom [list $yn0 $yp0] top [list $yn1 $yp1] {
            set y0 [expr {$Y0 + $bottom}]
            set y1 [expr {$Y0 + $top}]
            ::paint::rect $diffusion $left $y0 $right $y1
            set nets [dict get $rows $row]
            set shared {}
            set last [expr {[llength $nets] - 1}]
            for {set position 0} {$position <= $last} {incr position} {
                set net [lindex $nets $position]
                set contact_x [lindex $contacts $position]
                ::paint::dcontact $contact_type $contact_x [expr {$y0 + $enclosure}] [expr {$y1 - $enclosure}]
                switch -exact -- $net {
                    VSS {
                        ::paint::rect local [expr {$contact_x - $half}] [expr {$Y0 + $vss_tap}] \
                            [expr {$contact_x + $half}] [expr {$y0 + $enclosure}]
                    }
                    VDD {
                        ::paint::rect local [expr {$contact_x - $half}] [expr {$y1 - $enclosure}] \
                            [expr {$contact_x + $half}] [expr {$Y0 + $vdd_tap}]
                    }
                    Y {
                        if {$position != $last} {
                            lappend shared $contact_x
                        }
                    }
                    default {
                        # a node between series devices connects nothing else
                        ::paint::pad local $contact_x [expr {($y0 + $y1) / 2.0}]
                    }
                }
            }

            # Parallel outputs strapped in the gap
            if {[llength $shared]} {
                set strap [expr {$Y0 + ($row eq "n" ? $strap_n : $strap_p)}]
                set edge [expr {$row eq "n" ? $y1 - $enclosure : $y0 + $enclosure}]
                foreach contact_x $shared {
                    ::paint::rect local [expr {$contact_x - $half}] $edge \
                        [expr {$contact_x + $half}] $strap
                }
                ::paint::rect local [expr {[lindex $shared 0] - $half}] [expr {$strap - $half}] \
                    [expr {$output_x + $half}] [expr {$strap + $half}]
            }
        }

        # Output column
        ::paint::rect local [expr {$output_x - $half}] [expr {$Y0 + $yn1 - $enclosure}] \
            [expr {$output_x + $half}] [expr {$Y0 + $yp0 + $enclosure}]

        # Input polys
        set column 1
        foreach input [dict get $gate inputs] {
            set poly_x [expr {[lindex $contacts $column] - $pitch / 2.0}]
            ::paint::rect poly [expr {$poly_x - $length / 2.0}] [expr {$Y0 + $yn0 - $endcap}] \
                [expr {$poly_x + $length / 2.0}] [expr {$Y0 + $yp1 + $endcap}]
            if {[regexp {^trim([0-2])$} $input -> bit]} {
                stack $poly_x [expr {$Y0 + [lindex $tracks $bit]}]
            } else {
                set y [expr {$Y0 + $local}]
                ::paint::pcontact $poly_x $y
                ::paint::rect local [expr {$previous_output - $half}] [expr {$y - $half}] \
                    [expr {$poly_x + $half}] [expr {$y + $half}]
            }
            incr column
        }

        # Outputs on metal2
        set output [dict get $gate output]
        if {[regexp {^enb([1-7])$} $output -> slice]} {
            set y [expr {$Y0 + $yp_contact}]
            ::paint::crect cut1 $output_x $y [lindex [::paint::rule cut1] 0] [lindex [::paint::rule cut1] 0]
            ::paint::pad local $output_x $y
            ::paint::pad wire1 $output_x $y
            ::paint::cut2 $output_x $y 0
            ::paint::rect wire2 [expr {$output_x - 0.13}] [expr {$y - 0.16}] \
                [expr {$output_x + 0.13}] [expr {$Y0 + $height}]
            lappend enb $slice [snap $output_x]
        } elseif {[regexp {^en([1-7])$} $output -> slice]} {
            set y [expr {$Y0 + $yn_contact}]
            ::paint::crect cut1 $output_x $y [lindex [::paint::rule cut1] 0] [lindex [::paint::rule cut1] 0]
            ::paint::pad local $output_x $y
            ::paint::pad wire1 $output_x $y
            ::paint::cut2 $output_x $y 0
            ::paint::rect wire2 [expr {$output_x - 0.13}] $Y0 \
                [expr {$output_x + 0.13}] [expr {$y + 0.16}]
            lappend en $slice [snap $output_x]
        }
        set previous_output $output_x
    }

    return [dict create width $width height $height trim $trim track_width 0.33 \
        enb [lsort -stride 2 -integer $enb] en [lsort -stride 2 -integer $en] \
        vdd [list [snap [expr {$Y0 + $height - 0.48}]] [snap [expr {$Y0 + $height}]]] \
        vss [list [snap $Y0] [snap [expr {$Y0 + 0.48}]]]]
}
