# Crossings study: conditions, and the report of their figures

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools crossings.tcl]

set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary crossings-test-[pid]]
file delete -force $work
file mkdir $work

set limits [file join $root signoff invamp_sky130.limits.toml]
set rows [nantic::spec::limits $limits]

test crossings-1 {the conditions come from the design source} -body {
    set names [::crossings::conditions sky130]
    list [llength $names] [lindex $names 0] [expr {"ff_125_cap_high" in $names}] [expr {"tt_125_vdd_0.9" in $names}]
} -result {18 ss_n40_cap_low 1 1}

test crossings-2 {capacitor and supply factors} -body {
    set choices [::design::invamp::choices sky130]
    list [expr {[lindex [::crossings::parse sky130 ff_125_cap_high] 1] == [dict get $choices capacitor_corner high]}] \
        [::crossings::parse sky130 ss_n40_vdd_0.9]
} -result {1 {ss_n40 1.0 0.9}}

test crossings-3 {a garbled condition fails} -body {
    list [catch {::crossings::parse sky130 ff_125_cap_middle} one] $one \
        [catch {::crossings::parse sky130 ff_125_vdd_none}]
} -match glob -result {1 {*is not CORNER_cap_low*} 1}

# Figures for every condition: all inside every row, one condition outside as given
proc figures {name {outside {}}} {
    set folder [file join $::work $name]
    foreach condition [::crossings::conditions sky130] {
        set values {gain_db 40 ugf_mhz 35 pm_deg 89 idd_ua 40 t_settle_ns 50}
        if {[dict exists $outside $condition]} {
            set values [dict merge $values [dict get $outside $condition]]
        }
        file mkdir [file join $folder $condition]
        set handle [open [file join $folder $condition figures.txt] w]
        puts $handle "condition = $condition\ntrim_code = 3"
        dict for {key value} $values {
            puts $handle "$key = $value"
        }
        close $handle
    }
    return $folder
}

test crossings-4 {every row met gives the margins and no miss} -body {
    set text [::crossings::report $work $limits [figures good]]
    set ugf_margin [format %+.1f [expr {100.0 * (35.0 / [dict get $rows ugf min] - 1)}]]
    list [string match "*| ss n40 cap low | 3 | 40 |*| 35 | $ugf_margin % |*" $text] \
        [string match "*Every row is met at every condition.*" $text]
} -result {1 1}

test crossings-5 {a current just past its row and a slow step are named as misses} -body {
    set over [expr {[dict get $rows supply_current max] + 0.1}]
    set slow [expr {[dict get $rows settling max] + 0.1}]
    set text [::crossings::report $work $limits [figures bad [list ff_125_cap_high [list idd_ua $over] \
        tt_125_vdd_1.1 [list t_settle_ns $slow]]]]
    regexp -line {^Missed: .*$} $text line
    set line
} -match glob -result {Missed: supply_current at ff_125_cap_high: 60.1 uA; settling at tt_125_vdd_1.1: 150.1 ns.}

test crossings-8 {a failed bench is written down as a miss with its message} -body {
    set folder [figures failed]
    set path [file join $folder ss_n40_vdd_0.9 figures.txt]
    set handle [open $path w]
    puts $handle "condition = ss_n40_vdd_0.9\ntrim_code = 7\ngain_db = 42\nugf_mhz = 5\npm_deg = 89\nidd_ua = 3"
    puts $handle "failed settle: settle: the output steps by 0.291 V where charge balance gives 0.324 V"
    close $handle
    set text [::crossings::report $work $limits $folder]
    list [string match "*| ss n40 vdd 0.9 | 7 |*| failed | |*" $text] \
        [string match "*settling at ss_n40_vdd_0.9: the settle bench failed (settle: the output steps by 0.291 V*" $text] \
        [string match "*ugf at ss_n40_vdd_0.9: 5 MHz*" $text]
} -result {1 1 1}

test crossings-6 {a garbled figure and a missing condition fail} -body {
    set folder [figures garbled {ss_27_cap_low {ugf_mhz fast}}]
    set one [catch {::crossings::report $work $limits $folder} first]
    set folder [figures missing]
    file delete -force [file join $folder ff_27_cap_high]
    set two [catch {::crossings::report $work $limits $folder} second]
    list $one $first $two $second
} -match glob -result {1 {*ugf_mhz is not a finite number*} 1 {*ff_27_cap_high/figures.txt does not exist}}

test crossings-7 {a run folder without the corner's ac bench fails} -body {
    ::crossings::run [file join $work no_run] $limits ss_n40_cap_low [file join $work out]
} -returnCodes error -match glob -result {*header.spice does not exist}

file delete -force $work
cleanupTests
