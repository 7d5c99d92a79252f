# Report tools: the layout's DRC count, the one-code study and the datasheet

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
set work [file join $temporary reports-test-[pid]]
file delete -force $work
file mkdir $work
configure {*}$argv -tmpdir $work

set limits [file join $root signoff invamp_sky130.limits.toml]
set rows [nantic::spec::limits $limits]

# DRC count
proc drc {text} {
    set log [makeFile $text layout_[incr ::logs].log]
    list [catch {exec tclsh [file join $::root tools drc_count.tcl] $log 2>@1} message] $message
}

test drc-1 {no error passes} -body {
    drc "Loading\nDRC errors: 0\n"
} -result {0 {DRC errors: 0}}

test drc-2 {one error and many errors fail} -body {
    list [lindex [drc "DRC errors: 1\n  poly.1 at 0 0\n"] 0] [lindex [drc "DRC errors: 12\n"] 0]
} -result {1 1}

test drc-3 {a log without the count, with it twice or garbled fails} -body {
    list [drc "Loading\n"] [lindex [drc "DRC errors: 0\nDRC errors: 0\n"] 0] [drc "DRC errors: many\n"]
} -match glob -result {{1 {*has 0 lines*}} 1 {1 {*garbled line*many*}}}

test drc-4 {a missing log fails} -body {
    exec tclsh [file join $root tools drc_count.tcl] [file join $work none.log]
} -returnCodes error -match glob -result {*does not exist}

# Run folder with the ac logs of the nine corners, each given as code -> ugf idd
proc run_folder {name sweeps} {
    set folder [file join $::work $name]
    dict for {corner codes} $sweeps {
        set lines [list "corner $corner"]
        dict for {code pair} $codes {
            lassign $pair ugf idd
            if {$ugf eq "none"} {
                lappend lines "code $code: no crossing, idd $idd uA"
            } else {
                lappend lines "code $code: ugf $ugf MHz, idd $idd uA"
            }
        }
        file mkdir [file join $folder spec ac $corner]
        set handle [open [file join $folder spec ac $corner command.log] w]
        puts $handle [join $lines \n]
        close $handle
    }
    return $folder
}

# Every corner alike: code c has 20 + 4c MHz and 30 + 5c uA
proc plain {} {
    set codes [dict create]
    foreach code {0 1 2 3 4 5 6 7} {
        dict set codes $code [list [expr {20 + 4 * $code}] [expr {30 + 5 * $code}]]
    }
    set sweeps [dict create]
    foreach process {tt ss ff} {
        foreach temperature {n40 27 125} {
            dict set sweeps ${process}_$temperature $codes
        }
    }
    return $sweeps
}

source [file join $root tools one_code_study.tcl]

# At tt, one temperature is made slower or hotter than the others
proc tt_row {sweeps} {
    set table [study [run_folder study_[incr ::studies] $sweeps] $::limits]
    return [lindex [split $table \n] 2]
}

test one-code-1 {the slow temperature is the worst, whichever it is} -body {
    set cold [plain]
    dict set cold tt_n40 [dict map {code pair} [dict get $cold tt_n40] {list [expr {[lindex $pair 0] * 0.8}] [lindex $pair 1]}]
    set hot [plain]
    dict set hot tt_125 [dict map {code pair} [dict get $hot tt_125] {list [expr {[lindex $pair 0] * 0.8}] [lindex $pair 1]}]
    list [lindex [split [tt_row $cold] |] end-1] [lindex [split [tt_row $hot] |] end-1]
} -result {{ tt_n40 } { tt_125 }}

test one-code-2 {the hungry temperature is the worst, whichever it is} -body {
    set cold [plain]
    dict set cold tt_n40 [dict map {code pair} [dict get $cold tt_n40] {list [lindex $pair 0] [expr {[lindex $pair 1] * 1.6}]}]
    set hot [plain]
    dict set hot tt_125 [dict map {code pair} [dict get $hot tt_125] {list [lindex $pair 0] [expr {[lindex $pair 1] * 1.6}]}]
    list [lindex [split [tt_row $cold] |] end-1] [lindex [split [tt_row $hot] |] end-1]
} -result {{ tt_n40 } { tt_125 }}

test one-code-3 {a code without a crossing prints as no crossing} -body {
    set sweeps [plain]
    foreach corner {tt_n40 tt_27 tt_125} {
        dict set sweeps $corner [dict map {code pair} [dict get $sweeps $corner] {list none [lindex $pair 1]}]
    }
    tt_row $sweeps
} -match glob -result {| tt | 0 | no crossing | * | tt_*}

test one-code-4 {a garbled sweep line and a missing corner fail} -body {
    set folder [run_folder garbled [plain]]
    set handle [open [file join $folder spec ac ss_27 command.log] a]
    puts $handle "code 3: ugf fast, idd 40 uA"
    close $handle
    file delete -force [file join $folder spec ac ff_125]
    set messages {}
    catch {study $folder $limits} message
    lappend messages $message
    file delete -force [file join $folder spec ac ss_27]
    catch {study $folder $limits} message
    lappend messages $message
} -match glob -result {{*garbled sweep line*ugf fast*} {*no ac log for ss_27*}}

# Datasheet procedures
source [file join $root tools datasheet.tcl]

test datasheet-mc-1 {the Monte Carlo range is the least and greatest sample, in both orders} -body {
    list [mc_range {41.5 38.4 50.6 44}] [mc_range {50.6 44 41.5 38.4}]
} -result {{38.4 50.6} {38.4 50.6}}

