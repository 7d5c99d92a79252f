# Pelgrom check: the kit's device mismatch, the estimate at a fixed code and
# the reading of the samples of make mc

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools pelgrom.tcl]
set project_root $root

set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary pelgrom-test-[pid]]
file delete -force $work
file mkdir $work
set cases [file join $here cases pelgrom]

# The sizes that the sizer writes for SKY130, in FOLDER/build/sky130
proc write_sizes {folder} {
    set path [file join $folder build sky130 invamp_sizes.dict]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# test sizes, written by tests/pelgrom.test"
    puts $handle [concat {kit sky130 input {l_n 0.5 l_p 0.5 wn 1.7 wp 4.25} degeneration {l 0.15}} \
        {slices {3 1 1 1 2 1 3 3} order {4 7 6 0 3 1 6 0 7 2 5 0 6 7 4} ladder {3 4 5 6 8 9 12 15}} \
        $::design::invamp::integrator]
    close $handle
    return $folder
}

# A copy of a case folder to work in
proc copy_case {name} {
    set target [file join $::work $name-[incr ::copies]]
    file copy [file join $::cases $name] $target
    return $target
}

proc sample {number chosen} {
    dict create sample $number chosen $chosen codes {}
}

proc relative_error {value expected} {
    expr {abs($value / $expected - 1)}
}

set sizes [::design::invamp::sizes sky130 [file join [write_sizes [file join $work project]] build sky130]]

# kit figures

test pelgrom-device-1 {the SKY130 input nMOS has the VT sigma of the kit's matching constant and geometry factor} -body {
    # sw_mm_vth0_sky130_fd_pr__nfet_01v8 over the root of W L, times the nMOS delvto geometry factor
    set hand [expr {3.356e-3 / sqrt(1.7 * 0.5) * (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 1.7 + 0.965)
        * (0.001 * 56 / (1.7 * 0.5) + 0.999)}]
    set device [nantic::mismatch::device sky130 n 1.7 0.5]
    list [expr {[relative_error [dict get $device vt] $hand] < 0.001}] [dict get $device beta] \
        [format %.2f [expr {1000 * [dict get $device vt]}]]
} -result {1 0.0 4.82}

test pelgrom-device-2 {the SKY130 pMOS has no geometry factor on its VT draw} -body {
    set device [nantic::mismatch::device sky130 p 4.25 0.5]
    expr {[relative_error [dict get $device vt] [expr {5.856e-3 / sqrt(4.25 * 0.5)}]] < 0.001}
} -result 1

test pelgrom-device-3 {the SG13G2 nMOS draws VT by area, and beta by area, width and length} -body {
    set device [nantic::mismatch::device ihp-sg13g2 n 1.0 2]
    set beta [expr {hypot(hypot(0.005 / sqrt(2.0), 4e-9 / 1e-6), 2e-9 / 2e-6)}]
    list [expr {[relative_error [dict get $device vt] [expr {3.9e-3 / sqrt(2.0)}]] < 0.001}] \
        [expr {[relative_error [dict get $device beta] $beta] < 0.001}] [lsort [dict get $device names]]
} -result {1 1 {sg13g2_lv_nmos_delvto_mm sg13g2_lv_nmos_dl_mm sg13g2_lv_nmos_dw_mm sg13g2_lv_nmos_factuo_mm}}

test pelgrom-device-4 {only the parameters that size a draw are named} -body {
    dict get [nantic::mismatch::device sky130 n 1.7 0.5] names
} -result {mc_mm_switch mismatch_factor sw_mm_vth0_sky130_fd_pr__nfet_01v8}

