# Command benches of the clock generator

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic
source [file join $root designs clkgen.tcl]

proc setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    return [string trim $::env($name)]
}

# The netlist under test must have the design's trim width, so that every
# code is swept
proc choices {limits} {
    set choices [::design::clkgen::choices [nantic::spec::kit $limits]]
    set found [nantic::clock::trim_bits [list [setting SIGNOFF_NETLIST]]]
    if {$found != [dict get $choices bits]} {
        error "the netlist has $found trim bits, the design [dict get $choices bits]"
    }
    return $choices
}

# Frequency and scatter of every code at this corner, from one run
proc swept {choices} {
    set includes [list [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST]]
    puts "corner [setting SIGNOFF_CORNER]"
    set walk [nantic::clock::walk [setting SIGNOFF_DIR] walk $includes [setting SIGNOFF_VDD] \
        [dict get $choices stages] [dict get $choices phase_load_ff] [dict get $choices ring_mhz]]
    set code 0
    foreach f [dict get $walk frequencies] scatter [dict get $walk scatters] {
        puts [format "code %d: %.6g MHz, scatter %.2g %%" $code $f $scatter]
        incr code
    }
    return $walk
}

proc freq {limits {predictions ""}} {
    set choices [choices $limits]
    set walk [swept $choices]
    set frequencies [dict get $walk frequencies]
    set target [dict get $choices ring_mhz]
    set figures [nantic::freqs::figures $frequencies $target [dict get $walk scatters]]
    foreach name {f_low_mhz f_high_mhz low_margin_pct high_margin_pct code_nearest err_nearest_pct
            step_bottom_pct step_top_pct step_max_pct step_max_code step_min_pct step_min_code
            scatter_pct scatter_code monotonic} {
        puts "$name = [format %.6g [dict get $figures $name]]"
    }
    if {$predictions ne ""} {
        predicted $predictions [dict get $figures code_nearest] $frequencies $target
    }
}

# The sizer's frequency at the simulated nearest code and its error. The
# tables hold three processes at three temperatures, so a skewed process or
# another temperature has no prediction.
proc predicted {path code frequencies target} {
    set corner [setting SIGNOFF_CORNER]
    if {$corner ni [nantic::char::corners]} {
        puts "no prediction at $corner: the gm/ID tables hold no such corner"
        return
    }
    lassign [nantic::char::parse_corner $corner] process temperature
    if {abs([setting SIGNOFF_TEMP] - $temperature) > 1e-6} {
        puts "no prediction at [setting SIGNOFF_TEMP] C"
        return
    }
    set table [nantic::ring::read_predictions $path]
    set predicted [lindex [dict get $table $corner] $code]
    set simulated [lindex $frequencies $code]
    puts "code_nearest_pred = [nantic::ring::nearest [dict get $table $corner] $target]"
    puts "f_pred_err_pct = [format %.4g [expr {100.0 * ($predicted - $simulated) / $simulated}]]"
}

# Phases at the code nearest the target, found by successive approximation
proc phases {limits} {
    set choices [choices $limits]
    puts "corner [setting SIGNOFF_CORNER]"
    set includes [list [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST]]
    set figures [nantic::clock::phases [setting SIGNOFF_DIR] phases $includes [setting SIGNOFF_VDD] \
        [dict get $choices phase_load_ff] [dict get $choices ring_mhz] $::nantic::settle::nominal_ns]
    foreach trial [dict get $figures trials] {
        puts [format "code %d: %.5g MHz" {*}$trial]
    }
    foreach name {gap_min_ns cover_ok cover_short_ns phase_short_ns
            gap_phi1_phi2_ns gap_phi1_phi3_ns gap_phi1_phi4_ns gap_phi2_phi3_ns gap_phi2_phi4_ns gap_phi3_phi4_ns
            gap_phi12_phi34_ns phi1_ns phi2_ns phi3_ns phi4_ns duty_pct period_ns frame_ns
            order_ok frame_ok frame_error_pct trim_code f_mhz above_code above_mhz
            phi1_above_ns phi2_above_ns phi3_above_ns phi4_above_ns phase_short_above_ns idd_ua} {
        puts "$name = [format %.6g [dict get $figures $name]]"
    }
}

# Calibration by the FSM in one transient, and the error of the held code
proc cal {limits} {
    set choices [choices $limits]
    puts "corner [setting SIGNOFF_CORNER]"
    set includes [list [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST]]
    set library [file join $::root build rtl cal_fsm.so]
    set figures [nantic::cal::run [setting SIGNOFF_DIR] cal $includes [setting SIGNOFF_VDD] $choices $library]
    foreach name {freq_err_pct final_code windows held held_us f_mhz tail_periods} {
        puts "$name = [format %.6g [dict get $figures $name]]"
    }
}

# Start-up at the lowest and highest code: from a VDD ramp, and from three
# travelling edges back to one
proc startup {limits} {
    set choices [choices $limits]
    puts "corner [setting SIGNOFF_CORNER]"
    set includes [list [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST]]
    set codes [list 0 [expr {(1 << [dict get $choices bits]) - 1}]]
    set result [nantic::startup::run [setting SIGNOFF_DIR] startup $includes [setting SIGNOFF_VDD] \
        [dict get $choices stages] $codes [dict get $choices phase_load_ff]]
    foreach code $codes {
        set figures [dict get $result $code]
        foreach name {f_one_mhz f_three_mhz three_err_pct ramp_edges} {
            puts "${name}_$code = [format %.6g [dict get $figures $name]]"
        }
    }
    puts "start_ok = [dict get $result start_ok]"
}

set usage "usage: tclsh bench/clock.tcl freq LIMITS ?PREDICTIONS? | phases LIMITS | cal LIMITS | startup LIMITS"
set arguments [lrange $argv 1 end]
switch -exact -- [lindex $argv 0] {
    freq {
        if {[llength $arguments] ni {1 2}} {
            puts stderr $usage
            exit 2
        }
    }
    phases - cal - startup {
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
