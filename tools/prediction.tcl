# Prediction check of the sizer: tclsh tools/prediction.tcl KIT ?FOLDER? ?--band?
#
# At every corner, the code the sizer picked is simulated at its trip point on
# the netlist emitted into FOLDER (build/KIT by default), and the predicted gm of
# the input devices, supply current and device capacitance on the node must lie
# within 25 % of the operating point. The loop-gain bench then simulates the
# unity-gain frequency of the same code, and the largest errors of the
# predicted ugf and current over the corners are the sizer's error band on the
# kit. The band must not exceed the one recorded in designs/invamp_band.tsv,
# which the sizer reads to mark rows at risk; --band writes the measured band
# there.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic
source [file join $root designs invamp.tcl]

# Runs SCRIPT with the kit's ngspice start file in FOLDER and its
# environment set, as nantic::char::simulate does for its own decks
proc kit_run {kit folder script} {
    nantic::kit::prepare_run $kit $folder
    set saved [dict create]
    set environment [dict get [nantic::kit::get $kit] env]
    dict for {key value} $environment {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
        }
        set ::env($key) $value
    }
    try {
        return [uplevel 1 $script]
    } finally {
        foreach key [dict keys $environment] {
            if {[dict exists $saved $key]} {
                set ::env($key) [dict get $saved $key]
            } else {
                unset -nocomplain ::env($key)
            }
        }
    }
}

set write_band [expr {[lindex $argv end] eq "--band"}]
if {$write_band} {
    set argv [lrange $argv 0 end-1]
}
if {[llength $argv] ni {1 2}} {
    puts stderr "usage: tclsh tools/prediction.tcl KIT ?FOLDER? ?--band?"
    exit 2
}
lassign $argv kit folder
set band_path [file join $root designs invamp_band.tsv]

if {[catch {
    set build [dict get [nantic::kit::get $kit] build]
    if {$folder eq ""} {
        set folder [file join $root build $build]
    }
    set table [nantic::prediction::read [file join $folder invamp_pred.tsv]]
    set netlist [file join $folder invamp.spice]
    set misses 0
    set errors [dict create]
    set load_pf [dict get [::design::invamp::choices $kit] load_pf]
    set vdd [dict get [nantic::kit::get $kit] vdd]
    puts [format "%-7s %4s  %24s  %24s  %24s  %24s" corner code "gm_input_us pred/sim" "idd_ua pred/sim" "c_device_pf pred/sim" "ugf_mhz pred/sim"]
    foreach corner [nantic::char::corners] {
        set code [nantic::prediction::picked $table $corner]
        set predicted [dict get $table $corner $code]
        set simulated [nantic::prediction::simulate $kit $corner $netlist $code \
            [file join $folder prediction]]
        set line [format "%-7s %4d" $corner $code]
        foreach quantity $::nantic::prediction::quantities {
            set p [dict get $predicted $quantity]
            set s [dict get $simulated $quantity]
            append line [format "  %9.4g %9.4g %+5.1f %%" $p $s [expr {100.0 * ($p / $s - 1)}]]
        }
        # unity-gain frequency of the same code in the loop-gain bench
        lassign [nantic::char::parse_corner $corner] process temperature
        set header [file join $folder prediction header_$corner.spice]
        file mkdir [file dirname $header]
        set handle [open $header w]
        puts $handle "* $corner\n[nantic::kit::lib_line $kit $process]\n.temp $temperature"
        close $handle
        set loop [kit_run $kit [file join $folder prediction] {
            nantic::bench::loopgain [file join $folder prediction] ac_$corner \
                [list $header $netlist] $vdd $code $load_pf
        }]
        set p [dict get $predicted ugf_mhz]
        set s [dict get $loop ugf_mhz]
        append line [format "  %9.4g %9.4g %+5.1f %%" $p $s [expr {100.0 * ($p / $s - 1)}]]
        dict set errors $corner [dict create ugf_pct [expr {100.0 * ($p / $s - 1)}] \
            idd_pct [expr {100.0 * ([dict get $predicted idd_ua] / [dict get $simulated idd_ua] - 1)}]]
        set missed [nantic::prediction::compare $predicted $simulated]
        if {[llength $missed] > 0} {
            incr misses [llength $missed]
            append line "  outside 25 %: [join [lmap miss $missed {lindex $miss 0}] {, }]"
        }
        puts $line
    }
    set band [nantic::prediction::band $errors]
    puts [format "error band on %s: ugf %.2f %% (%s), current %.2f %% (%s)" $kit \
        [dict get $band ugf_pct] [dict get $band ugf_corner] [dict get $band idd_pct] [dict get $band idd_corner]]
    if {$write_band} {
        # the text keeps the other kits' bands, so it is made before the file is opened
        set text [nantic::prediction::band_text $band_path $kit $band \
            "# Error band of the amplifier sizer per kit in percent, written by tools/prediction.tcl --band from the prediction check"]
        set handle [open $band_path w]
        puts -nonewline $handle $text
        close $handle
        puts "wrote the band of $kit into $band_path"
    }
    set recorded [nantic::prediction::read_band $band_path $kit]
    foreach quantity {ugf_pct idd_pct} {
        if {[dict get $band $quantity] > [dict get $recorded $quantity] + 0.005} {
            puts [format "the %s error %.2f %% exceeds the band of %.2f %% recorded in %s" \
                [string map {_pct ""} $quantity] [dict get $band $quantity] [dict get $recorded $quantity] $band_path]
            incr misses
        }
    }
} message]} {
    puts stderr "prediction check failed: $message"
    exit 1
}
if {$misses > 0} {
    puts "$misses predictions outside 25 % of the operating point or outside the recorded band"
    exit 1
}
puts "every prediction within 25 % of the operating point, and the errors within the recorded band"
