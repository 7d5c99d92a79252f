package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require nantic

set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary sizer-test-[pid]]
file delete -force $work
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# The hand-calculated point of doc/sizer.md: sky130 tt_27, input L 0.5 um,
# Wn 1.7 um, Wp 4.25 um, degeneration L 0.15 um
set design {finger {wn 1.7} load_pf 3.0 wiring_ff 60}
set sizes [nantic::sizer::candidate sky130 $design 0.5 0.5 2.5 0.15]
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
    list [near [dict get $finger vtrip] 0.72334 0.001] [near [dict get $finger current] 4.8148e-6 0.001] \
        [near [dict get $finger n drop] 2.2323e-3 0.01] [near [dict get $finger p drop] 3.7592e-3 0.01]
} -result {1 1 1 1}

test sizer-point-2 {the tool's gain, Gm and GBW at four fingers agree with the hand calculation} -body {
    set figures [nantic::sizer::code_figures $finger $sizes 4 15]
    list [near [dict get $finger av] -122.29 0.002] [near [dict get $finger gm_effective] 126.84e-6 0.002] \
        [near [dict get $figures c_node] 3.2239e-12 0.001] [near [dict get $figures ugf_mhz] 25.05 0.002] \
        [near [nantic::sizer::swing $finger 1.8] 1.7925 0.001]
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
    set search {l_n {0.5} l_p {0.5} ratio {2.5} degeneration {0.15} bottom {3} top {15} bend {1.3}}
    set best [nantic::sizer::size sky130 [dict merge $design [dict create search $search]] \
        {ugf_min 1000 idd_max 60 gain_min 30} [open /dev/null w]]
    list [dict get $best ladder] [expr {[dict get $best score smallest] < 0}]
} -result [list [nantic::sizer::ladder 3 15 1.3] 1]

test sizer-length {a length between the tabulated ones is refused} -body {
    set search {l_n {0.7} l_p {0.5} ratio {2.5} degeneration {0.15} bottom {3} top {15} bend {1.3}}
    nantic::sizer::size sky130 [dict merge $design [dict create search $search]] \
        {ugf_min 25.6 idd_max 60 gain_min 30} [open /dev/null w]
} -returnCodes error -match glob -result {*length 0.7 um is not one of the tabulated lengths*}

# Ranking: a candidate that meets more corners wins over one with a larger
# smallest margin, whichever comes first
proc best_of {candidates} {
    set best ""
    foreach candidate $candidates {
        lassign $candidate name key
        if {$best eq "" || [nantic::sizer::better $key [lindex $best 1]]} {
            set best $candidate
        }
    }
    return [lindex $best 0]
}

set eight [list eight [nantic::sizer::rank 1 {met 8 smallest -0.30} 15]]
set six [list six [nantic::sizer::rank 1 {met 6 smallest -0.05} 15]]
test sizer-rank-1 {more corners met wins over a larger smallest margin, in both orders} -body {
    list [best_of [list $eight $six]] [best_of [list $six $eight]]
} -result {eight eight}

test sizer-rank-2 {with as many corners met, the smallest margin decides, in both orders} -body {
    set near [list near [nantic::sizer::rank 1 {met 9 smallest 0.10} 15]]
    set far [list far [nantic::sizer::rank 1 {met 9 smallest 0.02} 15]]
    list [best_of [list $near $far]] [best_of [list $far $near]]
} -result {near near}

test sizer-rank-3 {the gain row comes before the corners met} -body {
    set gain [list gain [nantic::sizer::rank 1 {met 2 smallest -0.5} 15]]
    set corners [list corners [nantic::sizer::rank 0 {met 9 smallest 0.2} 15]]
    list [best_of [list $gain $corners]] [best_of [list $corners $gain]]
} -result {gain gain}

test sizer-rank-4 {a full tie goes to the smaller array} -body {
    set small [list small [nantic::sizer::rank 1 {met 9 smallest 0.1} 12]]
    set large [list large [nantic::sizer::rank 1 {met 9 smallest 0.1} 15]]
    list [best_of [list $small $large]] [best_of [list $large $small]]
} -result {small small}

