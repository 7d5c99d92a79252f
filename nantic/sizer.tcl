# Sizer of the degenerated inverter amplifier, from the gm/ID tables
#
# One finger is solved at its auto-zeroed trip point (IN = OUT, equal branch
# currents, degeneration drops at the sources with body effect) by nested
# bisection on table lookups. Its small-signal values give the gain of
# equation 4.9 of The Fully Differential Sigma Delta Modulator for Biomedical
# Audio Front-End Circuit (section 4.3) and the effective transconductance
# Gm = |Av| / Rout; the node capacitance counts every finger, enabled or not.

namespace eval ::nantic::sizer {
    variable iterations 32
    variable drop_limit 0.2
    variable tables [dict create]
}

# Table of one device type at one corner and width (the reference width when
# empty), read once
proc ::nantic::sizer::table {kit type corner {width ""}} {
    variable tables
    if {![dict exists $tables $kit $type $corner $width]} {
        set name ""
        foreach device [nantic::char::devices $kit] {
            if {[dict get [nantic::char::device $kit $device] type] eq $type} {
                set name $device
            }
        }
        dict set tables $kit $type $corner $width \
            [nantic::table::read [nantic::table::path $kit $name $corner $width] $width]
    }
    return [dict get $tables $kit $type $corner $width]
}

# Table width of the amplifier's devices. The nMOS finger is narrow (1.7 um on
# SKY130, 0.6 to 1 um on SG13G2), where the kits give 11 to 26 % less current
# per width than at the reference width, most at ss_n40, so its tables are made
# at the finger's own width. The pMOS is read at the reference width: at 5.1 um
# on SKY130 and 2.4 um on SG13G2 its current per width lies within 1 % and 4 %
# of it.
proc ::nantic::sizer::table_width {sizes type} {
    if {$type eq "n"} {
        return [dict get $sizes input wn]
    }
    return ""
}

proc ::nantic::sizer::look {table column l vgs vds vsb} {
    return [nantic::table::lookup $table $column l $l vgs $vgs vds $vds vsb $vsb]
}

