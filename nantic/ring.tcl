# Sizer and frequency prediction of the starved ring oscillator
#
# The bias chain is solved node by node with the tables (reference into its
# diode, trim legs into the pull-up diode, mirror into the pull-down diode).
# The ring's node voltages are then integrated in time, each stage pulling up
# and down through its inner device and starver in series, and each node
# carrying C(V): the load capacitors, the gates of the next stage, the drains
# of its own stage and the wiring. The period is the stage count times one
# rising and one falling stage delay.

namespace eval ::nantic::ring {
    variable volt_step 0.025
    variable dv_step 0.05
    variable crossings 3
    variable centre_tolerance 0.02
    variable rounds 5
    variable balance_tolerance 0.1
    variable step_limit 20000
    variable inner_grids
    array set inner_grids {}
    variable search_steps 30
    variable references
    array set references {}
}

proc ::nantic::ring::look {kit type corner column l vgs vds} {
    return [nantic::table::lookup [nantic::sizer::table $kit $type $corner] $column \
        l $l vgs $vgs vds $vds vsb 0]
}

# Current of W um at a bias, in A
proc ::nantic::ring::current {kit type corner w l vgs vds} {
    return [expr {$w * 1e-6 * [look $kit $type $corner id_w $l $vgs $vds]}]
}

proc ::nantic::ring::vdd {kit} {
    return [dict get [nantic::kit::get $kit] vdd]
}

# Excess currents of the three diode nodes, each falling with its voltage
# Drop across the reference stack carrying CURRENT: each pMOS has its gate
# at VSS and its body at its source, so it sees the voltage left above it.
# A device that cannot carry the current at all gives an infinite drop.
proc ::nantic::ring::stack_drop {kit corner reference vdd current} {
    variable search_steps
    set w [dict get $reference w]
    set l [dict get $reference l]
    set source $vdd
    set drop 0.0
    for {set device 0} {$device < [dict get $reference count]} {incr device} {
        if {[current $kit p $corner $w $l $source $source] < $current} {
            return Inf
        }
        set low 0.0
        set high $source
        for {set step 0} {$step < $search_steps} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            if {[current $kit p $corner $w $l $source $middle] < $current} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set vsd [expr {($low + $high) / 2.0}]
        set drop [expr {$drop + $vsd}]
        set source [expr {$source - $vsd}]
    }
    return $drop
}

