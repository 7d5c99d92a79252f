# Command benches of the amplifier

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nantic

proc setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    return [string trim $::env($name)]
}

# Eight-code sweep, choice and the chosen code again in a fresh deck
proc trimmed {} {
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set folder [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]
    puts "corner [setting SIGNOFF_CORNER]"
    set includes [list $header $netlist]

    set results {}
    foreach result [nantic::bench::sweep $folder sweep $includes $vdd {0 1 2 3 4 5 6 7}] {
        # The sweep measures no unity-gain frequency only where the loop gain stays
        # below 1 at every frequency. Such a code gets a tiny one so that the choice
        # still ranks the other codes.
        if {![dict get $result crosses]} {
            dict set result ugf_mhz 1e-6
        }
        puts [format "code %d: ugf %.4g MHz, idd %.4g uA" \
            [dict get $result code] [dict get $result ugf_mhz] [dict get $result idd_ua]]
        lappend results $result
    }

    set choice [nantic::trim::pick $results]
    set code [dict get $choice code]
    if {[dict get $choice meets]} {
        puts "code $code meets the trim targets"
    } else {
        puts "no code meets the trim targets, code $code comes closest"
    }
    return [list $code [nantic::bench::loopgain $folder chosen $includes $vdd $code]]
}

proc ac {{predictions ""}} {
    lassign [trimmed] code figures
    foreach name {gain_db ugf_mhz pm_deg idd_ua} {
        puts "$name = [format %.6g [dict get $figures $name]]"
    }
    puts "trim_code = $code"
    if {$predictions ne ""} {
        predicted $predictions $code [dict get $figures ugf_mhz]
    }
}

# The sizer's code for this corner, and the error of its GBW at the code that
# the simulation chose. The tables hold three temperatures only, so a run at
# another temperature has no prediction.
proc predicted {path code ugf_mhz} {
    set corner [setting SIGNOFF_CORNER]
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
proc settle {} {
    lassign [trimmed] code figures
    set includes [list [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST]]
    set result [nantic::settle::bench [setting SIGNOFF_DIR] $includes [setting SIGNOFF_VDD] $code]
    foreach name {t_settle_ns err_nominal_ppm step_v reset_v final_v} {
        puts "$name = [format %.6g [dict get $result $name]]"
    }
    puts "trim_code = $code"
}

# Supply rejection at 1 kHz at the chosen code
proc psrr {} {
    lassign [trimmed] code figures
    set includes [list [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST]]
    set rejection [nantic::psrr::bench [setting SIGNOFF_DIR] $includes [setting SIGNOFF_VDD] $code]
    foreach name {psrr_1k_db psrr_selfbias_db input_db vdd_db vss_db selfbias_vdd_db selfbias_vss_db} {
        puts "$name = [format %.6g [dict get $rejection $name]]"
    }
    puts "trim_code = $code"
}

# A mismatch sample counts only if its chosen code meets every ac row, so a
# sample whose best code is over the current limit prints no unity-gain frequency.
proc mc {limits} {
    lassign [trimmed] code figures
    set rows [nantic::spec::limits $limits]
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
    puts "trim_code = $code"
    foreach name {gain_db pm_deg idd_ua} {
        puts "$name = [format %.6g [dict get $figures $name]]"
    }
}

set usage "usage: tclsh bench/run.tcl ac ?PREDICTIONS? | mc LIMITS | psrr | settle"
switch -exact -- [lindex $argv 0] {
    ac {
        if {[llength $argv] > 2} {
            puts stderr $usage
            exit 2
        }
        set command [list ac {*}[lrange $argv 1 end]]
    }
    psrr - settle {
        if {[llength $argv] != 1} {
            puts stderr $usage
            exit 2
        }
        set command [lindex $argv 0]
    }
    mc {
        if {[llength $argv] != 2} {
            puts stderr $usage
            exit 2
        }
        set command [list mc [lindex $argv 1]]
    }
    default {
        puts stderr $usage
        exit 2
    }
}
if {[catch $command message]} {
    puts stderr "bench [lindex $argv 0] failed: $message"
    exit 1
}