# Root of a decreasing function on [low, high] by bisection
proc ::nantic::sizer::bisect {command low high what} {
    variable iterations
    set at_low [{*}$command $low]
    set at_high [{*}$command $high]
    if {$at_low < 0 || $at_high > 0} {
        error "sizer: $what has no root between $low and $high V ([format %.3g $at_low] and [format %.3g $at_high])"
    }
    for {set step 0} {$step < $iterations} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$command $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Current of the input device minus that of its degeneration device, in A,
# with the input device's gate and drain at vnode from the source rail and the
# degeneration drop vdrop (magnitudes, so the same code serves both types)
proc ::nantic::sizer::branch_excess {table sizes type vnode vdrop} {
    set input [dict get $sizes input]
    set width [dict get $input [expr {$type eq "n" ? "wn" : "wp"}]]
    set overdrive [expr {$vnode - $vdrop}]
    set id_input [look $table id_w [dict get $input l_$type] $overdrive $overdrive $vdrop]
    set vdd [dict get $sizes vdd]
    set id_degeneration [look $table id_w [dict get $sizes degeneration l] $vdd $vdrop 0]
    return [expr {($id_input - $id_degeneration) * $width * 1e-6}]
}

# Degeneration drop of one branch at the node voltage vnode from its rail.
# Far from the trip point the drop can pass the top of the tables' VSB axis;
# it is held there, which keeps the sign of the current balance that the trip
# point search needs, and finger refuses a trip point with a drop held there.
proc ::nantic::sizer::drop {table sizes type vnode} {
    variable drop_limit
    set top [expr {min($drop_limit, $vnode - 0.05)}]
    set command [list ::nantic::sizer::branch_excess $table $sizes $type $vnode]
    if {[{*}$command $top] > 0} {
        return $top
    }
    return [bisect $command 0.0 $top "the $type degeneration drop at $vnode V"]
}

proc ::nantic::sizer::branch_current {table sizes type vnode} {
    set vdrop [drop $table $sizes $type $vnode]
    set input [dict get $sizes input]
    set width [dict get $input [expr {$type eq "n" ? "wn" : "wp"}]]
    set vdd [dict get $sizes vdd]
    return [expr {[look $table id_w [dict get $sizes degeneration l] $vdd $vdrop 0] * $width * 1e-6}]
}

# nMOS current minus pMOS current, rising with the trip voltage
proc ::nantic::sizer::imbalance {kit corner sizes vtrip} {
    set vdd [dict get $sizes vdd]
    set n [branch_current [table $kit n $corner [table_width $sizes n]] $sizes n $vtrip]
    set p [branch_current [table $kit p $corner [table_width $sizes p]] $sizes p [expr {$vdd - $vtrip}]]
    return [expr {$p - $n}]
}

# Gate and drain capacitance of a disabled input device, in F
#
# Its source floats until the input device carries only the leakage of the
# degeneration device that is off. The tables stop at VSB = 0.2 V, so the body
# bias of this weakly inverted device is taken there; it moves its capacitance
# little.
proc ::nantic::sizer::off_capacitance {table sizes type vnode} {
    set input [dict get $sizes input]
    set width [dict get $input [expr {$type eq "n" ? "wn" : "wp"}]]
    set length [dict get $input l_$type]
    set command [list apply {{table input_length degeneration_length vnode x} {
        set vsb [expr {min(0.2, $vnode - $x)}]
        set on [nantic::table::lookup $table id_w l $input_length vgs $x vds $x vsb $vsb]
        set off [nantic::table::lookup $table id_w l $degeneration_length vgs 0 vds [expr {$vnode - $x}] vsb 0]
        return [expr {$off - $on}]
    }} $table $length [dict get $sizes degeneration l] $vnode]
    # Where even a nearly closed input device outruns the leakage, the source
    # rises to within a few mV of the node.
    if {[{*}$command 0.005] < 0} {
        set x 0.005
    } else {
        set x [bisect $command 0.005 [expr {$vnode - 0.005}] "the floating source of a disabled $type finger"]
    }
    set vsb [expr {min(0.2, $vnode - $x)}]
    return [expr {([look $table cgg_w $length $x $x $vsb] + [look $table cdd_w $length $x $x $vsb]) * $width * 1e-6}]
}

# One finger at one corner: operating point, small-signal values, capacitance
proc ::nantic::sizer::finger {kit corner sizes} {
    set vdd [dict get $sizes vdd]
    set vtrip [bisect [list ::nantic::sizer::imbalance $kit $corner $sizes] 0.1 [expr {$vdd - 0.1}] \
        "the trip point at $corner"]
    set input [dict get $sizes input]
    set result [dict create vtrip $vtrip]
    set capacitance 0.0
    set off 0.0
    foreach type {n p} vnode [list $vtrip [expr {$vdd - $vtrip}]] width [list [dict get $input wn] [dict get $input wp]] {
        set table [table $kit $type $corner [table_width $sizes $type]]
        set length [dict get $input l_$type]
        set vdrop [drop $table $sizes $type $vnode]
        if {$vdrop >= $::nantic::sizer::drop_limit - 1e-9} {
            error "sizer: the $type degeneration drop at the trip point at $corner reaches the tables' top VSB of $::nantic::sizer::drop_limit V"
        }
        set current [expr {[look $table id_w [dict get $sizes degeneration l] $vdd $vdrop 0] * $width * 1e-6}]
        set overdrive [expr {$vnode - $vdrop}]
        set gm [expr {[look $table gm_id $length $overdrive $overdrive $vdrop] * $current}]
        set ro [expr {[look $table gm_ro $length $overdrive $overdrive $vdrop] / $gm}]
        set rs [triode_resistance $table [dict get $sizes degeneration l] $vdd $vdrop $width]
        set capacitance [expr {$capacitance + ([look $table cgg_w $length $overdrive $overdrive $vdrop] \
            + [look $table cdd_w $length $overdrive $overdrive $vdrop]) * $width * 1e-6}]
        set off [expr {$off + [off_capacitance $table $sizes $type $vnode]}]
        dict set result $type [dict create drop $vdrop current $current gm $gm ro $ro rs $rs]
    }
    dict set result current [dict get $result n current]
    dict set result c_on $capacitance
    dict set result c_off $off
    return [dict merge $result [gain [dict get $result n] [dict get $result p]]]
}

# Resistance of a degeneration device in triode, from the slope of its current
# in VDS. Its drop is often under the 5 mV row, where the tables give no gm_id
# or gm_ro, so the slope is taken over 1 mV on either side instead.
proc ::nantic::sizer::triode_resistance {table length vgs vds width} {
    set low [expr {max(0.0, $vds - 0.001)}]
    set high [expr {$vds + 0.001}]
    set slope [expr {([look $table id_w $length $vgs $high 0] - [look $table id_w $length $vgs $low 0]) / ($high - $low)}]
    return [expr {1.0 / ($slope * $width * 1e-6)}]
}

# Equations 4.7 to 4.9 of The Fully Differential Sigma Delta Modulator for
# Biomedical Audio Front-End Circuit, with Rout the two branch output
# resistances in parallel
proc ::nantic::sizer::gain {n p} {
    foreach side {n p} {
        dict with $side {
            set rbranch_$side [expr {$ro + $rs * (1 + $gm * $ro)}]
        }
    }
    set av 0.0
    foreach side {n p} other {p n} {
        set values [set $side]
        set rother [set rbranch_$other]
        dict with values {
            set av [expr {$av - $gm * $ro * $rother / ($rs * (1 + $gm * $ro) + $ro + $rother)}]
        }
    }
    set rout [expr {$rbranch_n * $rbranch_p / ($rbranch_n + $rbranch_p)}]
    return [dict create av $av rout $rout gm_effective [expr {abs($av) / $rout}] \
        gain_db [expr {20 * log10(abs($av))}]]
}

# Output swing of equation 4.14 at the finger's drops
proc ::nantic::sizer::swing {finger vdd} {
    set worst [expr {max([dict get $finger n drop], [dict get $finger p drop])}]
    return [expr {2 * ($vdd / 2.0 - $worst)}]
}

# Figures of one code: enabled fingers and all fingers of the array
proc ::nantic::sizer::code_figures {finger sizes enabled total} {
    set load [expr {[dict get $sizes load_pf] * 1e-12 + [dict get $sizes wiring_ff] * 1e-15}]
    set c_device [expr {$enabled * [dict get $finger c_on] + ($total - $enabled) * [dict get $finger c_off]}]
    set c_node [expr {$load + $c_device}]
    set gm [expr {$enabled * [dict get $finger gm_effective]}]
    return [dict create c_node $c_node c_device $c_device gm $gm \
        gm_input [expr {$enabled * ([dict get $finger n gm] + [dict get $finger p gm])}] \
        idd_ua [expr {$enabled * [dict get $finger current] * 1e6}] \
        ugf_mhz [expr {$gm / (2 * acos(-1) * $c_node) / 1e6}] \
        gain_db [dict get $finger gain_db]]
}

# Predicted results of every code of a ladder at one corner, for the trim choice
proc ::nantic::sizer::code_results {finger sizes ladder} {
    set total [lindex $ladder end]
    set results {}
    set code 0
    foreach enabled $ladder {
        set figures [code_figures $finger $sizes $enabled $total]
        lappend results [dict merge [dict create code $code] $figures]
        incr code
    }
    return $results
}

# Ladder of eight enabled finger counts from the smallest to the whole array.
# Steps follow t^bend between the ends, so a bend above 1 makes them finer at
# the bottom, where the hot corners have their narrow windows.
proc ::nantic::sizer::ladder {bottom top bend} {
    set ladder {}
    set previous 0
    for {set code 0} {$code < 8} {incr code} {
        set fraction [expr {pow($code / 7.0, $bend)}]
        set fingers [expr {round($bottom * pow(double($top) / $bottom, $fraction))}]
        set fingers [expr {max($fingers, $previous + 1)}]
        lappend ladder $fingers
        set previous $fingers
    }
    if {[lindex $ladder end] != $top} {
        return {}
    }
    return $ladder
}

# Temperatures between the table corners at which an own row of the sign-off
# configuration holds the ugf or the current (at = {temp = [0, 75]})
proc ::nantic::sizer::mid_temperatures {config} {
    set temperatures {}
    dict for {name row} [nantic::spec::limits $config] {
        if {[dict get $row figure] ni {ac.ugf_mhz ac.idd_ua} || ![dict exists $row at]} {
            continue
        }
        if {![regexp {temp\s*=\s*\[([^\]]*)\]} [dict get $row at] -> listed]} {
            continue
        }
        foreach temperature [split $listed ,] {
            set temperature [string trim $temperature]
            if {![string is double -strict $temperature]} {
                error "sizer: row $name of $config has a temperature that is not a number: '$temperature'"
            }
            lappend temperatures $temperature
        }
    }
    return [lsort -real -unique $temperatures]
}

