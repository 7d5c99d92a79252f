package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require nantic

set cases [file join $here cases prediction]
set simulated {gm_input_us 1000 idd_ua 50 c_device_pf 0.25}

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
    lindex [nantic::prediction::compare [scaled c_device_pf 0.749] $simulated] 0 0
} -result c_device_pf

test prediction-4 {a factor of 2 either way fails} -body {
    list [llength [nantic::prediction::compare [scaled idd_ua 2] $simulated]] \
        [llength [nantic::prediction::compare [scaled idd_ua 0.5] $simulated]]
} -result {1 1}

test prediction-5 {a missing operating-point figure fails} -body {
    nantic::prediction::compare $simulated {gm_input_us 1000 idd_ua 50}
} -returnCodes error -match glob -result {*simulated figures have no c_device_pf}

test prediction-6 {a garbled operating-point figure fails} -body {
    list [catch {nantic::prediction::compare $simulated {gm_input_us 1000 idd_ua nan c_device_pf 0.25}} one] \
        [catch {nantic::prediction::compare $simulated {gm_input_us 1000 idd_ua abc c_device_pf 0.25}} two] \
        [catch {nantic::prediction::compare $simulated {gm_input_us 1000 idd_ua -5 c_device_pf 0.25}} three] $one
} -match glob -result {1 1 1 *not a positive number*}

# With 3.06 pF of load and wiring beside 0.25 pF of devices, a device
# capacitance at half or twice its value moves the node by under 8 %, which a
# comparison of the whole node would pass.
test prediction-device-1 {device capacitance at half and at twice its value fails} -body {
    set node [expr {3.06 + 0.25}]
    list [expr {abs((3.06 + 0.125) / $node - 1) < 0.25}] [expr {abs((3.06 + 0.5) / $node - 1) < 0.25}] \
        [lindex [nantic::prediction::compare [scaled c_device_pf 0.5] $simulated] 0 0] \
        [lindex [nantic::prediction::compare [scaled c_device_pf 2] $simulated] 0 0]
} -result {1 1 c_device_pf c_device_pf}

test prediction-device-2 {the compared quantities hold no node capacitance} -body {
    list [expr {"c_node_pf" in $::nantic::prediction::quantities}] [expr {"c_device_pf" in $::nantic::prediction::quantities}]
} -result {0 1}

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
