# Ring model, trim sizing and prediction file

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require nantic
source [file join $root designs clkgen.tcl]

set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary ring-[pid]]
file delete -force $work
file mkdir $work

set design [dict merge [::design::clkgen::choices sky130] {base_units 60 reference_units 200 load_w 8}]
# The unit and sizing cases below were worked by hand for a base ratio of
# 0.3 and allowances of 1.14 and 1.04, so they hold these whatever the design
# source chooses
dict set design trim base_ratio 0.3
dict set design allowance {fast 1.14 slow 1.04}

# Ideal ring on the model grid: every starver carries 1 uA at any drain
# voltage, every node holds 1 pF, and an inner device conducts 1 mA once its
# gate passes VDD/2. A node then slews at 1 V/us from its rail, and the next
# stage starts when it crosses VDD/2, so a stage takes 0.9 us and a period of
# N stages 2 N 0.9 us (a little more, as the inner devices switch over one
# 25 mV step of the grid).
proc ideal_model {} {
    set points 72
    set starve [lrepeat [expr {$points + 1}] 1e-6]
    lset starve 0 0.0
    set capacitance [lrepeat [expr {$points + 1}] 1e-12]
    set inner {}
    for {set gate 0} {$gate <= $points} {incr gate} {
        for {set drain 0} {$drain <= $points} {incr drain} {
            lappend inner [expr {$gate > $points / 2 && $drain > 0 ? 1e-3 : 0.0}]
        }
    }
    return [list 1.8 $points 0.025 $inner $inner $starve $starve $capacitance $capacitance {}]
}

test ring-ideal-1 {an ideal five-stage ring runs at 1 / (10 x 0.9 us) within 3 %} -body {
    lassign [nantic::ring::integrate [ideal_model] 5 ideal] rise fall
    set f [expr {1e-6 / (5 * ($rise + $fall))}]
    puts [format "ideal ring: rise %.4g us, fall %.4g us, %.5g MHz against 0.1111 MHz" \
        [expr {$rise * 1e6}] [expr {$fall * 1e6}] $f]
    expr {abs($f / (1.0 / 9) - 1) < 0.03}
} -result 1

test ring-ideal-2 {nine stages run at five ninths of five} -body {
    lassign [nantic::ring::integrate [ideal_model] 5 ideal] rise5 fall5
    lassign [nantic::ring::integrate [ideal_model] 9 ideal] rise9 fall9
    expr {abs(($rise9 + $fall9) / ($rise5 + $fall5) - 1) < 0.01}
} -result 1

test ring-ideal-3 {a ring whose starvers carry nothing stands still} -body {
    set model [ideal_model]
    lset model 5 [lrepeat 73 0.0]
    lset model 6 [lrepeat 73 0.0]
    nantic::ring::integrate $model 5 ideal
} -returnCodes error -match glob -result {*stands still*}

test ring-slopes-1 {a node pulled up by its starver slews at I / C} -body {
    set slopes [nantic::ring::slopes {*}[ideal_model] {0.3 0 0 0 0}]
    format %.4g [lindex $slopes 0]
} -result 1e+06

# A feed of half the starver current from three stages back, by hand: with
# node 0 at 0.3 V, its main input (node 4) low pulls it up at 1 uA / 1 pF.
# The feed input (node 2) low pulls up too, 1.5 V/us in all, and high pulls
# down against the main stage, 0.5 V/us.
proc feed_model {} {
    set model [ideal_model]
    set half [lmap current [lindex $model 5] {expr {$current / 2}}]
    lset model 9 [list 3 [lindex $model 3] [lindex $model 4] $half $half]
    return $model
}

test ring-feed-1 {a feed that agrees with the stage adds its current} -body {
    format %.4g [lindex [nantic::ring::slopes {*}[feed_model] {0.3 0 0 0 0}] 0]
} -result 1.5e+06

test ring-feed-2 {a feed that opposes the stage takes its current off} -body {
    format %.4g [lindex [nantic::ring::slopes {*}[feed_model] {0.3 0 1.8 0 0}] 0]
} -result 5e+05

test ring-feed-3 {an ideal ring with the feed runs faster than without} -body {
    lassign [nantic::ring::integrate [ideal_model] 9 ideal] rise fall
    lassign [nantic::ring::integrate [feed_model] 9 ideal] feed_rise feed_fall
    expr {$feed_rise + $feed_fall < 0.9 * ($rise + $fall)}
} -result 1

