# Monte Carlo summary: samples, statistics, the worst sample and the misses

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools mc.tcl]

set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary mc-test-[pid]]
file delete -force $work
file mkdir $work

set limits [file join $root signoff invamp_sky130.limits.toml]
set spec [nantic::spec::limits $limits]
set ugf_min [dict get $spec ugf min]
set idd_max [dict get $spec supply_current max]

proc sample {number ugf idd {gain 41} {pm 89} {code 4}} {
    dict create sample $number run none ugf_mhz $ugf ugf_chosen_mhz $ugf trim_code $code \
        gain_db $gain pm_deg $pm idd_ua $idd
}

test mc-statistics-1 {mean and sample sigma of a known set} -body {
    lassign [::mc::statistics {2 4 4 4 5 5 7 9}] mean sigma
    list $mean [format %.6f $sigma]
} -result {5.0 2.138090}

test mc-statistics-2 {one value gives no sigma} -body {
    ::mc::statistics {3}
} -returnCodes error -match glob -result {*at least 2 values*}

test mc-sigmas-1 {distance to a lower and an upper limit, on the good side positive} -body {
    list [::mc::sigmas {min 25.6} 35.6 2.0] [::mc::sigmas {max 60} 50 4.0] [::mc::sigmas {max 60} 64 4.0]
} -result {5.0 2.5 -1.0}

test mc-worst-1 {the worst sample is the smallest margin on ugf or current, in both orders} -body {
    set slow [sample 10001 [expr {$ugf_min * 1.05}] 40]
    set hungry [sample 10002 40 [expr {$idd_max / 1.03}]]
    set fine [sample 10003 40 40]
    list [dict get [::mc::worst $spec [list $slow $hungry $fine]] sample] \
        [dict get [::mc::worst $spec [list $fine $hungry $slow]] sample] \
        [dict get [::mc::worst $spec [list $fine $slow]] sample]
} -result {10002 10002 10001}

test mc-worst-2 {a tie goes to the lower sample number} -body {
    dict get [::mc::worst $spec [list [sample 20002 40 40] [sample 20001 40 40]]] sample
} -result 20001

test mc-misses-1 {a sample just past each row is caught, one just inside is not} -body {
    set gain [dict get $spec dc_gain min]
    set pm [dict get $spec phase_margin min]
    list [::mc::misses $spec [sample 1 [expr {$ugf_min + 0.01}] [expr {$idd_max - 0.01}] [expr {$gain + 0.01}] [expr {$pm + 0.01}]]] \
        [::mc::misses $spec [sample 2 [expr {$ugf_min - 0.01}] 40]] \
        [::mc::misses $spec [sample 3 40 [expr {$idd_max + 0.01}]]] \
        [::mc::misses $spec [sample 4 40 40 [expr {$gain - 0.01}]]] \
        [::mc::misses $spec [sample 5 40 40 41 [expr {$pm - 0.01}]]]
} -result {{} ugf supply_current dc_gain phase_margin}

test mc-binwidth-1 {bin widths are round and put about 25 bins across the values} -body {
    list [::mc::binwidth {0 5}] [::mc::binwidth {27.33 30.03}] [::mc::binwidth {4 4 4}]
} -result {0.2 0.2 1.0}

# A folder of the layout that signoff sim writes
proc run_folder {name logs} {
    set folder [file join $::work $name]
    foreach {seed sample text} $logs {
        set run [file join $folder tt_27 seed_$seed spec mc tt_27_sample_$sample]
        file mkdir $run
        set handle [open [file join $run command.log] w]
        puts $handle $text
        close $handle
    }
    return $folder
}

set good "ugf_mhz = 45\nugf_chosen_mhz = 45\ntrim_code = 4\ngain_db = 41.8\npm_deg = 89.6\nidd_ua = 39"

test mc-samples-1 {samples of every seed are read with their numbers} -body {
    set folder [run_folder read [list 1 10001 $good 1 10002 $good 2 20001 $good]]
    lsort [lmap sample [::mc::samples $folder tt_27] {dict get $sample sample}]
} -result {10001 10002 20001}

test mc-samples-2 {a garbled or missing figure and an empty corner fail} -body {
    set garbled [run_folder garbled [list 1 10001 [string map {"idd_ua = 39" "idd_ua = many"} $good]]]
    set missing [run_folder missing [list 1 10001 [string map {"pm_deg = 89.6" ""} $good]]]
    list [catch {::mc::samples $garbled tt_27} one] $one [catch {::mc::samples $missing tt_27} two] $two \
        [catch {::mc::samples $missing ss_n40} three] $three
} -match glob -result {1 {*idd_ua is not a finite number*} 1 {*no line 'pm_deg = number'*} 1 {*no samples at ss_n40*}}

file delete -force $work
cleanupTests
