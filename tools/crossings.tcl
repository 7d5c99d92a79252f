# Crossings study of the amplifier, which gates nothing:
#   tclsh tools/crossings.tcl list LIMITS
#   tclsh tools/crossings.tcl run RUN_FOLDER LIMITS CONDITION FOLDER
#   tclsh tools/crossings.tcl report RUN_FOLDER LIMITS FOLDER
#
# A condition is CORNER_cap_low or CORNER_cap_high (the integrator's load, Cs
# and Cf at the kit's capacitor corner) or CORNER_vdd_FACTOR (the supply times
# FACTOR). Each runs on the extracted netlist and header of a sign-off run at
# the code that its ac bench chose at CORNER at nominal supply, and writes the
# ac and settle figures into FOLDER/figures.txt, or the message of a bench
# that failed.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic
source [file join $root designs invamp.tcl]

namespace eval ::crossings {
    variable rows {dc_gain ugf phase_margin supply_current settling}
    variable figures {gain_db ugf_mhz pm_deg idd_ua t_settle_ns}
}

proc ::crossings::conditions {kit} {
    ::design::invamp::choices $kit
    set names {}
    dict for {corner side} [dict get $::design::invamp::crossings capacitors] {
        lappend names ${corner}_cap_$side
    }
    foreach corner [dict get $::design::invamp::crossings supply_corners] {
        foreach factor [dict get $::design::invamp::crossings supply_factors] {
            lappend names ${corner}_vdd_$factor
        }
    }
    return $names
}

# Corner, capacitor factor and supply factor of a condition
proc ::crossings::parse {kit condition} {
    if {[regexp {^([a-z]+_n?\d+)_cap_(low|high)$} $condition -> corner side]} {
        set factor [dict get [::design::invamp::choices $kit] capacitor_corner $side]
        return [list $corner $factor 1.0]
    }
    if {[regexp {^([a-z]+_n?\d+)_vdd_([0-9.]+)$} $condition -> corner factor]
            && [string is double -strict $factor] && $factor > 0} {
        return [list $corner 1.0 $factor]
    }
    error "crossings: '$condition' is not CORNER_cap_low, CORNER_cap_high or CORNER_vdd_FACTOR"
}

proc ::crossings::read_text {path} {
    if {![file isfile $path]} {
        error "crossings: $path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc ::crossings::run {run limits condition folder} {
    set kit [nantic::spec::kit $limits]
    lassign [parse $kit $condition] corner cap_factor vdd_factor
    set source [file join $run spec ac $corner]
    set header [file join $source header.spice]
    set netlist [file join $source cells.spice]
    foreach path [list $header $netlist] {
        read_text $path
    }
    if {![regexp -line {^trim_code = (\d+)$} [read_text [file join $source command.log]] -> code]} {
        error "crossings: the ac log of $corner prints no trim_code"
    }
    set vdd [expr {[dict get [nantic::kit::get $kit] vdd] * $vdd_factor}]
    set integrator [::design::invamp::integrator $kit]
    foreach key {load_pf sampling_pf feedback_pf} {
        dict set integrator $key [expr {[dict get $integrator $key] * $cap_factor}]
    }

    # The sign-off run's ngspice start file, which the run folders read
    file mkdir [file join $folder ac] [file join $folder settle]
    foreach name {ac settle} {
        file copy -force [file join $run spice .spiceinit] [file join $folder $name .spiceinit]
    }
    # A bench that fails under a crossing is a finding of the study, so its
    # message is written down in place of its figures.
    set includes [list $header $netlist]
    set lines [list "condition = $condition" "trim_code = $code"]
    if {[catch {nantic::bench::loopgain [file join $folder ac] chosen $includes $vdd $code \
            [dict get $integrator load_pf]} ac]} {
        lappend lines "failed ac: [lindex [split $ac \n] 0]"
    } else {
        foreach name {gain_db ugf_mhz pm_deg idd_ua} {
            lappend lines "$name = [format %.6g [dict get $ac $name]]"
        }
    }
    if {[catch {nantic::settle::bench [file join $folder settle] $includes $vdd $code $kit $integrator} settle]} {
        lappend lines "failed settle: [lindex [split $settle \n] 0]"
    } else {
        lappend lines "t_settle_ns = [format %.6g [dict get $settle t_settle_ns]]"
    }
    set handle [open [file join $folder figures.txt] w]
    puts $handle [join $lines \n]
    close $handle
    return [join $lines \n]
}

# Margin to the limit in percent, positive where the row is met
proc ::crossings::margin {row value} {
    if {[dict exists $row min]} {
        return [expr {100.0 * (double($value) / [dict get $row min] - 1)}]
    }
    return [expr {100.0 * (1 - double($value) / [dict get $row max])}]
}

# Table of every condition with each row's figure and margin, and the misses
proc ::crossings::report {run limits folder} {
    variable rows
    variable figures
    set spec [nantic::spec::limits $limits]
    set header "| condition | code |"
    set rule "|---|---|"
    foreach name $rows {
        set row [dict get $spec $name]
        append header " [dict get $row figure] ([dict get $row unit]) | margin |"
        append rule "---|---|"
    }
    set lines [list $header $rule]
    set misses {}
    foreach condition [conditions [nantic::spec::kit $limits]] {
        set text [read_text [file join $folder $condition figures.txt]]
        set failed [dict create]
        foreach {all bench message} [regexp -all -inline -line {^failed (ac|settle): (.*)$} $text] {
            dict set failed $bench $message
        }
        set needed trim_code
        foreach figure $figures bench {ac ac ac ac settle} {
            if {![dict exists $failed $bench]} {
                lappend needed $figure
            }
        }
        set values [nantic::bench::parse $text $needed]
        set line "| [string map {_ " "} $condition] | [dict get $values trim_code] |"
        foreach name $rows figure $figures bench {ac ac ac ac settle} {
            if {[dict exists $failed $bench]} {
                append line " failed | |"
                lappend misses "$name at $condition: the $bench bench failed ([dict get $failed $bench])"
                continue
            }
            set value [dict get $values $figure]
            set margin [margin [dict get $spec $name] $value]
            append line [format " %.4g | %+.1f %% |" $value $margin]
            if {$margin < 0} {
                lappend misses "$name at $condition: [format %.4g $value] [dict get $spec $name unit]"
            }
        }
        lappend lines $line
    }
    lappend lines "" [expr {[llength $misses] ? "Missed: [join $misses {; }]." : "Every row is met at every condition."}]
    return [join $lines \n]
}

if {[info script] eq $argv0} {
    set usage "usage: tclsh tools/crossings.tcl list LIMITS | run RUN_FOLDER LIMITS CONDITION FOLDER | report RUN_FOLDER LIMITS FOLDER"
    set arguments [lrange $argv 1 end]
    switch -exact -- [lindex $argv 0] {
        list {set count 1}
        run {set count 4}
        report {set count 3}
        default {set count -1}
    }
    if {[llength $arguments] != $count} {
        puts stderr $usage
        exit 2
    }
    if {[lindex $argv 0] eq "list"} {
        set command [list ::crossings::conditions [nantic::spec::kit [lindex $arguments 0]]]
    } else {
        set command [list ::crossings::[lindex $argv 0] {*}$arguments]
    }
    if {[catch $command message]} {
        puts stderr "crossings: $message"
        exit 1
    }
    puts $message
}