# Reference stack: one device must give what the single pMOS into its diode
# gives when solved directly, and six in series must give less
test ring-reference-1 {a stack of one pMOS carries the current where it meets the diode's} -body {
    set one [dict replace $design reference {w 2 l 2 count 1}]
    set solved [nantic::ring::reference sky130 tt_27 $one]
    set vref [dict get $solved vref]
    set diode [expr {[dict get $one reference_units] * [dict get $one trim unit_w]}]
    set pmos [nantic::ring::current sky130 p tt_27 2 2 1.8 [expr {1.8 - $vref}]]
    set nmos [nantic::ring::current sky130 n tt_27 $diode 2 $vref $vref]
    list [expr {abs($pmos / [dict get $solved i_ref] - 1) < 0.01}] [expr {abs($nmos / [dict get $solved i_ref] - 1) < 0.01}]
} -result {1 1}

test ring-reference-2 {six in series carry less than one} -body {
    set one [dict get [nantic::ring::reference sky130 tt_27 [dict replace $design reference {w 2 l 2 count 1}]] i_ref]
    set six [dict get [nantic::ring::reference sky130 tt_27 [dict replace $design reference {w 2 l 2 count 6}]] i_ref]
    expr {$six < $one / 2}
} -result 1

# Trim legs
test ring-legs-1 {a code adds one unit a code to the base} -body {
    list [nantic::ring::leg_width $design 0] [nantic::ring::leg_width $design 31]
} -result {25.2 38.22}

test ring-legs-2 {codes outside 0 to 31 are refused} -body {
    list [catch {nantic::ring::leg_width $design 32}] [catch {nantic::ring::leg_width $design -1}] \
        [catch {nantic::ring::leg_width $design 1.5}]
} -result {1 1 1}

test ring-units-1 {the base count follows the span, the reference count the ratio} -body {
    set base [nantic::ring::base_units $design 1.5]
    list $base [nantic::ring::reference_units $design $base]
} -result {62 207}

test ring-units-2 {a span of 1 or less is refused} -body {
    nantic::ring::base_units $design 1.0
} -returnCodes error -match glob -result {*does not widen*}

# Spread, margins and extremes, with the corners in both orders
set ends_a {tt_27 {4.0 6.0} ff_27 {5.0 7.0} ss_27 {3.5 5.5}}
set ends_b {ss_27 {3.5 5.5} ff_27 {5.0 7.0} tt_27 {4.0 6.0}}

test ring-spread-1 {the spread is the fastest over the slowest code 0, in either order} -body {
    list [format %.4f [nantic::ring::spread $ends_a]] [format %.4f [nantic::ring::spread $ends_b]]
} -result {1.4286 1.4286}

test ring-margins-1 {margins come from the fastest code 0 and the slowest top code, in either order} -body {
    list [lmap m [nantic::ring::margins $ends_a 5.12] {format %.3f $m}] \
        [lmap m [nantic::ring::margins $ends_b 5.12] {format %.3f $m}]
} -result {{2.400 7.422} {2.400 7.422}}

test ring-extremes-1 {the extreme corners in either order} -body {
    list [nantic::ring::extremes $ends_a] [nantic::ring::extremes $ends_b]
} -result {{ff_27 ss_27} {ff_27 ss_27}}

test ring-nearest-1 {the nearest code above and below the target} -body {
    list [nantic::ring::nearest {4.0 5.0 5.3} 5.12] [nantic::ring::nearest {4.0 5.2 5.3} 5.12]
} -result {1 1}

test ring-nearest-2 {no frequencies is an error} -body {
    nantic::ring::nearest {} 5.12
} -returnCodes error -match glob -result {*no frequencies*}

# Prediction check
test ring-compare-1 {just inside and just past 25 %, in both senses} -body {
    list [lindex [nantic::ring::compare 1.25 1.0 0.25] 1] [lindex [nantic::ring::compare 1.2501 1.0 0.25] 1] \
        [lindex [nantic::ring::compare 0.75 1.0 0.25] 1] [lindex [nantic::ring::compare 0.7499 1.0 0.25] 1]
} -result {1 0 1 0}

test ring-compare-2 {a garbled or missing frequency is an error} -body {
    list [catch {nantic::ring::compare abc 1.0 0.25}] [catch {nantic::ring::compare 1.0 "" 0.25}] \
        [catch {nantic::ring::compare 1.0 0 0.25}]
} -result {1 1 1}