test datasheet-mc-2 {no samples fails} -body {
    mc_range {}
} -returnCodes error -result {datasheet: the run has no mc_ugf samples}

proc values {name lines} {
    set folder [file join $::work $name]
    file mkdir [file join $folder spec]
    set handle [open [file join $folder spec values.csv] w]
    puts $handle "row,where,value,unit,netlist"
    puts $handle [join $lines \n]
    close $handle
    return $folder
}

# The sign-off's values.csv carries 40 samples; the sentence once counted the
# figures of the last predicted corner instead
test datasheet-mc-3 {the sentence counts every sample and gives the least and greatest, in both orders} -body {
    set one [values mc_one [list "mc_ugf,tt_27 sample 1,38.4,MHz,x" "psrr,tt_27,5,dB,x" \
        "mc_ugf,tt_27 sample 2,50.6,MHz,x" "mc_ugf,tt_27 sample 3,44,MHz,x"]]
    set two [values mc_two [list "mc_ugf,tt_27 sample 3,44,MHz,x" "mc_ugf,tt_27 sample 2,50.6,MHz,x" \
        "mc_ugf,tt_27 sample 1,38.4,MHz,x"]]
    list [mismatch_summary $one] [expr {[mismatch_summary $one] eq [mismatch_summary $two]}]
} -result {{3 mismatch samples at tt_27, each trimmed by its own eight-code search: the unity-gain frequency ranges from 38.4 to 50.6 MHz.} 1}

test datasheet-mc-4 {a run without samples and a garbled sample fail} -body {
    set none [values mc_none [list "psrr,tt_27,5,dB,x"]]
    set garbled [values mc_garbled [list "mc_ugf,tt_27 sample 1,fast,MHz,x"]]
    list [catch {mismatch_summary $none} one] $one [catch {mismatch_summary $garbled} two] $two
} -match glob -result {1 {datasheet: the run has no mc_ugf samples} 1 {*garbled value of mc_ugf*}}

test datasheet-stretch-1 {a missed stretch row is listed with its worst corner, in both orders} -body {
    set psrr_min [dict get $rows psrr min]
    set low [expr {$psrr_min - 30}]
    set lower [expr {$psrr_min - 35}]
    set one [values stretch_one [list "psrr,tt_27,$low,dB,x" "psrr,ff_27,$lower,dB,x" "gbw_prediction,tt_27,4,%,x"]]
    set two [values stretch_two [list "gbw_prediction,tt_27,4,%,x" "psrr,ff_27,$lower,dB,x" "psrr,tt_27,$low,dB,x"]]
    list [stretch_misses $one $limits] [expr {[stretch_misses $one $limits] eq [stretch_misses $two $limits]}]
} -match glob -result {{{stretch row psrr, missed: * dB against at least * at ff_27, the worst of 2 corners}} 1}

test datasheet-stretch-2 {a met stretch row is not listed, one just past its limit is} -body {
    set max [dict get $rows gbw_prediction max]
    set inside [values inside [list "psrr,tt_27,[dict get $rows psrr min],dB,x" "gbw_prediction,tt_27,[expr {$max - 0.01}],%,x"]]
    set outside [values outside [list "psrr,tt_27,[dict get $rows psrr min],dB,x" "gbw_prediction,tt_27,[expr {$max + 0.01}],%,x"]]
    list [stretch_misses $inside $limits] [llength [stretch_misses $outside $limits]]
} -result {{} 1}

test datasheet-stretch-3 {a stretch row without values and a garbled value fail} -body {
    set none [values none [list "gbw_prediction,tt_27,4,%,x"]]
    set garbled [values garbled [list "psrr,tt_27,abc,dB,x" "gbw_prediction,tt_27,4,%,x"]]
    list [catch {stretch_misses $none $limits} one] $one [catch {stretch_misses $garbled $limits} two] $two
} -match glob -result {1 {*no values of the stretch row psrr} 1 {*garbled value of psrr*}}

test datasheet-stretch-4 {a row that values.csv leaves out is judged on the values given for it} -body {
    set max [dict get $rows gbw_prediction max]
    set folder [values left_out [list "psrr,tt_27,[dict get $rows psrr min],dB,x"]]
    list [stretch_misses $folder $limits [list gbw_prediction [list {tt_27 4} [list ff_125 [expr {$max + 0.1}]]]]] \
        [stretch_misses $folder $limits [list gbw_prediction {{tt_27 4} {ff_125 5}}]]
} -match glob -result {{{stretch row gbw_prediction, missed: 15.1 % against at most 15 at ff_125, the worst of 2 corners}} {}}

test datasheet-sweep-1 {the sweep reader keeps a code without a crossing} -body {
    set sweeps [plain]
    dict set sweeps tt_27 0 {none 30}
    dict get [sweep [run_folder sweep_read $sweeps] tt_27] 0
} -result {none 30}

test datasheet-pelgrom-1 {the Pelgrom check is taken from the mc folder, and a missing one fails} -body {
    set folder [file join $::work pelgrom]
    file mkdir $folder
    set missing [list [catch {pelgrom $folder sky130} message] $message]
    set handle [open [file join $folder pelgrom.md] w]
    puts $handle "### Pelgrom check at tt_27\n\nBoth ratios lie within 0.67 to 1.5.\n"
    close $handle
    list {*}$missing [pelgrom $folder sky130]
} -match glob -result {1 {datasheet: */pelgrom/pelgrom.md does not exist (make pelgrom PELGROM_BUILD=sky130)} {### Pelgrom check at tt_27

Both ratios lie within 0.67 to 1.5.}}

file delete -force $work
cleanupTests