# Finger between two table corners of one process, at FRACTION of the way from
# COLD to HOT: currents and transconductances in log, the rest linear
proc ::nantic::sizer::between_fingers {cold hot fraction} {
    set finger [dict create]
    foreach key {current gm_effective} {
        dict set finger $key [expr {exp((1 - $fraction) * log([dict get $cold $key]) + $fraction * log([dict get $hot $key]))}]
    }
    foreach key {c_on c_off gain_db} {
        dict set finger $key [expr {(1 - $fraction) * [dict get $cold $key] + $fraction * [dict get $hot $key]}]
    }
    foreach type {n p} {
        dict set finger $type gm [expr {exp((1 - $fraction) * log([dict get $cold $type gm]) \
            + $fraction * log([dict get $hot $type gm]))}]
    }
    return $finger
}

# Fingers at the mid temperatures of every process, named like corners (ff_75)
proc ::nantic::sizer::mid_fingers {fingers temperatures} {
    set table_temperatures [lsort -real $::nantic::char::temperatures]
    set mids [dict create]
    foreach temperature $temperatures {
        set cold ""
        foreach candidate $table_temperatures {
            if {$candidate <= $temperature} {
                set cold $candidate
            }
        }
        set hot ""
        foreach candidate [lreverse $table_temperatures] {
            if {$candidate >= $temperature} {
                set hot $candidate
            }
        }
        if {$cold eq "" || $hot eq ""} {
            error "sizer: $temperature C lies outside the tables' temperatures [join $table_temperatures {, }] C"
        }
        if {$cold == $hot} {
            continue
        }
        set fraction [expr {double($temperature - $cold) / ($hot - $cold)}]
        foreach process $::nantic::char::processes {
            set name [nantic::char::corner_name $process [expr {round($temperature)}]]
            dict set mids $name [between_fingers [dict get $fingers [nantic::char::corner_name $process $cold]] \
                [dict get $fingers [nantic::char::corner_name $process $hot]] $fraction]
        }
    }
    return $mids
}