# Prediction file
test ring-file-1 {predictions survive a write and a read} -body {
    set path [file join $work pred.tsv]
    nantic::ring::write_predictions $path sky130 {tt_27 {4.5 5.1 5.6} ss_27 {4.0 4.9 5.3}} 5.12
    nantic::ring::read_predictions $path
} -result {tt_27 {4.5 5.1 5.6} ss_27 {4 4.9 5.3}}

proc write_case {name text} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test ring-file-2 {a missing file, a wrong header, a garbled line and codes out of order are errors} -body {
    set header "corner\tcode\tf_mhz\tnearest\n"
    list [catch {nantic::ring::read_predictions [file join $work none.tsv]}] \
        [catch {nantic::ring::read_predictions [write_case header.tsv "corner\tcode\tf\n"]}] \
        [catch {nantic::ring::read_predictions [write_case garbled.tsv "${header}tt_27\t0\tfast\t0\n"]}] \
        [catch {nantic::ring::read_predictions [write_case order.tsv "${header}tt_27\t1\t4.5\t0\n"]}] \
        [catch {nantic::ring::read_predictions [write_case empty.tsv $header]}]
} -result {1 1 1 1 1}

# Convergence of the sizer
test ring-settled-1 {a base leg that stays and margins in balance just inside 0.1 % settle} -body {
    list [nantic::ring::unsettled 58 58 0.0999] [nantic::ring::unsettled 58 58 -0.0999]
} -result {{} {}}

test ring-settled-2 {margins just past 0.1 % out of balance on either side do not settle} -body {
    list [nantic::ring::unsettled 58 58 0.1001] [nantic::ring::unsettled 58 58 -0.1001]
} -result {{the margins are 0.1001 % out of balance, against 0.1 %} {the margins are -0.1001 % out of balance, against 0.1 %}}

test ring-settled-3 {a base leg that moves by one unit does not settle, and both reasons are given} -body {
    list [nantic::ring::unsettled 58 59 0] [nantic::ring::unsettled 59 58 0.5]
} -result {{the base leg moves from 58 to 59 units} {the base leg moves from 59 to 58 units, and the margins are 0.5 % out of balance, against 0.1 %}}

test ring-settled-4 {a changed tolerance moves the limit} -setup {
    set ::nantic::ring::balance_tolerance 0.01
} -body {
    list [nantic::ring::unsettled 58 58 0.0099] [nantic::ring::unsettled 58 58 0.0101]
} -cleanup {
    set ::nantic::ring::balance_tolerance 0.1
} -result {{} {the margins are 0.0101 % out of balance, against 0.01 %}}

test ring-settled-6 {a load that the centring leaves where it was settles out of balance, a moving base leg still does not} -body {
    list [nantic::ring::unsettled 58 58 0.5 0] [nantic::ring::unsettled 58 59 0.5 0]
} -result {{} {the base leg moves from 58 to 59 units}}

test ring-settled-5 {a garbled balance or base leg is an error} -body {
    list [catch {nantic::ring::unsettled 58 58 nan}] [catch {nantic::ring::unsettled 58 58 ""}] \
        [catch {nantic::ring::unsettled 58 many 0}] [catch {nantic::ring::unsettled 0 58 0}]
} -result {1 1 1 1}

# The sizer's rounds on stubs of the ring model: every load width gives the
# same ends. Code 0 at 4 MHz and code 31 at 5.979 MHz leave margins 0.005 %
# out of balance beyond the allowances, and the spread of 4.0 / 3.8 asks for
# 83 base units, against the 103 of the first round.
proc stub_model {} {
    rename ::nantic::ring::ends ::real_ends
    rename ::nantic::ring::centre ::real_centre
    proc ::nantic::ring::ends {kit design} {
        return {tt_27 {4.0 6.2} ss_27 {3.8 5.979}}
    }
    proc ::nantic::ring::centre {kit design fast slow} {
        return 8
    }
}

proc restore_model {} {
    rename ::nantic::ring::ends ""
    rename ::nantic::ring::centre ""
    rename ::real_ends ::nantic::ring::ends
    rename ::real_centre ::nantic::ring::centre
}

test ring-size-1 {the sizer settles in its second round} -setup {
    stub_model
} -body {
    set result [nantic::ring::size sky130 $design]
    list [dict get $result base_units] [dict get $result reference_units] [dict get $result load_w]
} -cleanup {
    restore_model
} -result {83 277 8.0}