# Score on two made-up fingers. Without capacitance on the fingers the node is
# the load alone, so a finger adds 5 MHz at both corners and the windows are
# (idd_max / current) / (ugf_min / 5 MHz).
set rows [nantic::spec::limits [file join $root signoff invamp_sky130.limits.toml]]
set limits [nantic::sizer::limits [file join $root signoff invamp_sky130.limits.toml]]
set flat {load_pf 3.0 wiring_ff 0}
proc made_up {current_ua} {
    set gm [expr {5e6 * 2 * acos(-1) * 3e-12}]
    return [dict create c_on 0 c_off 0 gm_effective $gm current [expr {$current_ua * 1e-6}] \
        gain_db 40 n [dict create gm [expr {$gm / 2}]] p [dict create gm [expr {$gm / 2}]]]
}
proc window {current_ua} {
    expr {([dict get $::limits idd_max] / $current_ua) / ([dict get $::limits ugf_min] / 5.0)}
}

test sizer-score-1 {the narrowest window and the smallest margin come from the worse corner, in both orders} -body {
    set ladder [nantic::sizer::ladder 3 15 1.3]
    set wide [made_up 2.0]
    set narrow [made_up 3.0]
    set one [nantic::sizer::score [dict create a $wide b $narrow] $flat $ladder $limits]
    set two [nantic::sizer::score [dict create b $narrow a $wide] $flat $ladder $limits]
    set each {}
    foreach score [list $one $two] {
        set smallest_b [dict get $score corners b smallest]
        lappend each [expr {abs([dict get $score narrowest] - [window 3.0]) < 1e-9}] \
            [expr {[dict get $score corners_smallest] == $smallest_b}] \
            [expr {$smallest_b < [dict get $score corners a smallest]}]
    }
    lappend each [expr {[dict get $one smallest] == [dict get $two smallest]}]
} -result {1 1 1 1 1 1 1}

test sizer-score-2 {the margin between corners uses the narrowest window and the widest step} -body {
    set ladder [nantic::sizer::ladder 3 15 1.3]
    set score [nantic::sizer::score [dict create a [made_up 2.0] b [made_up 3.0]] $flat $ladder $limits]
    set step 0
    foreach lower [lrange $ladder 0 end-1] upper [lrange $ladder 1 end] {
        set step [expr {max($step, double($upper) / $lower)}]
    }
    expr {abs([dict get $score between] - log([window 3.0] / $step) / 2) < 1e-9}
} -result 1

test sizer-score-3 {corners met counts the corners whose code meets both rows} -body {
    set ladder [nantic::sizer::ladder 3 15 1.3]
    # At 20 uA a finger, even the base of 3 fingers draws the whole current row
    set score [nantic::sizer::score [dict create a [made_up 2.0] b [made_up 20.0]] $flat $ladder $limits]
    list [dict get $score met] [dict get $score corners a meets] [dict get $score corners b meets]
} -result {1 1 0}

# Edges of the search
test sizer-edges-1 {values on the least or greatest of a range are reported, single values are not} -body {
    set search {l_n {0.5} ratio {2 3 4} bend {1 1.3 2}}
    nantic::sizer::edges $search {l_n 0.5 ratio 4 bend 1.3}
} -result {{ratio 4 {2 3 4}}}

test sizer-edges-2 {an unsorted range is judged by its values} -body {
    nantic::sizer::edges {top {22 12 15}} {top 22}
} -result {{top 22 {12 15 22}}}

