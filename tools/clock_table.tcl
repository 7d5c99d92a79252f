# Frequency and phase tables of a clock generator sign-off run:
# tclsh tools/clock_table.tcl RUN PREDICTIONS RUNNAME TSV
#
# RUN is the sign-off folder (build/signoff/clkgen_sky130), PREDICTIONS the
# sizer's clkgen_pred.tsv. Writes every code at every corner, predicted and
# simulated, to TSV and prints the summary tables in Markdown. The
# calibration table sets the frequency after the hold beside the freq
# bench's frequency of the held code, a second simulation of it.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic
source [file join $root designs clkgen.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh tools/clock_table.tcl RUN PREDICTIONS RUNNAME TSV"
    exit 2
}
lassign $argv run predictions runname tsv

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Frequencies of a freq bench log, in code order
proc swept {path} {
    set frequencies {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^code (\d+): (\S+) MHz(, scatter \S+ %)?$} $line -> code f]} {
            if {$code != [llength $frequencies]} {
                error "$path gives code $code where code [llength $frequencies] is due"
            }
            lappend frequencies $f
        }
    }
    if {[llength $frequencies] == 0} {
        error "$path holds no code frequencies"
    }
    return $frequencies
}

proc figures {path names} {
    return [nantic::bench::parse [read_text $path] $names]
}

if {[catch {
    set table [nantic::ring::read_predictions $predictions]
    set corners [lsort [lmap folder [glob -nocomplain -type d -directory [file join $run spec freq] *] {file tail $folder}]]
    if {[llength $corners] == 0} {
        error "$run has no freq runs"
    }
    set order {tt_27 ss_n40 ss_27 ss_125 tt_n40 tt_125 ff_n40 ff_27 ff_125 sf_n40 sf_27 sf_125 fs_n40 fs_27 fs_125}
    set corners [concat [lmap c $order {expr {$c in $corners ? $c : [continue]}}] \
        [lmap c $corners {expr {$c in $order ? [continue] : $c}}]]

    set lines [list "# Clock generator frequencies of every code, written by tools/clock_table.tcl from $runname" \
        [join {corner code predicted_mhz simulated_mhz error_pct} \t]]
    set freq_rows {}
    set phase_rows {}
    set cal_rows {}
    set current_rows {}
    set startup_rows {}
    foreach corner $corners {
        set simulated [swept [file join $run spec freq $corner command.log]]
        set predicted [expr {[dict exists $table $corner] ? [dict get $table $corner] : {}}]
        set code 0
        foreach f $simulated {
            set p [lindex $predicted $code]
            set error [expr {$p eq "" ? "" : [format %.2f [expr {100.0 * ($p / $f - 1)}]]}]
            lappend lines [join [list $corner $code [expr {$p eq "" ? "" : $p}] $f $error] \t]
            incr code
        }
        set freq [figures [file join $run spec freq $corner command.log] \
            {f_low_mhz f_high_mhz low_margin_pct high_margin_pct code_nearest err_nearest_pct step_max_pct}]
        set nearest [dict get $freq code_nearest]
        set predicted_nearest [expr {$predicted eq "" ? "none" : [nantic::ring::nearest $predicted [dict get $::design::clkgen::ring ring_mhz]]}]
        set error_nearest [expr {$predicted eq "" ? "" :
            [format %+.1f [expr {100.0 * ([lindex $predicted $nearest] / [lindex $simulated $nearest] - 1)}]]}]
        lappend freq_rows [format "| %s | %.3f | %.3f | %.1f | %.1f | %d | %s | %+.2f | %.2f | %s |" $corner \
            [dict get $freq f_low_mhz] [dict get $freq f_high_mhz] [dict get $freq low_margin_pct] \
            [dict get $freq high_margin_pct] $nearest $predicted_nearest [dict get $freq err_nearest_pct] \
            [dict get $freq step_max_pct] $error_nearest]

        set phases [figures [file join $run spec phases $corner command.log] \
            {trim_code f_mhz gap_min_ns cover_ok gap_phi1_phi2_ns gap_phi2_phi3_ns gap_phi1_phi4_ns gap_phi12_phi34_ns
                phi1_ns phi2_ns phi3_ns phi4_ns duty_pct phi1_above_ns phi2_above_ns phi3_above_ns phi4_above_ns}]
        set shortest [tcl::mathfunc::min {*}[lmap name {phi1_ns phi2_ns phi3_ns phi4_ns} {dict get $phases $name}]]
        set shortest_above [tcl::mathfunc::min {*}[lmap name {phi1_above_ns phi2_above_ns phi3_above_ns phi4_above_ns} {dict get $phases $name}]]
        lappend phase_rows [format "| %s | %d | %.3f | %.2f | %d | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f |" $corner \
            [dict get $phases trim_code] [dict get $phases f_mhz] [dict get $phases gap_min_ns] \
            [dict get $phases cover_ok] [dict get $phases gap_phi1_phi2_ns] [dict get $phases gap_phi2_phi3_ns] \
            [dict get $phases gap_phi1_phi4_ns] [dict get $phases gap_phi12_phi34_ns] $shortest $shortest_above \
            [dict get $phases duty_pct]]

        set current [figures [file join $run spec phases $corner command.log] {idd_ua above_code}]
        lappend current_rows [format "| %s | %d | %.1f |" $corner [dict get $phases trim_code] [dict get $current idd_ua]]

        set startup_log [file join $run spec startup $corner command.log]
        if {[file isfile $startup_log]} {
            set names {}
            foreach code {0 31} {
                lappend names f_one_mhz_$code f_three_mhz_$code three_err_pct_$code ramp_edges_$code
            }
            set startup [figures $startup_log [list {*}$names start_ok]]
            set cells {}
            foreach code {0 31} {
                lappend cells [format "%.3f | %.3f | %+.2f | %d" [dict get $startup f_one_mhz_$code] \
                    [dict get $startup f_three_mhz_$code] [dict get $startup three_err_pct_$code] \
                    [dict get $startup ramp_edges_$code]]
            }
            lappend startup_rows "| $corner | [join $cells { | }] | [dict get $startup start_ok] |"
        }

        set cal [figures [file join $run spec cal $corner command.log] \
            {freq_err_pct final_code windows held held_us f_mhz}]
        set held_code [dict get $cal final_code]
        set swept_mhz [lindex $simulated $held_code]
        lappend cal_rows [format "| %s | %d | %d | %.4f | %+.2f | %.4f | %+.2f | %d | %.2f |" $corner \
            $held_code $nearest [dict get $cal f_mhz] [dict get $cal freq_err_pct] $swept_mhz \
            [expr {100.0 * ([dict get $cal f_mhz] / $swept_mhz - 1)}] [dict get $cal windows] [dict get $cal held_us]]
    }
    set handle [open $tsv w]
    puts $handle [join $lines \n]
    close $handle
} message]} {
    puts stderr "clock table failed: $message"
    exit 1
}

