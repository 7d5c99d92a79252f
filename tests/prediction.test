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

# Error band: the largest error of each quantity over the corners
test prediction-band-1 {the largest error of each quantity, in both orders of two corners, by size whatever its sign} -body {
    set a {ugf_pct 3.0 idd_pct -12.5}
    set b {ugf_pct -9.6 idd_pct 4.0}
    list [nantic::prediction::band [dict create tt_27 $a ss_n40 $b]] \
        [nantic::prediction::band [dict create ss_n40 $b tt_27 $a]]
} -result {{ugf_pct 9.6 ugf_corner ss_n40 idd_pct 12.5 idd_corner tt_27} {ugf_pct 9.6 ugf_corner ss_n40 idd_pct 12.5 idd_corner tt_27}}

test prediction-band-2 {no errors, a missing quantity and a garbled error are refused} -body {
    set messages {}
    foreach errors [list {} {tt_27 {ugf_pct 1.0}} {tt_27 {ugf_pct 1.0 idd_pct 5%}} {tt_27 {ugf_pct NaN idd_pct 1}}] {
        catch {nantic::prediction::band $errors} message
        lappend messages $message
    }
    join $messages \n
} -match glob -result {*no errors to make a band of
*errors of tt_27 have no idd_pct
*idd_pct error of tt_27 is not a number: '5%'
*ugf_pct error of tt_27 is not a number: 'NaN'}

set band_file [file join [configure -tmpdir] band-[pid].tsv]

proc write_band_file {text} {
    global band_file
    set handle [open $band_file w]
    puts -nonewline $handle $text
    close $handle
    return $band_file
}

test prediction-band-3 {the band of each kit is read from its own line} -body {
    write_band_file "# a band file\nkit\tugf_pct\tidd_pct\nnokit\t1.50\t2.50\nsky130\t9.60\t11.50\n"
    list [nantic::prediction::read_band $band_file sky130] [nantic::prediction::read_band $band_file nokit]
} -result {{ugf_pct 9.60 idd_pct 11.50} {ugf_pct 1.50 idd_pct 2.50}}

test prediction-band-4 {a missing file, a kit without a line, a garbled or negative band and two lines for a kit are refused} -body {
    set messages {}
    file delete $band_file
    catch {nantic::prediction::read_band $band_file sky130} message
    lappend messages $message
    foreach text [list "kit\tugf_pct\tidd_pct\nnokit\t1\t2\n" "kit\tugf_pct\tidd_pct\nsky130\t9.6\n" \
            "kit\tugf_pct\tidd_pct\nsky130\t9.6\t-1\n" "kit\tugf_pct\tidd_pct\nsky130\t9.6\t1\nsky130\t9.6\t2\n" \
            "kit\tugf\tidd\nsky130\t9.6\t1\n"] {
        write_band_file $text
        catch {nantic::prediction::read_band $band_file sky130} message
        lappend messages $message
    }
    join $messages \n
} -match glob -result {*band file * does not exist
*holds no band for sky130
*garbled line in *
*idd_pct band of sky130 in * is not a number of 0 or more: '-1'
*holds two bands for sky130
*has the columns *}

test prediction-band-5 {writing the band of one kit keeps the other's and replaces its own} -body {
    write_band_file "# old header\nkit\tugf_pct\tidd_pct\nsky130\t9.60\t11.50\nnokit\t1.00\t2.00\n"
    nantic::prediction::band_text $band_file sky130 {ugf_pct 5.123 idd_pct 7} "# new header"
} -result "# new header\nkit\tugf_pct\tidd_pct\nnokit\t1.00\t2.00\nsky130\t5.12\t7.00\n"

# Rows at risk: a margin just inside the band is at risk, one just outside is
# not, in both orders of two corners
test prediction-risk-1 {a margin just inside the band is at risk and one just outside is not, in both orders} -body {
    set band {ugf_pct 10.0 idd_pct 15.0}
    set inside [expr {log(1.10) - 1e-6}]
    set outside [expr {log(1.10) + 1e-6}]
    set safe [expr {log(1.15) + 1e-6}]
    set first [nantic::prediction::at_risk [dict create tt_27 [list ugf $inside current $safe] \
        ss_n40 [list ugf $outside current $safe]] $band]
    set second [nantic::prediction::at_risk [dict create ss_n40 [list ugf $outside current $safe] \
        tt_27 [list ugf $inside current $safe]] $band]
    list [lmap risk $first {lrange $risk 0 1}] [lmap risk $second {lrange $risk 0 1}] \
        [format %.3f [lindex $first 0 2]] [lindex $first 0 3]
} -result {{{tt_27 ugf}} {{tt_27 ugf}} 10.000 10.0}

test prediction-risk-2 {the current row against its own band, just inside and just outside, in both orders} -body {
    set band {ugf_pct 10.0 idd_pct 15.0}
    set safe [expr {log(1.10) + 1e-6}]
    set inside [expr {log(1.15) - 1e-6}]
    set outside [expr {log(1.15) + 1e-6}]
    list [nantic::prediction::at_risk [dict create ff_125 [list ugf $safe current $outside] \
            tt_27 [list ugf $safe current $inside]] $band] \
        [nantic::prediction::at_risk [dict create tt_27 [list ugf $safe current $inside] \
            ff_125 [list ugf $safe current $outside]] $band]
} -match glob -result {{{tt_27 current 14.99* 15.0}} {{tt_27 current 14.99* 15.0}}}

test prediction-risk-3 {a negative margin and a loop gain without a crossing are at risk, a garbled margin is refused} -body {
    set band {ugf_pct 0.0 idd_pct 0.0}
    set risks [nantic::prediction::at_risk {tt_27 {ugf none current -0.01}} $band]
    catch {nantic::prediction::at_risk {tt_27 {ugf 0.1% current 0.1}} $band} message
    list [lmap risk $risks {lrange $risk 0 2}] $message
} -match glob -result {{{tt_27 ugf none} {tt_27 current -0.99*}} {*ugf margin of tt_27 is not a number: '0.1%'}}

file delete -force $band_file

cleanupTests