# Sizing for a specification of our own, into a folder of its own. The design's
# own sizing goes into a second folder, and the emitter must follow each.
set tools [file join $root tools]
proc size_into {name args} {
    set folder [file join $::work $name]
    set report [exec tclsh [file join $::tools size.tcl] sky130 $folder {*}$args]
    exec tclsh [file join $::tools emit.tcl] sky130 $folder
    return [list $folder $report]
}
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
proc fingers {folder} {
    llength [regexp -all -inline -line {^xf\d+_n } [read_text [file join $folder invamp.spice]]]
}
proc sized {folder} {
    regsub -all -line {^#.*$} [read_text [file join $folder invamp_sizes.dict]] ""
}

# The specification of our own is judged against a band of its own, the one
# that the prediction check measured before the finger tables, so that some of
# its rows lie inside it whatever the design's band is now
set own_limits [file join $here cases sizer low_power.limits.toml]
set own_band [file join $here cases sizer wide_band.tsv]
lassign [size_into design] design_folder design_report
lassign [size_into low_power $own_limits $own_band] own_folder own_report

test sizer-spec-1 {the ladder follows the specification and the netlist follows the ladder} -body {
    set design_ladder [dict get [sized $design_folder] ladder]
    set own_ladder [dict get [sized $own_folder] ladder]
    list [expr {$design_ladder ne $own_ladder}] \
        [expr {[fingers $design_folder] == [lindex $design_ladder end]}] \
        [expr {[fingers $own_folder] == [lindex $own_ladder end]}] \
        [expr {[fingers $own_folder] != [fingers $design_folder]}]
} -result {1 1 1 1}

test sizer-spec-2 {every code the sizer picks for its own specification meets it} -body {
    set own [nantic::spec::limits $own_limits]
    set table [nantic::prediction::read [file join $own_folder invamp_pred.tsv]]
    set misses {}
    dict for {corner codes} $table {
        set code [nantic::prediction::picked $table $corner]
        set figures [dict get $codes $code]
        foreach name {ugf supply_current} figure {ac.ugf_mhz ac.idd_ua} key {ugf_mhz idd_ua} {
            lappend misses {*}[nantic::spec::misses $own $name [list $figure [dict get $figures $key]]]
        }
    }
    # and the design's own ugf row is out of reach of some of those codes
    set design [nantic::spec::limits [file join $root signoff invamp_sky130.limits.toml]]
    set design_misses 0
    dict for {corner codes} $table {
        set figures [dict get $codes [nantic::prediction::picked $table $corner]]
        incr design_misses [llength [nantic::spec::misses $design {ugf supply_current} \
            [list ac.ugf_mhz [dict get $figures ugf_mhz] ac.idd_ua [dict get $figures idd_ua]]]]
    }
    list $misses [expr {$design_misses > 0}] [string match "*for $own_limits:*" $own_report]
} -result {{} 1 1}

test sizer-spec-3 {the report marks negative margins, edges and the unpredicted phase margin} -body {
    list [string match "*warning: * sits on an edge of its search range*" $design_report] \
        [string match "*predicts no phase margin*" $design_report] \
        [string match "*corners and mid-temperature points met 15 of 15*" $design_report]
} -result {1 1 1}

test sizer-spec-4 {a negative margin between corners is marked} -body {
    set tight [file join $work tight.limits.toml]
    set handle [open $tight w]
    puts $handle [string map {"min = 18" "min = 36" "max = 40" "max = 45"} [read_text $own_limits]]
    close $handle
    lassign [size_into tight $tight] folder report
    regexp -line {^  NEGATIVE MARGIN between corners: -\S+} $report
} -result 1

# The sizer's error band on the kit, recorded by the prediction check: the
# report marks a row at risk exactly when its margin lies inside the band
proc risks_expected {report band} {
    set expected {}
    foreach {- corner ugf current} [regexp -all -inline -line \
            {^  (\w+)\s+code \d+  ugf margin ([-+.0-9]+)  current margin ([-+.0-9]+)} $report] {
        if {$ugf < log(1 + [dict get $band ugf_pct] / 100.0)} {
            lappend expected "$corner ugf"
        }
        if {$current < log(1 + [dict get $band idd_pct] / 100.0)} {
            lappend expected "$corner current"
        }
    }
    return [lsort $expected]
}
proc risks_found {report} {
    set found {}
    foreach {- corner row} [regexp -all -inline -line {^  AT RISK: (\w+)\s+(\w+) margin} $report] {
        lappend found "$corner $row"
    }
    return [lsort $found]
}

test sizer-spec-8 {at a specification of our own the rows inside the error band are marked at risk, and no others} -body {
    set band [nantic::prediction::read_band $own_band sky130]
    set expected [risks_expected $own_report $band]
    list [expr {[llength $expected] > 0}] [expr {$expected eq [risks_found $own_report]}]
} -result {1 1}

test sizer-spec-9 {the design's own sizing marks the same way} -body {
    set band [nantic::prediction::read_band [file join $root designs invamp_band.tsv] sky130]
    expr {[risks_expected $design_report $band] eq [risks_found $design_report]}
} -result 1

test sizer-spec-5 {emitting from a folder without sizes fails} -body {
    exec tclsh [file join $tools emit.tcl] sky130 [file join $work empty]
} -returnCodes error -match glob -result {*is not sized in *empty*}

test sizer-spec-6 {a limits file of another kit is refused} -body {
    exec tclsh [file join $tools size.tcl] sky130 [file join $work other] \
        [file join $root signoff invamp_sg13g2.limits.toml]
} -returnCodes error -match glob -result {*specification of kit ihp-sg13g2, not sky130*}

test sizer-spec-7 {sizes of another kit are refused} -body {
    ::nantic::emit::design
    ::design::invamp::sizes ihp-sg13g2 $design_folder
} -returnCodes error -match glob -result {*holds sizes for sky130}

file delete -force $work
cleanupTests
