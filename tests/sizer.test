package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require nantic

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# The point worked by hand in doc/sizer.md: sky130 tt_27, input L 0.5 um,
# Wn 1.7 um, Wp 4.25 um, degeneration L 0.15 um
set design {finger {wn 1.7} load_pf 3.0 wiring_ff 60}
set sizes [nantic::sizer::candidate sky130 $design 0.5 2.5 0.15]
set finger [nantic::sizer::finger sky130 tt_27 $sizes]

test sizer-gain-1 {equation 4.9 on the hand-worked small-signal values} -body {
    set n {gm 76.838e-6 ro 1.4756e6 rs 447.54}
    set p {gm 64.025e-6 ro 2.064e6 rs 780.9}
    set result [nantic::sizer::gain $n $p]
    list [near [dict get $result av] -121.14 0.001] [near [dict get $result rout] 8.9588e5 0.001] \
        [near [dict get $result gm_effective] 135.22e-6 0.001]
} -result {1 1 1}

test sizer-gain-2 {swapping the branches gives the same gain} -body {
    set n {gm 76.838e-6 ro 1.4756e6 rs 447.54}
    set p {gm 64.025e-6 ro 2.064e6 rs 780.9}
    near [dict get [nantic::sizer::gain $p $n] av] [dict get [nantic::sizer::gain $n $p] av] 1e-9
} -result 1

test sizer-point-1 {the tool's operating point is the hand-worked one} -body {
    list [near [dict get $finger vtrip] 0.71682 0.001] [near [dict get $finger current] 5.1969e-6 0.001] \
        [near [dict get $finger n drop] 2.3258e-3 0.01] [near [dict get $finger p drop] 4.0576e-3 0.01]
} -result {1 1 1 1}

test sizer-point-2 {the tool's gain, Gm and GBW at four fingers agree with the hand calculation} -body {
    set figures [nantic::sizer::code_figures $finger $sizes 4 15]
    list [near [dict get $finger av] -121.14 0.002] [near [dict get $finger gm_effective] 135.22e-6 0.002] \
        [near [dict get $figures c_node] 3.2219e-12 0.001] [near [dict get $figures ugf_mhz] 26.72 0.002] \
        [near [nantic::sizer::swing $finger 1.8] 1.7919 0.001]
} -result {1 1 1 1 1}

test sizer-point-3 {branch currents balance at the trip point} -body {
    expr {abs([nantic::sizer::imbalance sky130 tt_27 $sizes [dict get $finger vtrip]]) < 1e-9}
} -result 1

test sizer-ladder-1 {ladders rise, end at the whole array and give their slices} -body {
    set ladder [nantic::sizer::ladder 3 15 1.3]
    list [lindex $ladder 0] [lindex $ladder end] [expr {[lsort -integer -unique $ladder] eq $ladder}] \
        [::tcl::mathop::+ {*}[nantic::sizer::slices $ladder]]
} -result {3 15 1 15}

test sizer-ladder-2 {a ladder that cannot end at its top is refused} -body {
    nantic::sizer::ladder 10 12 1
} -result {}

test sizer-order-1 {pairs mirror about the centre and every finger is placed} -body {
    set slices {3 1 1 1 2 1 3 3}
    set order [nantic::sizer::finger_order $slices]
    set mirrored 1
    set count [llength $order]
    set singles [lmap slice {0 1 2 3 4 5 6 7} {expr {[lindex $slices $slice] % 2}}]
    set middle [::tcl::mathop::+ {*}$singles]
    set start [expr {($count - $middle) / 2}]
    for {set index 0} {$index < $start} {incr index} {
        if {[lindex $order $index] != [lindex $order end-$index]} {
            set mirrored 0
        }
    }
    list $count $mirrored [lmap slice {0 1 2 3 4 5 6 7} {llength [lsearch -all $order $slice]}]
} -result {15 1 {3 1 1 1 2 1 3 3}}

test sizer-bisect {a function without a root in the range is refused} -body {
    nantic::sizer::bisect {apply {{x} {expr {1.0 - $x}}}} 2 3 "a test function"
} -returnCodes error -match glob -result {*a test function has no root between 2 and 3*}

# No ladder can meet 1 GHz, yet the sizer returns its best design with the
# negative margin rather than stopping.
test sizer-negative {an impossible specification still gives a design} -body {
    set search {l {0.5} ratio {2.5} degeneration {0.15} bottom {3} top {15} bend {1.3}}
    set best [nantic::sizer::size sky130 [dict merge $design [dict create search $search]] \
        {ugf_min 1000 idd_max 60 gain_min 30} [open /dev/null w]]
    list [dict get $best ladder] [expr {[dict get $best score smallest] < 0}]
} -result [list [nantic::sizer::ladder 3 15 1.3] 1]

test sizer-length {a length between the tabulated ones is refused} -body {
    set search {l {0.7} ratio {2.5} degeneration {0.15} bottom {3} top {15} bend {1.3}}
    nantic::sizer::size sky130 [dict merge $design [dict create search $search]] \
        {ugf_min 25.6 idd_max 60 gain_min 30} [open /dev/null w]
} -returnCodes error -match glob -result {*length 0.7 um is not one of the tabulated lengths*}

cleanupTests