# Voltage of the reference diode at CURRENT
proc ::nantic::ring::diode_voltage {kit corner design current} {
    variable search_steps
    set trim [dict get $design trim]
    set diode [expr {[dict get $design reference_units] * [dict get $trim unit_w]}]
    set low 0.0
    set high [vdd $kit]
    for {set step 0} {$step < $search_steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[current $kit n $corner $diode [dict get $trim unit_l] $middle $middle] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Current of the reference stack into its diode, where the stack's drop and
# the diode's voltage share VDD; the code does not enter, so each corner
# and reference is solved once
proc ::nantic::ring::reference {kit corner design} {
    variable references
    variable search_steps
    set reference [dict get $design reference]
    set key [list $kit $corner $reference [dict get $design reference_units] [dict get $design trim]]
    if {[info exists references($key)]} {
        return $references($key)
    }
    set vdd [vdd $kit]
    set low 0.0
    set high [current $kit p $corner [dict get $reference w] [dict get $reference l] $vdd $vdd]
    for {set step 0} {$step < $search_steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set left [expr {$vdd - [stack_drop $kit $corner $reference $vdd $middle]}]
        if {$left > [diode_voltage $kit $corner $design $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set i_ref [expr {($low + $high) / 2.0}]
    set references($key) [dict create vref [diode_voltage $kit $corner $design $i_ref] i_ref $i_ref]
    return $references($key)
}

proc ::nantic::ring::legs_excess {kit corner design width vref v} {
    set vdd [vdd $kit]
    set l [dict get $design trim unit_l]
    set starve [dict get $design starve]
    set diode [expr {[dict get $starve wp] / double([dict get $starve diode_ratio])}]
    return [expr {[current $kit n $corner $width $l $vref [expr {$vdd - $v}]]
        - [current $kit p $corner $diode [dict get $starve l] $v $v]}]
}

proc ::nantic::ring::mirror_excess {kit corner design vp v} {
    set vdd [vdd $kit]
    set starve [dict get $design starve]
    set ratio [dict get $starve diode_ratio]
    return [expr {[current $kit p $corner [expr {[dict get $starve wp] / double($ratio)}] [dict get $starve l] $vp [expr {$vdd - $v}]]
        - [current $kit n $corner [expr {[dict get $starve wn] / double($ratio)}] [dict get $starve l] $v $v]}]
}

# Trim width of a code: the units of the base leg and of the legs of the set bits
proc ::nantic::ring::leg_width {design code} {
    set bits [dict get $design bits]
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
        error "ring: code '$code' is not a whole number from 0 to [expr {(1 << $bits) - 1}]"
    }
    return [expr {([dict get $design base_units] + $code) * [dict get $design trim unit_w]}]
}

# Diode voltages of one code (magnitudes)
proc ::nantic::ring::bias {kit corner design code} {
    set vdd [vdd $kit]
    set low 0.05
    set high [expr {$vdd - 0.05}]
    set reference [reference $kit $corner $design]
    set vref [dict get $reference vref]
    set width [leg_width $design $code]
    set vp [nantic::sizer::bisect [list ::nantic::ring::legs_excess $kit $corner $design $width $vref] $low $high "the pull-up diode at $corner"]
    set vn [nantic::sizer::bisect [list ::nantic::ring::mirror_excess $kit $corner $design $vp] $low $high "the pull-down diode at $corner"]
    return [dict create vref $vref vp $vp vn $vn \
        i_ref [dict get $reference i_ref] \
        i_trim [current $kit p $corner [dict get $design starve wp] [dict get $design starve l] $vp $vp]]
}

# Capacitance of a ring node at V, in F. rising: the node is charging, so the
# driving stage has its pMOS on and its nMOS off.
proc ::nantic::ring::node_capacitance {kit corner design v rising} {
    set vdd [vdd $kit]
    set load [dict get $design load]
    set inner [dict get $design inner]
    set w [dict get $design load_w]
    set c [expr {$w * 1e-6 * ([look $kit n $corner cgg_w [dict get $load l] $v 0]
        + [look $kit p $corner cgg_w [dict get $load l] [expr {$vdd - $v}] 0])}]

    # gates of the next stage, whose output still sits at the opposite rail
    set l [dict get $inner l]
    set wn [dict get $inner wn]
    set wp [dict get $inner wp]
    if {$rising} {
        set c [expr {$c + $wn * 1e-6 * [look $kit n $corner cgg_w $l $v $vdd]
            + $wp * 1e-6 * [look $kit p $corner cgg_w $l [expr {$vdd - $v}] 0]}]
        set c [expr {$c + $wn * 1e-6 * [look $kit n $corner cdd_w $l 0 $v]
            + $wp * 1e-6 * [look $kit p $corner cdd_w $l $vdd [expr {$vdd - $v}]]}]
    } else {
        set c [expr {$c + $wn * 1e-6 * [look $kit n $corner cgg_w $l $v 0]
            + $wp * 1e-6 * [look $kit p $corner cgg_w $l [expr {$vdd - $v}] $vdd]}]
        set c [expr {$c + $wn * 1e-6 * [look $kit n $corner cdd_w $l $vdd $v]
            + $wp * 1e-6 * [look $kit p $corner cdd_w $l 0 [expr {$vdd - $v}]]}]
    }
    if {[dict exists $design feed]} {
        set c [expr {$c + [feed_capacitance $kit $corner $design $v $rising]}]
    }
    return [expr {$c + [dict get $design wiring_ff] * 1e-15}]
}

# The feed inverter that this node drives, three stages on, and the one that
# drives this node. Its gates see the same bias as those of the next stage.
proc ::nantic::ring::feed_capacitance {kit corner design v rising} {
    set vdd [vdd $kit]
    set feed [dict get $design feed]
    set l [dict get $design inner l]
    set wn [dict get $feed wn]
    set wp [dict get $feed wp]
    if {$rising} {
        return [expr {$wn * 1e-6 * ([look $kit n $corner cgg_w $l $v $vdd] + [look $kit n $corner cdd_w $l 0 $v])
            + $wp * 1e-6 * ([look $kit p $corner cgg_w $l [expr {$vdd - $v}] 0] + [look $kit p $corner cdd_w $l $vdd [expr {$vdd - $v}]])}]
    }
    return [expr {$wn * 1e-6 * ([look $kit n $corner cgg_w $l $v 0] + [look $kit n $corner cdd_w $l $vdd $v])
        + $wp * 1e-6 * ([look $kit p $corner cgg_w $l [expr {$vdd - $v}] $vdd] + [look $kit p $corner cdd_w $l 0 [expr {$vdd - $v}]])}]
}

# Device currents on the voltage grid of the ring model
#
# The inner devices depend on the corner only, so their grids (gate voltage
# by drain voltage) are built once a corner. The starvers and the node
# capacitance depend on the code and the sizes too.
proc ::nantic::ring::grid_points {kit} {
    variable volt_step
    return [expr {int(round([vdd $kit] / $volt_step))}]
}

proc ::nantic::ring::inner_grid {kit corner design} {
    set inner [dict get $design inner]
    return [inverter_grid $kit $corner [dict get $inner wn] [dict get $inner wp] [dict get $inner l]]
}

proc ::nantic::ring::inverter_grid {kit corner wn wp l} {
    variable inner_grids
    variable volt_step
    set inner [dict create wn $wn wp $wp l $l]
    set key [list $kit $corner $inner]
    if {[info exists inner_grids($key)]} {
        return $inner_grids($key)
    }
    set points [grid_points $kit]
    set grid [dict create]
    foreach type {n p} width [list [dict get $inner wn] [dict get $inner wp]] {
        set values {}
        for {set gate 0} {$gate <= $points} {incr gate} {
            for {set drain 0} {$drain <= $points} {incr drain} {
                if {$drain == 0} {
                    lappend values 0.0
                } else {
                    lappend values [current $kit $type $corner $width [dict get $inner l] \
                        [expr {$gate * $volt_step}] [expr {$drain * $volt_step}]]
                }
            }
        }
        dict set grid $type $values
    }
    set inner_grids($key) $grid
    return $grid
}

proc ::nantic::ring::code_grid {kit corner design bias} {
    variable volt_step
    set starve [dict get $design starve]
    set l [dict get $starve l]
    set points [grid_points $kit]
    set grid [dict create]
    foreach name {starve_n starve_p rising falling} {
        dict set grid $name {}
    }
    for {set index 0} {$index <= $points} {incr index} {
        set v [expr {$index * $volt_step}]
        if {$index == 0} {
            dict lappend grid starve_n 0.0
            dict lappend grid starve_p 0.0
        } else {
            dict lappend grid starve_n [current $kit n $corner [dict get $starve wn] $l [dict get $bias vn] $v]
            dict lappend grid starve_p [current $kit p $corner [dict get $starve wp] $l [dict get $bias vp] $v]
        }
        if {[dict exists $design feed]} {
            set feed [dict get $design feed]
            dict lappend grid feed_starve_n [expr {$index == 0 ? 0.0
                : [current $kit n $corner [dict get $feed starve_wn] $l [dict get $bias vn] $v]}]
            dict lappend grid feed_starve_p [expr {$index == 0 ? 0.0
                : [current $kit p $corner [dict get $feed starve_wp] $l [dict get $bias vp] $v]}]
        }
        dict lappend grid rising [node_capacitance $kit $corner $design $v 1]
        dict lappend grid falling [node_capacitance $kit $corner $design $v 0]
    }
    return $grid
}

# Slope of every ring node, in V/s. A stage pulls up through its inner pMOS
# and its starver in series, and down likewise; the smaller current of each
# pair is taken as the current of the series pair. feed is empty, or the
# span, inner grids and starver grids of a second starved inverter that
# drives each node from the node span stages back. The interpolation is
# written out here because this runs a few thousand times a prediction.
proc ::nantic::ring::slopes {vdd points step inner_n inner_p starve_n starve_p rising falling feed voltages} {
    set stages [llength $voltages]
    set top [expr {$points - 1e-9}]
    if {[llength $feed]} {
        lassign $feed span feed_n feed_p feed_starve_n feed_starve_p
    }
    set result {}
    for {set k 0} {$k < $stages} {incr k} {
        set output [lindex $voltages $k]
        set x [expr {min(max($output / $step, 0.0), $top)}]
        set i [expr {int($x)}]
        set f [expr {$x - $i}]
        set xb [expr {min(max(($vdd - $output) / $step, 0.0), $top)}]
        set ib [expr {int($xb)}]
        set fb [expr {$xb - $ib}]
        set net [drive $vdd $points $step $inner_n $inner_p $starve_n $starve_p $i $f $ib $fb \
            [lindex $voltages [expr {($k + $stages - 1) % $stages}]]]
        if {[llength $feed]} {
            set net [expr {$net + [drive $vdd $points $step $feed_n $feed_p $feed_starve_n $feed_starve_p $i $f $ib $fb \
                [lindex $voltages [expr {($k + $stages - $span) % $stages}]]]}]
        }
        set c [expr {$net > 0 ? $rising : $falling}]
        set capacitance [expr {[lindex $c $i] + $f * ([lindex $c $i+1] - [lindex $c $i])}]
        lappend result [expr {$net / $capacitance}]
    }
    return $result
}

# Net current of one starved inverter into its output, in A, from the
# output's grid position (i, f from VSS and ib, fb from VDD) and its input
proc ::nantic::ring::drive {vdd points step inner_n inner_p starve_n starve_p i f ib fb input} {
    set row [expr {$points + 1}]
    set top [expr {$points - 1e-9}]
    set y [expr {min(max($input / $step, 0.0), $top)}]
    set j [expr {int($y)}]
    set g [expr {$y - $j}]
    set yb [expr {min(max(($vdd - $input) / $step, 0.0), $top)}]
    set jb [expr {int($yb)}]
    set gb [expr {$yb - $jb}]
    set up_starve [expr {[lindex $starve_p $ib] + $fb * ([lindex $starve_p $ib+1] - [lindex $starve_p $ib])}]
    set down_starve [expr {[lindex $starve_n $i] + $f * ([lindex $starve_n $i+1] - [lindex $starve_n $i])}]
    set base [expr {$jb * $row + $ib}]
    set up_inner [expr {(1 - $gb) * (1 - $fb) * [lindex $inner_p $base] + $gb * (1 - $fb) * [lindex $inner_p $base+$row]
        + (1 - $gb) * $fb * [lindex $inner_p $base+1] + $gb * $fb * [lindex $inner_p [expr {$base + $row + 1}]]}]
    set base [expr {$j * $row + $i}]
    set down_inner [expr {(1 - $g) * (1 - $f) * [lindex $inner_n $base] + $g * (1 - $f) * [lindex $inner_n $base+$row]
        + (1 - $g) * $f * [lindex $inner_n $base+1] + $g * $f * [lindex $inner_n [expr {$base + $row + 1}]]}]
    return [expr {min($up_starve, $up_inner) - min($down_starve, $down_inner)}]
}

# Stage delays of the ring, in s: the nodes are integrated in time (Heun's
# method, at most dv_step on any node a step) from alternate rails until node
# 0 has crossed VDD/2 upwards crossings times, and the delays are taken over
# the last period, from each node's crossing of VDD/2 to the next node's.
proc ::nantic::ring::stage_delays {kit corner design code} {
    variable volt_step
    set vdd [vdd $kit]
    set stages [dict get $design stages]
    set inner [inner_grid $kit $corner $design]
    set grid [code_grid $kit $corner $design [bias $kit $corner $design $code]]
    set feed {}
    if {[dict exists $design feed]} {
        set choice [dict get $design feed]
        set grids [inverter_grid $kit $corner [dict get $choice wn] [dict get $choice wp] [dict get $design inner l]]
        set feed [list [dict get $choice span] [dict get $grids n] [dict get $grids p] \
            [dict get $grid feed_starve_n] [dict get $grid feed_starve_p]]
    }
    set model [list $vdd [grid_points $kit] $volt_step [dict get $inner n] [dict get $inner p] \
        [dict get $grid starve_n] [dict get $grid starve_p] [dict get $grid rising] [dict get $grid falling] $feed]

    return [integrate $model $stages "at $corner, code $code"]
}

# Integration of a ring model (the slopes arguments) with a stage count
proc ::nantic::ring::integrate {model stages what} {
    variable dv_step
    variable crossings
    variable step_limit
    set vdd [lindex $model 0]
    set half [expr {$vdd / 2}]
    set voltages {}
    for {set k 0} {$k < $stages} {incr k} {
        lappend voltages [expr {$k == 0 ? $half : ($k % 2 ? $vdd : 0.0)}]
    }
    set time 0.0
    set events {}
    set upward 0
    for {set step 0} {$step < $step_limit && $upward < $crossings} {incr step} {
        set first [slopes {*}$model $voltages]
        set largest [tcl::mathfunc::max {*}[lmap slope $first {expr {abs($slope)}}]]
        if {$largest <= 0} {
            error "ring: the ring $what stands still"
        }
        set dt [expr {$dv_step / $largest}]
        set guess [lmap v $voltages slope $first {expr {min($vdd, max(0.0, $v + $slope * $dt))}}]
        set second [slopes {*}$model $guess]
        set next [lmap v $voltages a $first b $second {expr {min($vdd, max(0.0, $v + ($a + $b) / 2 * $dt))}}]
        for {set k 0} {$k < $stages} {incr k} {
            set before [lindex $voltages $k]
            set after [lindex $next $k]
            if {($before - $half) * ($after - $half) < 0 || ($after == $half && $before != $half)} {
                set at [expr {$time + $dt * ($half - $before) / ($after - $before)}]
                set rising [expr {$after > $before}]
                lappend events [list $k $at $rising]
                if {$k == 0 && $rising} {
                    incr upward
                }
            }
        }
        set voltages $next
        set time [expr {$time + $dt}]
    }
    if {$upward < $crossings} {
        error "ring: the ring $what gave $upward of $crossings periods in $step_limit steps"
    }

    # the last period: from the second-last upward crossing of node 0
    set starts [lmap event $events {expr {[lindex $event 0] == 0 && [lindex $event 2] ? [lindex $event 1] : [continue]}}]
    set from [lindex $starts end-1]
    set window [lmap event $events {expr {[lindex $event 1] >= $from ? $event : [continue]}}]
    set rise {}
    set fall {}
    foreach event $window {
        lassign $event node time rising
        set next [expr {($node + 1) % $stages}]
        foreach later $window {
            lassign $later other when direction
            if {$other == $next && $when > $time && $direction != $rising} {
                if {$direction} {
                    lappend rise [expr {$when - $time}]
                } else {
                    lappend fall [expr {$when - $time}]
                }
                break
            }
        }
    }
    if {[llength $rise] == 0 || [llength $fall] == 0} {
        error "ring: the ring $what has no complete period to measure"
    }
    set mean_rise [expr {[tcl::mathop::+ {*}$rise] / [llength $rise]}]
    set mean_fall [expr {[tcl::mathop::+ {*}$fall] / [llength $fall]}]
    return [list $mean_rise $mean_fall]
}

# Predicted frequency of one code at one corner, in MHz: a period is one
# rising and one falling stage delay for every stage
proc ::nantic::ring::frequency {kit corner design code} {
    lassign [stage_delays $kit $corner $design $code] rise fall
    set period [expr {[dict get $design stages] * ($rise + $fall)}]
    return [expr {1e-6 / $period}]
}

# Frequencies of the lowest and highest code at every corner
proc ::nantic::ring::ends {kit design} {
    set top [expr {(1 << [dict get $design bits]) - 1}]
    set result [dict create]
    foreach corner [nantic::char::corners] {
        dict set result $corner [list [frequency $kit $corner $design 0] [frequency $kit $corner $design $top]]
    }
    return $result
}

proc ::nantic::ring::spread {ends} {
    set low Inf
    set high 0
    dict for {corner pair} $ends {
        set f [lindex $pair 0]
        set low [expr {min($low, $f)}]
        set high [expr {max($high, $f)}]
    }
    return [expr {$high / $low}]
}

# Margins of the span around the target, in percent: the fastest code 0
# under it and the slowest top code over it
proc ::nantic::ring::margins {ends target} {
    set low_margin Inf
    set high_margin Inf
    dict for {corner pair} $ends {
        lassign $pair bottom top
        set low_margin [expr {min($low_margin, 100.0 * ($target / $bottom - 1))}]
        set high_margin [expr {min($high_margin, 100.0 * ($top / $target - 1))}]
    }
    return [list $low_margin $high_margin]
}

# Units of the base leg for a span: the legs add one unit a code, and a
# whole unit count sets the span a little above the one asked for
proc ::nantic::ring::base_units {design span} {
    if {$span <= 1} {
        error "ring: a trim span of $span does not widen the range"
    }
    set top [expr {(1 << [dict get $design bits]) - 1}]
    return [expr {max(1, int(floor($top / ($span - 1))))}]
}

proc ::nantic::ring::reference_units {design base} {
    return [expr {max(1, int(round($base / [dict get $design trim base_ratio])))}]
}

proc ::nantic::ring::round_width {w} {
    return [expr {round($w * 100) / 100.0}]
}

# Extreme corners of a set of ends: the fastest code 0 and the slowest top code
proc ::nantic::ring::extremes {ends} {
    set fast ""
    set slow ""
    dict for {corner pair} $ends {
        lassign $pair bottom top
        if {$fast eq "" || $bottom > [lindex [dict get $ends $fast] 0]} {
            set fast $corner
        }
        if {$slow eq "" || $top < [lindex [dict get $ends $slow] 1]} {
            set slow $corner
        }
    }
    return [list $fast $slow]
}

# Difference of the two margins beyond their allowances, in percent of log
# frequency, at a load width, from the two extreme corners only
proc ::nantic::ring::imbalance {kit design fast slow width} {
    set top [expr {(1 << [dict get $design bits]) - 1}]
    set target [dict get $design ring_mhz]
    set allowance [dict get $design allowance]
    dict set design load_w $width
    set high [expr {log([frequency $kit $slow $design $top] / $target / [dict get $allowance slow])}]
    set low [expr {log($target / [frequency $kit $fast $design 0] / [dict get $allowance fast])}]
    return [expr {100.0 * ($high - $low)}]
}

# Load width that balances the margins, by the secant method in log width
proc ::nantic::ring::centre {kit design fast slow} {
    variable centre_tolerance
    lassign [dict get $design load range] low high
    set a [expr {log([dict get $design load_w])}]
    set b [expr {$a + 0.1}]
    set ga [imbalance $kit $design $fast $slow [expr {exp($a)}]]
    for {set step 0} {$step < 12} {incr step} {
        set gb [imbalance $kit $design $fast $slow [expr {exp($b)}]]
        if {abs($gb) < $centre_tolerance} {
            break
        }
        if {$gb == $ga} {
            error "ring: the margins do not move with the load width"
        }
        set c [expr {$b - $gb * ($b - $a) / ($gb - $ga)}]
        set c [expr {min(max($c, log($low)), log($high))}]
        set a $b
        set ga $gb
        set b $c
    }
    set width [expr {exp($b)}]
    if {abs($gb) >= $centre_tolerance} {
        error "ring: no load width between $low and $high um centres the span on the target"
    }
    return $width
}

# Difference of the two margins beyond their allowances, in percent of log
# frequency, from the margins in percent
proc ::nantic::ring::balance {low_margin high_margin allowance} {
    return [expr {100.0 * (log((1 + $high_margin / 100.0) / [dict get $allowance slow])
        - log((1 + $low_margin / 100.0) / [dict get $allowance fast]))}]
}

# What keeps a round from being the last: the base leg moving, or margins out
# of balance by balance_tolerance or more while the centring still moves the
# load; empty when neither. A load that the centring leaves on its grid step
# is as centred as the grid allows.
proc ::nantic::ring::unsettled {base next balance {load_moves 1}} {
    variable balance_tolerance
    foreach {what value} [list "base leg" $base "next base leg" $next] {
        if {![string is integer -strict $value] || $value < 1} {
            error "ring: the $what is not a whole number of units: '$value'"
        }
    }
    if {![nantic::bench::number $balance]} {
        error "ring: the balance of the margins is not a number: '$balance'"
    }
    set reasons {}
    if {$next != $base} {
        lappend reasons "the base leg moves from $base to $next units"
    }
    if {$load_moves && abs($balance) >= $balance_tolerance} {
        lappend reasons [format "the margins are %.4g %% out of balance, against %g %%" $balance $balance_tolerance]
    }
    return [join $reasons ", and "]
}

# Sizing: in each round the load width centres the span on the target in log
# frequency, the allowances set aside, then the base leg follows the spread
# of code 0 over the nine corners, until the base leg stays and the margins
# balance. A sizing still moving after its last round is an error.
proc ::nantic::ring::size {kit design {report ""}} {
    variable rounds
    variable balance_tolerance
    if {![string is integer -strict $rounds] || $rounds < 1} {
        error "ring: the sizing needs a whole number of rounds of at least 1, got '$rounds'"
    }
    if {![nantic::bench::number $balance_tolerance] || $balance_tolerance <= 0} {
        error "ring: the balance tolerance must be a positive number of percent, got '$balance_tolerance'"
    }
    set target [dict get $design ring_mhz]
    lassign [dict get $design load range] low high
    dict set design load_w [expr {sqrt($low * $high)}]
    set base [base_units $design 1.3]
    dict set design base_units $base
    dict set design reference_units [reference_units $design $base]
    set load_moves 1
    for {set round 0} {1} {incr round} {
        set ends [ends $kit $design]
        set spread [spread $ends]
        set span [expr {$spread * [dict get $design span_factor]
            * [dict get $design allowance fast] * [dict get $design allowance slow]}]
        set base [base_units $design $span]
        lassign [margins $ends $target] low_margin high_margin
        if {$report ne ""} {
            puts $report [format "round %d: load %.2f um, %d base and %d reference units, margins %.2f %% under and %.2f %% over %.4g MHz, spread %.4f, span %.4f, base for it %d units" \
                $round [dict get $design load_w] [dict get $design base_units] [dict get $design reference_units] \
                $low_margin $high_margin $target $spread $span $base]
        }
        set balance [balance $low_margin $high_margin [dict get $design allowance]]
        set left [unsettled [dict get $design base_units] $base $balance $load_moves]
        if {$left eq ""} {
            break
        }
        if {$round + 1 >= $rounds} {
            error "ring: the sizing has not settled in $rounds [expr {$rounds == 1 ? "round" : "rounds"}]: $left"
        }
        dict set design base_units $base
        dict set design reference_units [reference_units $design $base]
        lassign [extremes $ends] fast slow
        set load [round_width [centre $kit $design $fast $slow]]
        set load_moves [expr {$load != [dict get $design load_w]}]
        dict set design load_w $load
    }
    return [dict create base_units [dict get $design base_units] reference_units [dict get $design reference_units] \
        load_w [dict get $design load_w] spread $spread span $span low_margin $low_margin high_margin $high_margin]
}

# Negative margins of a table of every code's frequency at each corner, at
# the worst corner on either side: code 0 running above the target, or the
# top code under it. Empty when neither, so a margin of exactly 0 passes.
proc ::nantic::ring::shortfall {table target} {
    if {![nantic::bench::number $target] || $target <= 0} {
        error "ring: the target is not a positive number: '$target'"
    }
    if {[catch {dict size $table} count] || $count == 0} {
        error "ring: no corners to check the margins on"
    }
    set ends [dict create]
    dict for {corner frequencies} $table {
        if {[llength $frequencies] < 2} {
            error "ring: $corner has [llength $frequencies] frequencies, where a trim has at least 2 codes"
        }
        foreach f $frequencies {
            if {![nantic::bench::number $f] || $f <= 0} {
                error "ring: $corner has the frequency '$f', not a positive number"
            }
        }
        dict set ends $corner [list [lindex $frequencies 0] [lindex $frequencies end]]
    }
    lassign [margins $ends $target] low_margin high_margin
    lassign [extremes $ends] fast slow
    set found {}
    if {$low_margin < 0} {
        lappend found [format "code 0 at %s runs at %.6g MHz, a margin of %.3g %% under %.4g MHz" \
            $fast [lindex [dict get $ends $fast] 0] $low_margin $target]
    }
    if {$high_margin < 0} {
        lappend found [format "code %d at %s runs at %.6g MHz, a margin of %.3g %% over %.4g MHz" \
            [expr {[llength [dict get $table $slow]] - 1}] $slow [lindex [dict get $ends $slow] 1] $high_margin $target]
    }
    return [join $found ", and "]
}

# Code whose frequency is nearest the target
proc ::nantic::ring::nearest {frequencies target} {
    set best ""
    set error Inf
    set code 0
    foreach f $frequencies {
        set distance [expr {abs($f / $target - 1)}]
        if {$distance < $error} {
            set error $distance
            set best $code
        }
        incr code
    }
    if {$best eq ""} {
        error "ring: no frequencies to choose from"
    }
    return $best
}

# Prediction file: one line a corner and code
proc ::nantic::ring::write_predictions {path kit table target} {
    set lines [list "# clkgen predictions for $kit, generated by tools/size_clkgen.tcl" \
        [join {corner code f_mhz nearest} \t]]
    dict for {corner frequencies} $table {
        set best [nearest $frequencies $target]
        set code 0
        foreach f $frequencies {
            lappend lines [join [list $corner $code [format %.5g $f] [expr {$code == $best}]] \t]
            incr code
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc ::nantic::ring::read_predictions {path} {
    if {![file isfile $path]} {
        error "ring: the prediction file $path does not exist"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set lines [lsearch -all -inline -not -regexp $lines {^\s*(#|$)}]
    if {[lindex $lines 0] ne [join {corner code f_mhz nearest} \t]} {
        error "ring: $path does not start with the columns corner, code, f_mhz and nearest"
    }
    set table [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        lassign $fields corner code f nearest
        if {[llength $fields] != 4 || ![string is integer -strict $code] || ![nantic::bench::number $f] || $f <= 0
                || $nearest ni {0 1}} {
            error "ring: line $number of $path is not a corner, a code, a positive frequency and 0 or 1: '$line'"
        }
        set known [expr {[dict exists $table $corner] ? [llength [dict get $table $corner]] : 0}]
        if {$code != $known} {
            error "ring: line $number of $path gives code $code of $corner where code $known is due"
        }
        dict lappend table $corner $f
    }
    if {[dict size $table] == 0} {
        error "ring: $path holds no predictions"
    }
    return $table
}

# Error of a predicted against a simulated frequency, as a fraction, and
# whether it lies within the tolerance
proc ::nantic::ring::compare {predicted simulated tolerance} {
    foreach {what value} [list predicted $predicted simulated $simulated tolerance $tolerance] {
        if {![nantic::bench::number $value] || $value <= 0} {
            error "ring: the $what value is not a positive number: '$value'"
        }
    }
    set error [expr {double($predicted) / $simulated - 1}]
    return [list $error [expr {abs($error) <= $tolerance}]]
}
