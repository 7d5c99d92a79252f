# Magic generator of the amplifier layout: magic -dnull -noconsole -rcfile RC layout/invamp.tcl KIT OUTPUT.gds

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic
source [file join $root layout paint.tcl]
if {[info commands ::invamp_layout::decoder] eq ""} {
    source [file join $root layout decoder.tcl]
}

namespace eval ::invamp_layout {
    # Plan of the slice array, the same on both kits: contacted diffusion
    # between gates, the least gap between the series gates of a strip, the
    # region between the strips (at least) and the pitch of the enable tracks.
    # The rules that they must meet come from the kit's table (layout/paint.tcl).
    variable contact_width 0.40
    variable series_gap 0.25
    variable middle 1.0
    variable track_pitch 0.5
}

# Gap between the series gates of a strip. Where the two devices of a strip
# differ in width, the wider one keeps its full width for the diffusion
# extension past its gate, and the step keeps the poly spacing from the
# narrower gate, so the gap grows.
proc ::invamp_layout::gap {widths} {
    variable series_gap
    foreach {degeneration input} $widths {
        if {abs($degeneration - $input) > 1e-9} {
            return [expr {max($series_gap, [paint::rule diffusion_extension] \
                + [paint::rule poly_diffusion_space] + 0.005)}]
        }
    }
    return $series_gap
}

# Position of the width step between the two gates, for gates whose facing
# edges are at x_degeneration and x_input
proc ::invamp_layout::step {x_degeneration x_input direction w_degeneration w_input} {
    set diffusion_extension [paint::rule diffusion_extension]
    if {$w_degeneration > $w_input + 1e-9} {
        return [expr {$x_degeneration + $direction * $diffusion_extension}]
    }
    if {$w_input > $w_degeneration + 1e-9} {
        return [expr {$x_input - $direction * $diffusion_extension}]
    }
    return [expr {($x_degeneration + $x_input) / 2.0}]
}

# Contact column with its local strip, a cut1 strip and its wire1 stub
proc ::invamp_layout::stub {type x y1 y2} {
    set inset [paint::rule contact_enclosure]
    lassign [paint::rule cut1] cut lower upper
    set c0 [expr {$y1 + $inset}]
    set c1 [expr {$y2 - $inset}]
    paint::dcontact $type $x $c0 $c1
    set end [paint::rule local_end]
    paint::rect local [expr {$x - [lindex $lower 0] / 2.0}] [expr {$c0 - $end}] \
        [expr {$x + [lindex $lower 0] / 2.0}] [expr {$c1 + $end}]
    paint::rect cut1 [expr {$x - $cut / 2.0}] $c0 [expr {$x + $cut / 2.0}] $c1
    paint::rect wire1 [expr {$x - [lindex $upper 0] / 2.0}] $y1 [expr {$x + [lindex $upper 0] / 2.0}] $y2
}

# Gate poly with its contact at ypc, vertical pad
proc ::invamp_layout::enable_gate {x length y1 y2 ypc} {
    paint::rect poly [expr {$x - $length / 2.0}] [expr {min($y1, $ypc)}] \
        [expr {$x + $length / 2.0}] [expr {max($y2, $ypc)}]
    paint::pcontact $x $ypc
}

# Every device of a strip carries a contact column across its width, with the
# kit's diffusion enclosure on both sides; the generator draws no dogbone, so a
# narrower device is refused here instead of failing DRC
proc ::invamp_layout::check_widths {devices} {
    set least [expr {[paint::rule contact] + 2 * [paint::rule contact_enclosure]}]
    foreach name {bp p n bn} {
        set width [dict get $devices $name w]
        if {$width < $least - 1e-9} {
            error "device $name is $width um wide, narrower than the [format %.3g $least] um that a contact column needs on [set paint::kit]"
        }
    }
}