# Smallest margin of the best code at every corner and mid-temperature point,
# and the guarantee for a die between corners: a window as narrow as the
# narrowest one seen at a table corner still holds a code with margin
# ln(window / step) / 2 around every step.
proc ::nantic::sizer::score {fingers sizes ladder limits {mids {}}} {
    set worst Inf
    set corners [dict create]
    set narrowest Inf
    set met 0
    dict for {corner finger} [dict merge $fingers $mids] {
        set choice [nantic::trim::pick [code_results $finger $sizes $ladder] \
            -ugf_min [dict get $limits ugf_min] -idd_max [dict get $limits idd_max]]
        dict set corners $corner $choice
        set worst [expr {min($worst, [dict get $choice smallest])}]
        incr met [dict get $choice meets]
        if {[dict exists $mids $corner]} {
            continue
        }

        # window in fingers, from the figures of the whole array enabled
        set all [code_figures $finger $sizes [lindex $ladder end] [lindex $ladder end]]
        set per_finger_ugf [expr {[dict get $all ugf_mhz] / [lindex $ladder end]}]
        set per_finger_idd [expr {[dict get $all idd_ua] / [lindex $ladder end]}]
        set window [expr {([dict get $limits idd_max] / $per_finger_idd) \
            / ([dict get $limits ugf_min] / $per_finger_ugf)}]
        set narrowest [expr {min($narrowest, $window)}]
    }
    set between Inf
    foreach lower [lrange $ladder 0 end-1] upper [lrange $ladder 1 end] {
        set between [expr {min($between, log($narrowest / (double($upper) / $lower)) / 2)}]
    }
    return [dict create smallest [expr {min($worst, $between)}] corners_smallest $worst \
        between $between narrowest $narrowest met $met corners $corners]
}

