# Command benches of the amplifier

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic
source [file join $root designs invamp.tcl]

proc setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    return [string trim $::env($name)]
}

# Specification rows and design choices of the limits file's kit
# The sizes in build/ must have been made for the load and capacitors that
# the design source holds now, else the bench stops.
proc design {limits} {
    global root
    set rows [nantic::spec::limits $limits]
    set kit [nantic::spec::kit $limits]
    ::design::invamp::sizes $kit [file join $root build [dict get [nantic::kit::get $kit] build]]
    return [dict create rows $rows kit $kit choices [::design::invamp::choices $kit]]
}

# Line of the eight-code sweep, which the datasheet and the one-code study read
proc sweep_line {result} {
    if {![dict get $result crosses]} {
        return [format "code %d: no crossing, idd %.4g uA" [dict get $result code] [dict get $result idd_ua]]
    }
    set bound [dict get $result ugf_bound]
    return [format "code %d: ugf %s%.4g MHz, idd %.4g uA" [dict get $result code] \
        [expr {$bound eq "" ? "" : "$bound "}] [dict get $result ugf_mhz] [dict get $result idd_ua]]
}

# Eight-code sweep, choice and the chosen code again in a fresh deck
proc trimmed {design} {
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set folder [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]
    set load [dict get $design choices load_pf]
    puts "corner [setting SIGNOFF_CORNER]"
    set includes [list $header $netlist]

    set results [nantic::bench::sweep $folder sweep $includes $vdd {0 1 2 3 4 5 6 7} $load]
    foreach result $results {
        puts [sweep_line $result]
    }

    set choice [nantic::trim::pick $results {*}[nantic::trim::targets [dict get $design rows]]]
    set code [dict get $choice code]
    if {[dict get $choice meets]} {
        puts "code $code meets the trim targets"
    } else {
        puts "no code meets the trim targets, code $code comes closest"
    }
    return [list $code [nantic::bench::loopgain $folder chosen $includes $vdd $code $load]]
}

proc ac {limits {predictions ""}} {
    lassign [trimmed [design $limits]] code figures
    foreach name {gain_db ugf_mhz pm_deg idd_ua} {
        puts "$name = [format %.6g [dict get $figures $name]]"
    }
    puts "trim_code = $code"
    if {$predictions ne ""} {
        predicted $predictions $code [dict get $figures ugf_mhz]
    }
}

# The sizer's code for this corner, and the error of its GBW at the code that
# the simulation chose. The tables hold three processes at three temperatures
# only, so a run at a skewed process (sf, fs) or at another temperature has no
# prediction.
proc predicted {path code ugf_mhz} {
    set corner [setting SIGNOFF_CORNER]
    if {$corner ni [nantic::char::corners]} {
        puts "no prediction at $corner: the gm/ID tables hold no such corner"
        return
    }
    lassign [nantic::char::parse_corner $corner] process temperature
    set temp [setting SIGNOFF_TEMP]
    if {abs($temp - $temperature) > 1e-6} {
        puts "no prediction at $temp C"
        return
    }
    set table [nantic::prediction::read $path]
    puts "trim_code_pred = [nantic::prediction::picked $table $corner]"
    set predicted [dict get $table $corner $code ugf_mhz]
    puts "gbw_pred_err_pct = [format %.4g [expr {100.0 * abs($predicted - $ugf_mhz) / $ugf_mhz}]]"
}

# Step response of the SC integrator at the chosen code
proc settle {limits} {
    set design [design $limits]
    lassign [trimmed $design] code figures
    set includes [list [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST]]
    set result [nantic::settle::bench [setting SIGNOFF_DIR] $includes [setting SIGNOFF_VDD] $code \
        [dict get $design kit] [::design::invamp::integrator [dict get $design kit]]]
    foreach name {t_settle_ns err_nominal_ppm step_v reset_v final_v} {
        puts "$name = [format %.6g [dict get $result $name]]"
    }
    puts "trim_code = $code"
}

# Supply rejection at 1 kHz at the chosen code
proc psrr {limits} {
    set design [design $limits]
    lassign [trimmed $design] code figures
    set includes [list [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST]]
    set rejection [nantic::psrr::bench [setting SIGNOFF_DIR] $includes [setting SIGNOFF_VDD] $code \
        [dict get $design choices load_pf]]
    foreach name {psrr_1k_db psrr_selfbias_db input_db vdd_db vss_db selfbias_vdd_db selfbias_vss_db} {
        puts "$name = [format %.6g [dict get $rejection $name]]"
    }
    puts "trim_code = $code"
}

# A mismatch sample counts only if its chosen code meets every ac row, so a
# sample whose best code is over the current limit prints no unity-gain frequency.
proc mc {limits} {
    set design [design $limits]
    lassign [trimmed $design] code figures
    set rows [dict get $design rows]
    set values [dict create]
    foreach name {gain_db ugf_mhz pm_deg idd_ua} {
        dict set values ac.$name [dict get $figures $name]
    }
    set missed [nantic::spec::misses $rows {dc_gain phase_margin supply_current} $values]
    set ugf [dict get $figures ugf_mhz]
    if {[llength $missed] > 0} {
        puts "code $code misses [join $missed {, }], so this sample has no usable code"
        set ugf 0
    }
    puts "ugf_mhz = [format %.6g $ugf]"
    puts "ugf_chosen_mhz = [format %.6g [dict get $figures ugf_mhz]]"
    puts "trim_code = $code"
    foreach name {gain_db pm_deg idd_ua} {
        puts "$name = [format %.6g [dict get $figures $name]]"
    }
}

set usage "usage: tclsh bench/run.tcl ac LIMITS ?PREDICTIONS? | mc LIMITS | psrr LIMITS | settle LIMITS"
set arguments [lrange $argv 1 end]
switch -exact -- [lindex $argv 0] {
    ac {
        if {[llength $arguments] ni {1 2}} {
            puts stderr $usage
            exit 2
        }
    }
    mc - psrr - settle {
        if {[llength $arguments] != 1} {
            puts stderr $usage
            exit 2
        }
    }
    default {
        puts stderr $usage
        exit 2
    }
}
if {[catch {[lindex $argv 0] {*}$arguments} message]} {
    puts stderr "bench [lindex $argv 0] failed: $message"
    exit 1
}