proc ::invamp_layout::draw {kit folder} {
    variable contact_width
    variable middle
    variable track_pitch

    set drawn [::nantic::emit::drawn $kit $folder]
    set devices [dict get $drawn devices]
    check_widths $devices
    set order [dict get $drawn order]
    set fingers [llength $order]
    set wn [dict get $devices n w]
    set wp [dict get $devices p w]
    set wbn [dict get $devices bn w]
    set wbp [dict get $devices bp w]
    set lin_p [dict get $devices p l]
    set lin_n [dict get $devices n l]
    if {[dict get $drawn disabled_gates] ne "connected"} {
        error "the layout draws input gates connected to IN only, not '[dict get $drawn disabled_gates]'"
    }
    set ldeg_p [dict get $devices bp l]
    set ldeg_n [dict get $devices bn l]
    set endcap [paint::rule gate_endcap]
    # Each strip puts its degeneration gate next to the supply column and its
    # input gate next to the OUT column, so where the lengths of the strips
    # differ, the shorter strip takes the difference in the diffusion between
    # its gates, not at OUT.
    set series_gap [gap [list $wbn $wn $wbp $wp]]
    set span [expr {max($ldeg_p + $lin_p, $ldeg_n + $lin_n) + $series_gap}]
    set pitch [expr {$contact_width + $span}]

    # rows; the region between the strips holds the input poly bus, which is
    # wide enough for a poly contact and keeps the poly spacing from the ends
    # of the degeneration gates
    set bus [expr {[paint::rule contact] + 2 * [paint::rule pc_enclosure]}]
    set middle [expr {max($middle, 2 * ($endcap + [paint::rule poly_space]) + $bus)}]
    set n_strip [expr {max($wn, $wbn)}]
    set p_strip [expr {max($wp, $wbp)}]
    set yn0 0.0
    set yn1 $n_strip
    set ym [expr {$yn1 + $middle / 2.0}]
    set yp0 [expr {$yn1 + $middle}]
    set yp1 [expr {$yp0 + $p_strip}]
    set y_enb_pc [expr {$yp1 + 0.45}]
    set y_en_pc [expr {$yn0 - 0.45}]

    # decoder at the left, between the track bundles, drawn once to learn its
    # size and then erased. Over narrow strips the enable tracks clear its top.
    set decoder [::invamp_layout::decoder $drawn 0 0]
    paint::area -1000 -1000 1000 1000
    magic::erase
    set decoder_x [expr {-2.3 - [dict get $decoder width]}]
    set decoder_y [expr {$yn0 - 0.5}]
    set y_enb0 [expr {max($yp1 + 0.9, $decoder_y + [dict get $decoder height] + 0.4)}]
    set tracks 8
    for {set k 0} {$k < $tracks} {incr k} {
        lappend y_enb [expr {$y_enb0 + $k * $track_pitch}]
        lappend y_en [expr {$yn0 - 0.9 - $k * $track_pitch}]
    }
    set y_vdd [expr {[lindex $y_enb end] + 0.75}]
    set y_vss [expr {[lindex $y_en end] - 0.75}]

    set x_last [expr {$fingers * $pitch}]
    set x_right [expr {$x_last + 1.2}]
    set x_right2 [expr {$x_right + 0.8}]

    set decoder [::invamp_layout::decoder $drawn $decoder_x $decoder_y]
    set x_left [expr {$decoder_x - 0.5}]

    # diffusion strips, each device at its own width and length
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set xc [expr {$finger * $pitch}]
        set mirrored [expr {$finger % 2}]
        set direction [expr {$mirrored ? -1 : 1}]
        set supply_x [expr {$mirrored ? $xc + $pitch : $xc}]
        set out_x [expr {$mirrored ? $xc : $xc + $pitch}]
        set slice [lindex $order $finger]
        set gates {}
        foreach strip {p n} ldeg [list $ldeg_p $ldeg_n] lin [list $lin_p $lin_n] \
                wdeg [list $wbp $wbn] win [list $wp $wn] diffusion {pdiff ndiff} {
            set xg_deg [expr {$supply_x + $direction * ($contact_width / 2.0 + $ldeg / 2.0)}]
            set xg_in [expr {$out_x - $direction * ($contact_width / 2.0 + $lin / 2.0)}]
            set x_deg_edge [expr {$supply_x + $direction * ($contact_width / 2.0 + $ldeg)}]
            set x_in_edge [expr {$out_x - $direction * ($contact_width / 2.0 + $lin)}]
            set x_step [step $x_deg_edge $x_in_edge $direction $wdeg $win]
            if {$strip eq "p"} {
                set y_deg [list $yp0 [expr {$yp0 + $wdeg}]]
                set y_in [list $yp0 [expr {$yp0 + $win}]]
                set y_gate [list [expr {$yp0 - $endcap}] [expr {$yp0 + $wdeg + $endcap}] $y_enb_pc]
                set y_input [list $ym [expr {$yp0 + $win + $endcap}]]
            } else {
                set y_deg [list [expr {$yn1 - $wdeg}] $yn1]
                set y_in [list [expr {$yn1 - $win}] $yn1]
                set y_gate [list [expr {$yn1 - $wdeg - $endcap}] [expr {$yn1 + $endcap}] $y_en_pc]
                set y_input [list [expr {$yn1 - $win - $endcap}] $ym]
            }
            # degeneration side and input side of the strip
            paint::rect $diffusion [expr {$supply_x - $direction * $contact_width / 2.0}] [lindex $y_deg 0] \
                $x_step [lindex $y_deg 1]
            paint::rect $diffusion $x_step [lindex $y_in 0] \
                [expr {$out_x + $direction * $contact_width / 2.0}] [lindex $y_in 1]
            # gates; the input gates of both strips reach the poly bus
            enable_gate $xg_deg $ldeg {*}$y_gate
            paint::rect poly [expr {$xg_in - $lin / 2.0}] [lindex $y_input 0] \
                [expr {$xg_in + $lin / 2.0}] [lindex $y_input 1]
            dict set gates $strip $xg_deg
            lappend in_edges [expr {$xg_in - $lin / 2.0}] [expr {$xg_in + $lin / 2.0}]
        }
        dict set gate_x $finger [list [dict get $gates p] [dict get $gates n] $slice]
    }

    # contact columns: even ones are supply, odd ones are OUT. The OUT and VDD
    # buses move towards the middle of a narrow p strip to keep their spacing,
    # and the VSS bus to the middle of a narrow n strip, away from the input bus.
    set inset [expr {min(1.0, $p_strip / 2.0 - 0.37)}]
    set out_bus_y [expr {$yp0 + $inset}]
    set vdd_bus_y [expr {$yp1 - $inset}]
    set vss_bus_y [expr {$yn0 + min(0.5, $n_strip / 2.0)}]
    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {$column * $pitch}]
        if {$column % 2 == 0} {
            stub pdc $x $yp0 [expr {$yp0 + $wbp}]
            stub ndc $x [expr {$yn1 - $wbn}] $yn1
            paint::cut2 $x $vdd_bus_y
            paint::cut2 $x $vss_bus_y
            # supply straps to the rails
            paint::rect wire2 [expr {$x - 0.1}] $vdd_bus_y [expr {$x + 0.1}] $y_vdd
            paint::cut2 $x $y_vdd
            paint::rect wire2 [expr {$x - 0.1}] $y_vss [expr {$x + 0.1}] $vss_bus_y
            paint::cut2 $x $y_vss
            # input contacts on the poly bus
            if {$column > 0 && $column < $fingers} {
                paint::crect pc $x $ym [paint::rule contact] [paint::rule contact]
                paint::cut1 $x $ym
                paint::pad local $x $ym
                paint::pad wire1 $x $ym
                paint::cut2 $x $ym
            }
        } else {
            stub pdc $x $yp0 [expr {$yp0 + $wp}]
            stub ndc $x [expr {$yn1 - $wn}] $yn1
            paint::rect wire1 [expr {$x - 0.145}] [expr {$yn1 - $wn}] [expr {$x + 0.145}] [expr {$yp0 + $wp}]
            paint::cut2 $x $out_bus_y
        }
    }

    # input poly bus and wire2 buses
    set x_in0 [tcl::mathfunc::min {*}$in_edges]
    set x_in1 [tcl::mathfunc::max {*}$in_edges]
    paint::rect poly $x_in0 [expr {$ym - $bus / 2.0}] $x_in1 [expr {$ym + $bus / 2.0}]
    paint::rect wire2 -0.2 [expr {$ym - 0.2}] [expr {$x_last + 0.2}] [expr {$ym + 0.2}]
    paint::rect wire2 -0.2 [expr {$out_bus_y - 0.25}] [expr {$x_last + 0.2}] [expr {$out_bus_y + 0.25}]
    paint::rect wire2 -1.0 [expr {$vdd_bus_y - 0.25}] [expr {$x_last + 0.2}] [expr {$vdd_bus_y + 0.25}]
    paint::rect wire2 -1.0 [expr {$vss_bus_y - 0.2}] [expr {$x_last + 0.2}] [expr {$vss_bus_y + 0.2}]

    # enable tracks, track 0 is the base slice (VSS on ENB, VDD on EN)
    for {set k 0} {$k < $tracks} {incr k} {
        set x_end [expr {$k == 0 ? $x_right2 + 0.3 : $x_last + 0.3}]
        set x_start [expr {$k == 0 ? -0.6 : $x_left}]
        paint::rect wire1 $x_start [expr {[lindex $y_enb $k] - 0.145}] $x_end [expr {[lindex $y_enb $k] + 0.145}]
        paint::rect wire1 $x_start [expr {[lindex $y_en $k] - 0.145}] $x_end [expr {[lindex $y_en $k] + 0.145}]
    }
    dict for {finger entry} $gate_x {
        lassign $entry xp xn slice
        set ytop [lindex $y_enb $slice]
        set ybottom [lindex $y_en $slice]
        set half [expr {max(0.17, [paint::rule local_width]) / 2.0}]
        paint::rect local [expr {$xp - $half}] $y_enb_pc [expr {$xp + $half}] $ytop
        paint::cut1 $xp $ytop 0
        paint::rect local [expr {$xn - $half}] $ybottom [expr {$xn + $half}] $y_en_pc
        paint::cut1 $xn $ybottom 0
    }

    # base slice ties at the right end, on metal3
    paint::cut2 $x_right [lindex $y_enb 0]
    paint::pad wire2 $x_right [lindex $y_enb 0]
    paint::cut3 $x_right [lindex $y_enb 0]
    paint::rect wire3 [expr {$x_right - 0.15}] $y_vss [expr {$x_right + 0.15}] [lindex $y_enb 0]
    paint::cut3 $x_right $y_vss
    paint::pad wire2 $x_right $y_vss
    paint::cut2 $x_right $y_vss
    paint::cut2 $x_right2 [lindex $y_en 0]
    paint::pad wire2 $x_right2 [lindex $y_en 0]
    paint::cut3 $x_right2 [lindex $y_en 0]
    paint::rect wire3 [expr {$x_right2 - 0.15}] [lindex $y_en 0] [expr {$x_right2 + 0.15}] $y_vdd
    paint::cut3 $x_right2 $y_vdd
    paint::pad wire2 $x_right2 $y_vdd
    paint::cut2 $x_right2 $y_vdd

    # decoder outputs to their tracks
    dict for {k x} [dict get $decoder enb] {
        set y0 [expr {$decoder_y + [dict get $decoder height]}]
        paint::rect wire2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] [lindex $y_enb $k]
        paint::cut2 $x [lindex $y_enb $k] 0
    }
    dict for {k x} [dict get $decoder en] {
        paint::rect wire2 [expr {$x - 0.1}] [lindex $y_en $k] [expr {$x + 0.1}] $decoder_y
        paint::cut2 $x [lindex $y_en $k] 0
    }

    # decoder supplies to the buses
    lassign [dict get $decoder vdd] rail0 rail1
    set x_jog -1.0
    paint::rect wire1 [expr {$decoder_x + [dict get $decoder width] - 0.1}] $rail0 [expr {$x_jog + 0.145}] $rail1
    paint::rect wire1 [expr {$x_jog - 0.145}] $rail0 [expr {$x_jog + 0.145}] $vdd_bus_y
    paint::cut2 $x_jog $vdd_bus_y 0
    lassign [dict get $decoder vss] rail0 rail1
    paint::rect wire1 [expr {$decoder_x + [dict get $decoder width] - 0.1}] $rail0 [expr {$x_jog + 0.145}] $rail1
    paint::rect wire1 [expr {$x_jog - 0.145}] $vss_bus_y [expr {$x_jog + 0.145}] $rail1
    paint::cut2 $x_jog $vss_bus_y 0

    # wells, taps and rails
    set x_tap0 [expr {-0.6}]
    set x_tap1 [expr {$x_last + 0.6}]
    paint::rect nwell -0.8 [expr {$yp0 - [paint::rule nwell_enclosure]}] [expr {$x_last + 0.8}] [expr {$y_vdd + 0.45}]
    tap nsubdiff nsc $x_tap0 $x_tap1 $y_vdd $y_vdd
    tap psubdiff psc $x_tap0 $x_tap1 $y_vss $y_vss

    # ports
    paint::port VDD wire1 $x_left [expr {$y_vdd - 0.25}] [expr {$x_right2 + 0.4}] [expr {$y_vdd + 0.25}] 6 power
    paint::port VSS wire1 $x_left [expr {$y_vss - 0.25}] [expr {$x_right2 + 0.4}] [expr {$y_vss + 0.25}] 7 ground
    paint::port IN wire2 -0.2 [expr {$ym - 0.2}] 0.4 [expr {$ym + 0.2}] 1 signal input
    paint::port OUT wire2 -0.2 [expr {$out_bus_y - 0.25}] 0.4 [expr {$out_bus_y + 0.25}] 2 signal output
    set width [dict get $decoder track_width]
    foreach name {TRIM0 TRIM1 TRIM2} y [dict get $decoder trim] index {3 4 5} {
        paint::port $name wire3 $decoder_x [expr {$y - $width / 2.0}] [expr {$decoder_x + 0.5}] \
            [expr {$y + $width / 2.0}] $index signal input
    }
}

proc ::invamp_layout::main {kit output} {
    paint::use $kit
    magic::drc off
    magic::cellname rename (UNNAMED) invamp
    draw $kit [file dirname [file normalize $output]]
    magic::select top cell
    magic::save [file rootname $output].mag
    magic::gds write $output
    # hand-over abstract: pins, and everything else as obstruction
    set lef [file rootname $output].lef
    magic::lef write $lef -hide
    set handle [open $lef]
    set text [read $handle]
    close $handle
    set handle [open $lef w]
    puts -nonewline $handle "# invamp abstract, written by layout/invamp.tcl with Magic's lef write -hide\n$text"
    close $handle
    magic::drc on
    magic::drc style drc(full)
    lassign [paint::drc_report] count lines
    puts "DRC errors: $count"
    foreach line $lines { puts "  $line" }
}

if {[info commands ::magic::box] ne "" && [info exists argv] && [llength $argv] >= 2} {
    if {[catch {::invamp_layout::main [lindex $argv end-1] [lindex $argv end]} message]} {
        puts stderr "layout failed: $message\n$::errorInfo"
        exit 1
    }
    quit -noprompt
}