# Ranking key of a candidate: the gain row first, then the number of corners
# met, and only then the smallest margin, so that a corner out of reach does
# not pull the others down with it. A smaller array wins a full tie.
proc ::nantic::sizer::rank {gain_ok score top} {
    return [list $gain_ok [dict get $score met] [dict get $score smallest] [expr {-$top}]]
}

# Finger order along the row: pairs of a slice stand mirrored about the centre,
# and the one odd finger of each odd slice sits in the middle, largest slices
# nearest the centre.
proc ::nantic::sizer::finger_order {slices} {
    set singles {}
    set pairs {}
    set slice 0
    foreach count $slices {
        if {$count % 2} {
            lappend singles [list $slice $count]
        }
        for {set pair 0} {$pair < $count / 2} {incr pair} {
            lappend pairs [list $slice $count $pair]
        }
        incr slice
    }

    # middle block: alternate around its centre
    set singles [lsort -integer -decreasing -index 1 [lsort -integer -index 0 $singles]]
    set middle {}
    set side 0
    foreach single $singles {
        if {$side} {
            set middle [linsert $middle 0 [lindex $single 0]]
        } else {
            lappend middle [lindex $single 0]
        }
        set side [expr {!$side}]
    }

    # pairs outward from the middle, round-robin over the slices
    set pairs [lsort -integer -index 2 [lsort -integer -decreasing -index 1 [lsort -integer -index 0 $pairs]]]
    set left {}
    set right {}
    foreach pair $pairs {
        set left [linsert $left 0 [lindex $pair 0]]
        lappend right [lindex $pair 0]
    }
    return [concat $left $middle $right]
}

# Limits of the specification that the sizer aims at
proc ::nantic::sizer::limits {path} {
    set rows [nantic::spec::limits $path]
    return [dict create ugf_min [dict get $rows ugf min] idd_max [dict get $rows supply_current max] \
        gain_min [dict get $rows dc_gain min]]
}

# Sizes of one candidate in the form the finger solve takes
proc ::nantic::sizer::candidate {kit design length_n length_p ratio degeneration} {
    set wn [dict get $design finger wn]
    return [dict create vdd [dict get [nantic::kit::get $kit] vdd] \
        input [dict create l_n $length_n l_p $length_p wn $wn wp [expr {$ratio * $wn}]] \
        degeneration [dict create l $degeneration] \
        load_pf [dict get $design load_pf] wiring_ff [dict get $design wiring_ff]]
}