test pelgrom-device-5 {an unknown kit stops the reading} -body {
    nantic::mismatch::device nokit n 1 1
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

test pelgrom-evaluate-1 {every agauss is a draw of its own, and numbers take SPICE suffixes} -body {
    set value [nantic::mismatch::evaluate {2u * agauss(1, 0.1, 2) + agauss(0, x, 1)} {x 3} {test#1 2.0} test seen]
    list [format %.6g $value] [dict get $seen draws]
} -result {2.2e-06 {test#1 test#2}}

test pelgrom-evaluate-2 {a name that no file sets stops the evaluation} -body {
    nantic::mismatch::evaluate {sqrt(l * w * mult)} {l 1 w 1} {} delvto
} -returnCodes error -match glob -result {*delvto uses mult*}

# estimate

test pelgrom-estimate-1 {the current's sigma matches a second calculation from the device VTs} -body {
    set estimate [nantic::mismatch::estimate sky130 tt_27 $sizes 4]
    set a [dict get $estimate n effective]
    set b [dict get $estimate p effective]
    set hand [expr {$a * $b / ($a + $b) * hypot(4.815e-3, 4.017e-3) / sqrt(8)}]
    list [dict get $estimate fingers] [expr {[relative_error [dict get $estimate idd] $hand] < 0.01}]
} -result {8 1}

test pelgrom-estimate-2 {the ugf spreads less than the current where gm goes as less than ID} -body {
    set estimate [nantic::mismatch::estimate sky130 tt_27 $sizes 4]
    set k [expr {([dict get $estimate n exponent] + [dict get $estimate p exponent]) / 2}]
    list [expr {$k > 0.5 && $k < 1}] [expr {[relative_error [dict get $estimate ugf] [expr {$k * [dict get $estimate idd]}]] < 0.1}]
} -result {1 1}

test pelgrom-estimate-3 {more fingers on give less spread, as one over the root of their number} -body {
    set three [dict get [nantic::mismatch::estimate sky130 tt_27 $sizes 0] idd]
    set twelve [dict get [nantic::mismatch::estimate sky130 tt_27 $sizes 6] idd]
    format %.2f [expr {$three / $twelve}]
} -result 2.00

test pelgrom-estimate-4 {a code off the ladder is refused} -body {
    nantic::mismatch::estimate sky130 tt_27 $sizes 8
} -returnCodes error -match glob -result {*code '8' is not one of the 8 codes*}

# bound

test pelgrom-bound-1 {a ratio just inside either bound passes} -body {
    nantic::mismatch::judge {idd 1.49 ugf 0.67}
} -result {}

test pelgrom-bound-2 {a ratio just outside either bound fails} -body {
    list [nantic::mismatch::judge {idd 1.51 ugf 1.0}] [nantic::mismatch::judge {idd 1.0 ugf 0.66}] \
        [nantic::mismatch::judge {idd 2.0 ugf 0.5}]
} -result {idd ugf {idd ugf}}

test pelgrom-bound-3 {a ratio that is not a finite number fails} -body {
    nantic::mismatch::judge {idd NaN ugf Inf}
} -result {idd ugf}

# code split

test pelgrom-code-1 {the code most samples chose is taken, with the larger count first or last} -body {
    list [nantic::mismatch::fixed_code [list [sample 1 4] [sample 2 4] [sample 3 3]]] \
        [nantic::mismatch::fixed_code [list [sample 1 3] [sample 2 4] [sample 3 4]]] \
        [nantic::mismatch::fixed_code [list [sample 1 3] [sample 2 3] [sample 3 4]]] \
        [nantic::mismatch::fixed_code [list [sample 1 4] [sample 2 3] [sample 3 3]]]
} -result {4 4 3 3}

test pelgrom-code-2 {the split counts every chosen code in code order} -body {
    nantic::mismatch::choices [list [sample 1 4] [sample 2 3] [sample 3 4] [sample 4 0]]
} -result {0 1 3 1 4 2}

test pelgrom-code-3 {a tie stops the choice} -body {
    nantic::mismatch::fixed_code [list [sample 1 4] [sample 2 3]]
} -returnCodes error -match glob -result {*codes 3 and 4 are chosen by 1 samples each; give the code}

# samples

test pelgrom-samples-1 {every sample's sweep and chosen code are read} -body {
    set samples [nantic::mismatch::samples [file join $cases spread] tt_27]
    list [llength $samples] [nantic::mismatch::choices $samples] \
        [dict get [lindex $samples 0] codes 0] [dict get [lindex $samples 0] chosen]
} -result {5 {3 1 4 4} {ugf 18.83 idd 14.38} 4}

test pelgrom-samples-2 {a sample without the line of one code fails} -body {
    nantic::mismatch::samples [file join $cases missing_code] tt_27
} -returnCodes error -match glob -result {*sample_10002/command.log has no sweep line for code 5}

test pelgrom-samples-3 {a garbled sweep line fails} -body {
    nantic::mismatch::samples [file join $cases garbled] tt_27
} -returnCodes error -match glob -result {*garbled sweep line in *sample_10002/command.log: 'code 2: ugf 31.58x MHz, idd 24.44 uA'}

test pelgrom-samples-4 {a corner without samples fails} -body {
    set folder [copy_case spread]
    file delete -force [file join $folder tt_27 seed_1]
    nantic::mismatch::samples $folder tt_27
} -returnCodes error -match glob -result {*no samples at tt_27*}

test pelgrom-samples-5 {a sample without its log fails, and so does a missing corner} -body {
    set folder [copy_case spread]
    file delete [file join $folder tt_27 seed_1 spec mc tt_27_sample_10003 command.log]
    list [catch {nantic::mismatch::samples $folder tt_27} one] $one \
        [catch {nantic::mismatch::samples $folder ss_n40} two] $two
} -match glob -result {1 {*sample 10003 has no *command.log} 1 {*ss_n40 does not exist (make mc)}}

test pelgrom-samples-6 {a code line repeated or a second chosen code fails} -body {
    set folder [copy_case spread]
    set log [file join $folder tt_27 seed_1 spec mc tt_27_sample_10001 command.log]
    set handle [open $log a]
    puts $handle "trim_code = 3"
    close $handle
    set second [copy_case spread]
    set log [file join $second tt_27 seed_1 spec mc tt_27_sample_10001 command.log]
    set handle [open $log a]
    puts $handle "code 6: ugf 73.63 MHz, idd 58.4 uA"
    close $handle
    list [catch {nantic::mismatch::samples $folder tt_27} one] $one \
        [catch {nantic::mismatch::samples $second tt_27} two] $two
} -match glob -result {1 {*no single line 'trim_code = CODE'*} 1 {*code 6 appears twice*}}

test pelgrom-measured-1 {sigma/mean at the fixed code is taken over every sample} -body {
    set samples [nantic::mismatch::samples [file join $cases spread] tt_27]
    set measured [nantic::mismatch::measured $samples 4]
    set values {38.28 38.71 39.15 39.58 38.93}
    lassign [nantic::mismatch::statistics $values] mean sigma
    list [format %.4g [dict get $measured idd mean]] [format %.4g [expr {[dict get $measured idd relative] / ($sigma / $mean)}]]
} -result {38.93 1}

test pelgrom-measured-2 {a sample without a crossing at the fixed code fails} -body {
    set samples [list [dict create sample 1 chosen 4 codes {4 {ugf 50 idd 39}}] \
        [dict create sample 2 chosen 4 codes {4 {ugf {above 1000} idd 39}}]]
    nantic::mismatch::measured $samples 4
} -returnCodes error -match glob -result {*sample 2 has no ugf at code 4*}

test pelgrom-measured-3 {one sample gives no sigma} -body {
    nantic::mismatch::measured [list [dict create sample 1 chosen 4 codes {4 {ugf 50 idd 39}}]] 4
} -returnCodes error -match glob -result {*at least 2 samples*}

# whole check

test pelgrom-check-1 {a spread near the estimate passes and writes its text} -body {
    set root [file join $work project]
    set folder [copy_case spread]
    lassign [check sky130 $folder tt_27 "a test run"] text outside
    list $outside [file exists [file join $folder pelgrom.md]] \
        [regexp {Chosen codes: code 3: 1, code 4: 4\.} $text] [regexp {and the check passes} $text]
} -cleanup {
    set root $project_root
} -result {{} 1 1 1}

test pelgrom-check-2 {three times the spread fails on both figures} -body {
    set root [file join $work project]
    set folder [copy_case wide]
    lassign [check sky130 $folder tt_27 "a test run"] text outside
    list $outside [regexp {and the check fails} $text]
} -cleanup {
    set root $project_root
} -result {{idd ugf} 1}

test pelgrom-check-3 {the command fails on a missing folder and on no samples} -body {
    set empty [file join $work empty]
    file mkdir [file join $empty tt_27]
    list [catch {exec tclsh [file join $project_root tools pelgrom.tcl] sky130 [file join $work none] tt_27 run} one] $one \
        [catch {exec tclsh [file join $project_root tools pelgrom.tcl] sky130 $empty tt_27 run} two] $two
} -match glob -result {1 {pelgrom: *does not exist (make mc)*} 1 {pelgrom: *no samples at tt_27*}}

file delete -force $work
cleanupTests
