package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require nantic

set cases [file join $here cases prediction]
set simulated {gm_input_us 1000 idd_ua 50 c_node_pf 3.0}

proc scaled {quantity factor} {
    global simulated
    set predicted $simulated
    dict set predicted $quantity [expr {[dict get $simulated $quantity] * $factor}]
    return $predicted
}

test prediction-1 {just inside 25 % on both sides passes} -body {
    list [nantic::prediction::compare [scaled idd_ua 1.249] $simulated] \
        [nantic::prediction::compare [scaled idd_ua 0.751] $simulated]
} -result {{} {}}

test prediction-2 {just past 25 % above fails} -body {
    lindex [nantic::prediction::compare [scaled gm_input_us 1.251] $simulated] 0 0
} -result gm_input_us

test prediction-3 {just past 25 % below fails} -body {
    lindex [nantic::prediction::compare [scaled c_node_pf 0.749] $simulated] 0 0
} -result c_node_pf

test prediction-4 {a factor of 2 either way fails} -body {
    list [llength [nantic::prediction::compare [scaled idd_ua 2] $simulated]] \
        [llength [nantic::prediction::compare [scaled idd_ua 0.5] $simulated]]
} -result {1 1}

test prediction-5 {a missing operating-point figure fails} -body {
    nantic::prediction::compare $simulated {gm_input_us 1000 idd_ua 50}
} -returnCodes error -match glob -result {*simulated figures have no c_node_pf}

test prediction-6 {a garbled operating-point figure fails} -body {
    list [catch {nantic::prediction::compare $simulated {gm_input_us 1000 idd_ua nan c_node_pf 3}} one] \
        [catch {nantic::prediction::compare $simulated {gm_input_us 1000 idd_ua abc c_node_pf 3}} two] \
        [catch {nantic::prediction::compare $simulated {gm_input_us 1000 idd_ua -5 c_node_pf 3}} three] $one
} -match glob -result {1 1 1 *not a positive number*}

test prediction-read-1 {predictions and the picked code per corner} -body {
    set table [nantic::prediction::read [file join $cases good.tsv]]
    list [nantic::prediction::picked $table tt_27] [nantic::prediction::picked $table ff_125] \
        [dict get $table tt_27 1 idd_ua]
} -result {1 0 50}

test prediction-read-2 {refusals} -body {
    set messages {}
    foreach file {garbled.tsv columns.tsv missing.tsv} {
        catch {nantic::prediction::read [file join $cases $file]} message
        lappend messages $message
    }
    set table [nantic::prediction::read [file join $cases unpicked.tsv]]
    catch {nantic::prediction::picked $table tt_27} message
    lappend messages $message
    catch {nantic::prediction::picked $table ss_n40} message
    lappend messages $message
    join $messages \n
} -match glob -result {*idd_ua is not a number*
*has the columns*
*does not exist
*no code is marked as picked at tt_27
*no prediction for corner ss_n40}

cleanupTests