# Joint search of input length, pMOS ratio, degeneration length and ladder.
# A candidate whose predicted gain misses the gain row anywhere only wins when
# no candidate meets it, and then the most corners met wins (rank). The best
# design is returned even when its margins are negative, so that a weak design
# reaches sign-off and fails there in plain view.
proc ::nantic::sizer::size {kit design limits {report stdout} {temperatures {}}} {
    set corners [nantic::char::corners]
    set search [dict get $design search]

    # Interpolation in L between the tabulated lengths is too coarse for
    # sizing (see doc/characteriser.md), so only tabulated lengths are searched.
    foreach type {n p} {
        set lengths [dict get [table $kit $type [lindex $corners 0]] axes l]
        foreach length [concat [dict get $search l_$type] [dict get $search degeneration]] {
            if {[lsearch -exact -real $lengths $length] < 0} {
                error "sizer: length $length um is not one of the tabulated lengths [join $lengths {, }] um"
            }
        }
    }
    set best {}
    foreach {length_n length_p} [pairs [dict get $search l_n] [dict get $search l_p]] {
        foreach ratio [dict get $search ratio] {
            foreach degeneration [dict get $search degeneration] {
                set sizes [candidate $kit $design $length_n $length_p $ratio $degeneration]
                set fingers [dict create]
                foreach corner $corners {
                    dict set fingers $corner [finger $kit $corner $sizes]
                }
                set gain Inf
                dict for {corner finger} $fingers {
                    set gain [expr {min($gain, [dict get $finger gain_db])}]
                }
                set gain_ok [expr {$gain >= [dict get $limits gain_min]}]
                set mids [mid_fingers $fingers $temperatures]

                foreach bottom [dict get $search bottom] {
                    foreach top [dict get $search top] {
                        foreach bend [dict get $search bend] {
                            set ladder [ladder $bottom $top $bend]
                            if {$ladder eq ""} {
                                continue
                            }
                            set score [score $fingers $sizes $ladder $limits $mids]
                            set key [rank $gain_ok $score $top]
                            if {$best eq "" || [better $key [dict get $best key]]} {
                                set best [dict create key $key sizes $sizes ladder $ladder \
                                    score $score fingers $fingers gain_db $gain \
                                    chosen [dict create l_n $length_n l_p $length_p ratio $ratio degeneration $degeneration \
                                        bottom $bottom top $top bend $bend]]
                            }
                        }
                    }
                }
                puts $report [format "%s input L %.3g um (nMOS) and %.3g um (pMOS), pMOS ratio %.3g, degeneration L %.3g um: least gain %.1f dB" \
                    $kit $length_n $length_p $ratio $degeneration $gain]
            }
        }
    }
    return $best
}

# Every pair of an nMOS and a pMOS input length, as a flat list
proc ::nantic::sizer::pairs {lengths_n lengths_p} {
    set found {}
    foreach length_n $lengths_n {
        foreach length_p $lengths_p {
            lappend found $length_n $length_p
        }
    }
    return $found
}

# Edges of the search that the best design sits on: a list of
# {axis value range} for every axis of more than one value whose chosen value
# is its least or greatest
proc ::nantic::sizer::edges {search chosen} {
    set found {}
    dict for {axis value} $chosen {
        set range [lsort -real -unique [dict get $search $axis]]
        if {[llength $range] < 2} {
            continue
        }
        if {$value == [lindex $range 0] || $value == [lindex $range end]} {
            lappend found [list $axis $value $range]
        }
    }
    return $found
}

proc ::nantic::sizer::better {key other} {
    foreach a $key b $other {
        if {$a > $b + 1e-12} { return 1 }
        if {$b > $a + 1e-12} { return 0 }
    }
    return 0
}

# Slice finger counts from the ladder: the base, then each step
proc ::nantic::sizer::slices {ladder} {
    set slices [list [lindex $ladder 0]]
    foreach lower [lrange $ladder 0 end-1] upper [lrange $ladder 1 end] {
        lappend slices [expr {$upper - $lower}]
    }
    return $slices
}