puts "| corner | code 0 (MHz) | code 31 (MHz) | under (%) | over (%) | nearest code | predicted nearest | error (%) | largest step (%) | prediction error at nearest (%) |"
puts "|---|---|---|---|---|---|---|---|---|---|"
puts [join $freq_rows \n]
puts ""
puts "| corner | code | f (MHz) | gap_min_ns | cover | phi1-phi2 (ns) | phi2-phi3 (ns) | phi4-phi1 (ns) | phi12-phi34 (ns) | shortest phase (ns) | shortest at the code above (ns) | duty (%) |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
puts [join $phase_rows \n]
puts ""
puts "| corner | held code | nearest code (freq) | f after hold (MHz) | error (%) | freq bench at held code (MHz) | difference (%) | windows | held at (us) |"
puts "|---|---|---|---|---|---|---|---|---|"
puts [join $cal_rows \n]
puts ""
puts "| corner | code | idd_ua (uA) |"
puts "|---|---|---|"
puts [join $current_rows \n]
puts ""
puts "| corner | code 0: one edge (MHz) | after 2 us (MHz) | error (%) | ramp edges | code 31: one edge (MHz) | after 2 us (MHz) | error (%) | ramp edges | start_ok |"
puts "|---|---|---|---|---|---|---|---|---|---|"
puts [join $startup_rows \n]