test ring-size-2 {one round is too few, and the error says how far the base leg moves} -setup {
    stub_model
    set ::nantic::ring::rounds 1
} -body {
    nantic::ring::size sky130 $design
} -cleanup {
    set ::nantic::ring::rounds 5
    restore_model
} -returnCodes error -result {ring: the sizing has not settled in 1 round: the base leg moves from 103 to 83 units}

# A centring that moves the load by a grid step every round, with the same ends
proc stub_moving_centre {} {
    stub_model
    proc ::nantic::ring::centre {kit design fast slow} {
        return [expr {[dict get $design load_w] == 8.0 ? 8.01 : 8.0}]
    }
}

test ring-size-3 {a tolerance under the balance is never met while the load moves, and the error says by how much} -setup {
    stub_moving_centre
    set ::nantic::ring::balance_tolerance 0.001
} -body {
    nantic::ring::size sky130 $design
} -cleanup {
    set ::nantic::ring::balance_tolerance 0.1
    restore_model
} -returnCodes error -result {ring: the sizing has not settled in 5 rounds: the margins are 0.004636 % out of balance, against 0.001 %}

test ring-size-5 {a load that the centring leaves in place settles out of balance} -setup {
    stub_model
    set ::nantic::ring::balance_tolerance 0.001
} -body {
    dict get [nantic::ring::size sky130 $design] load_w
} -cleanup {
    set ::nantic::ring::balance_tolerance 0.1
    restore_model
} -result 8.0

test ring-size-4 {no rounds, a garbled round count and a tolerance of 0 are refused before any round} -setup {
    stub_model
} -body {
    set found {}
    foreach {name value} {rounds 0 rounds five balance_tolerance 0 balance_tolerance -0.1} {
        set kept [set ::nantic::ring::$name]
        set ::nantic::ring::$name $value
        lappend found [catch {nantic::ring::size sky130 $design}]
        set ::nantic::ring::$name $kept
    }
    set found
} -cleanup {
    restore_model
} -result {1 1 1 1}

# Negative margins of the predicted table, with the corners in both orders
proc table {first second} {
    return [dict create {*}$first {*}$second]
}

test ring-shortfall-1 {code 0 and the top code exactly at the target pass} -body {
    nantic::ring::shortfall {tt_27 {5.12 5.5 5.12} ss_27 {4.0 4.5 6.0}} 5.12
} -result {}

test ring-shortfall-2 {code 0 just above the target fails, at the worst corner in either order} -body {
    set a {ff_27 {5.12001 5.5 6.0}}
    set b {ff_n40 {5.12002 5.5 6.0}}
    list [nantic::ring::shortfall [table $a $b] 5.12] [nantic::ring::shortfall [table $b $a] 5.12]
} -result {{code 0 at ff_n40 runs at 5.12002 MHz, a margin of -0.000391 % under 5.12 MHz} {code 0 at ff_n40 runs at 5.12002 MHz, a margin of -0.000391 % under 5.12 MHz}}

test ring-shortfall-3 {the top code just under the target fails, at the worst corner in either order} -body {
    set a {ss_125 {4.0 4.5 5.11999}}
    set b {ss_27 {4.0 4.5 5.11998}}
    list [nantic::ring::shortfall [table $a $b] 5.12] [nantic::ring::shortfall [table $b $a] 5.12]
} -result {{code 2 at ss_27 runs at 5.11998 MHz, a margin of -0.000391 % over 5.12 MHz} {code 2 at ss_27 runs at 5.11998 MHz, a margin of -0.000391 % over 5.12 MHz}}

test ring-shortfall-4 {both ends short are both told} -body {
    nantic::ring::shortfall {tt_27 {5.2 5.5 6.0} ss_27 {4.0 4.5 5.0}} 5.12
} -match glob -result {code 0 at tt_27 runs at 5.2 MHz, *, and code 2 at ss_27 runs at 5 MHz, *}

test ring-shortfall-5 {no corners, one code, a garbled frequency or target are errors} -body {
    list [catch {nantic::ring::shortfall {} 5.12}] [catch {nantic::ring::shortfall {tt_27 {4.0 oops}} 5.12}] \
        [catch {nantic::ring::shortfall {tt_27 {4.0}} 5.12}] [catch {nantic::ring::shortfall {tt_27 {4.0 nan 6.0}} 5.12}] \
        [catch {nantic::ring::shortfall {tt_27 {4.0 0 6.0}} 5.12}] [catch {nantic::ring::shortfall {tt_27 {4.0 6.0}} fast}]
} -result {1 1 1 1 1 1}

file delete -force $work
cleanupTests
