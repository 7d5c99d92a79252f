# Pelgrom check on the samples of make mc:
# tclsh tools/pelgrom.tcl KIT MC_FOLDER CORNER RUN_NAME ?CODE?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic
source [file join $root designs invamp.tcl]

proc percent {value} {
    return [format "%.3g %%" [expr {100.0 * $value}]]
}

proc millivolts {value} {
    return [format %.3g [expr {1000.0 * $value}]]
}

proc report {corner code samples measured estimate ratios outside command run} {
    variable ::nantic::mismatch::bound
    set count [llength $samples]
    set counts [nantic::mismatch::choices $samples]
    set split [join [lmap {chosen number} $counts {format "code %d: %d" $chosen $number}] {, }]
    lassign [nantic::mismatch::statistics [nantic::mismatch::values $samples ugf]] chosen_mean chosen_sigma

    set lines [list "### Pelgrom check at $corner" "" \
        "At a fixed trim code the spread of the current and of the unity-gain frequency comes only from the mismatch of the fingers that are on, and we compare it there with a hand estimate from the kit's own mismatch figures. The figures come from $command on $run, $count samples at $corner, each read at code $code of its eight-code sweep." "" \
        "| figure | mean | sigma/mean | estimate | measured / estimate |" "|---|---|---|---|---|"]
    foreach figure {idd ugf} unit {uA MHz} {
        lappend lines [format "| %s at code %d | %.4g %s | %s | %s | %.2f |" $figure $code \
            [dict get $measured $figure mean] $unit [percent [dict get $measured $figure relative]] \
            [percent [dict get $estimate $figure]] [dict get $ratios $figure]]
    }
    lappend lines [format "| ugf at the chosen code | %.4g MHz | %s | | |" $chosen_mean [percent [expr {$chosen_sigma / $chosen_mean}]]]
    lappend lines "" "Chosen codes: $split." ""
    set verdict [expr {[llength $outside] ? "The ratio of [join $outside { and }] lies outside" : "Both ratios lie within"}]
    lappend lines [format "%s %.2f to %.2g and the check %s. A misread factor of 2 in the kit's mismatch would move a ratio past the bound, while %d samples give sigma within about %.0f %%." \
        $verdict [expr {1.0 / $bound}] $bound [expr {[llength $outside] ? "fails" : "passes"}] $count \
        [expr {100.0 / sqrt(2.0 * ($count - 1))}]] ""

    lappend lines "The estimate takes the [dict get $estimate fingers] fingers of code $code together at the trip point, with the operating point from the gm/ID tables at $corner." "" \
        "| | nMOS | pMOS |" "|---|---|---|"
    foreach {label key format} {
        "W / L (um)" size ""
        "sigma VT of one device (mV)" vt mv
        "sigma beta/beta of one device" beta percent
        "sigma VT from its switch (mV)" switch_vt mv
        "gm/ID (1/V)" gm_id %.3g
        "gm Rs" gm_rs %.2g
        "exponent k of gm in ID" exponent %.2f
    } {
        set cells {}
        foreach type {n p} {
            set side [dict get $estimate $type]
            switch -exact -- $format {
                "" {lappend cells "[dict get $side w] / [dict get $side l]"}
                mv {lappend cells [millivolts [dict get $side $key]]}
                percent {lappend cells [percent [dict get $side $key]]}
                default {lappend cells [format $format [dict get $side $key]]}
            }
        }
        lappend lines "| $label | [join $cells { | }] |"
    }
    lappend lines "" \
        "With a and b the gm/ID of the nMOS and pMOS divided by 1 + gm Rs, the current moves by dI/I = (-a b (dVTn + dVTp) + b dBn + a dBp) / (a + b), where each shift is the average over the fingers that are on and its sigma falls with the square root of their number. VT mismatch gives [format %.0f [expr {100 * [dict get $estimate vt_share]}]] % of the variance of the current. The unity-gain frequency follows the sum of the degenerated transconductances, and each gm goes as ID to the power k along VGS, so its sigma/mean is about k times that of the current, and the beta shifts pass with 1 - k besides. A degeneration switch moves the source of its input device by gm Rs times its own VT shift and by I Rs times its beta shift, which we add to the VT of that input device." "" \
        "The device figures are the kit's mismatch expressions evaluated at these sizes, one draw for every device, from [join [lmap name [lsort -unique [dict get $estimate names]] {format "`%s`" $name}] {, }]."
    return [join $lines \n]
}

proc check {kit folder corner run {given ""}} {
    global root
    set samples [nantic::mismatch::samples $folder $corner]
    set code [expr {$given eq "" ? [nantic::mismatch::fixed_code $samples] : $given}]
    set measured [nantic::mismatch::measured $samples $code]
    set build [dict get [nantic::kit::get $kit] build]
    set sizes [::design::invamp::sizes $kit [file join $root build $build]]
    set estimate [nantic::mismatch::estimate $kit $corner $sizes $code]
    set ratios [dict create]
    foreach figure {idd ugf} {
        dict set ratios $figure [expr {[dict get $measured $figure relative] / [dict get $estimate $figure]}]
    }
    set outside [nantic::mismatch::judge $ratios]
    set command [string trim "tclsh tools/pelgrom.tcl $kit $folder $corner $given"]
    set result [report $corner $code $samples $measured $estimate $ratios $outside $command $run]
    set handle [open [file join $folder pelgrom.md] w]
    puts $handle $result
    close $handle
    return [list $result $outside]
}

if {[info script] eq $argv0} {
    if {[llength $argv] ni {4 5}} {
        puts stderr "usage: tclsh tools/pelgrom.tcl KIT MC_FOLDER CORNER RUN_NAME ?CODE?"
        exit 2
    }
    if {[catch {check {*}$argv} found]} {
        puts stderr "pelgrom: $found"
        exit 1
    }
    lassign $found result outside
    puts $result
    if {[llength $outside]} {
        puts stderr "pelgrom: measured / estimate of [join $outside { and }] lies outside the bound"
        exit 1
    }
}
