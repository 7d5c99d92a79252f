# Monte Carlo of the amplifier on its extracted netlist:
#   tclsh tools/mc.tcl run CONFIG LIMITS FOLDER CORNERS CHUNKS SAMPLES CORES
#   tclsh tools/mc.tcl report LIMITS FOLDER CORNERS PLOTS RUN_NAME
#
# run takes CHUNKS draws of SAMPLES mismatch samples at each corner with
# `signoff sim CONFIG mc`, seed 1 to CHUNKS (signoff numbers the samples of
# seed K from K * 10000 + 1), prints its progress after every chunk, then runs
# the settle bench on the worst sample of each corner. report reads the mc
# bench's figures of every sample and writes FOLDER/summary.md, and the
# histograms into PLOTS as BUILD_mc_CORNER_FIGURE.png.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic

namespace eval ::mc {
    variable figures {ugf_mhz ugf_chosen_mhz trim_code gain_db pm_deg idd_ua}
    variable rows {dc_gain ugf phase_margin supply_current}
}

proc ::mc::read_text {path} {
    if {![file isfile $path]} {
        error "mc: $path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Every sample of a corner: list of dicts with sample, folder and figures
proc ::mc::samples {folder corner} {
    variable figures
    set found {}
    foreach log [lsort [glob -nocomplain -directory [file join $folder $corner] -- seed_*/spec/mc/*/command.log]] {
        set run [file dirname $log]
        if {![regexp {_sample_(\d+)$} [file tail $run] -> sample]} {
            error "mc: $run is not the folder of a sample"
        }
        set values [nantic::bench::parse [read_text $log] $figures]
        lappend found [dict merge [dict create sample $sample run $run] $values]
    }
    if {[llength $found] == 0} {
        error "mc: no samples at $corner in $folder"
    }
    set numbers [lmap one $found {dict get $one sample}]
    if {[llength [lsort -unique $numbers]] != [llength $numbers]} {
        error "mc: a sample appears twice at $corner in $folder"
    }
    return $found
}

# Rows of the limits file that a sample misses at its chosen code
proc ::mc::misses {spec sample} {
    set values [dict create ac.gain_db [dict get $sample gain_db] ac.ugf_mhz [dict get $sample ugf_chosen_mhz] \
        ac.pm_deg [dict get $sample pm_deg] ac.idd_ua [dict get $sample idd_ua]]
    return [nantic::spec::misses $spec $::mc::rows $values]
}

# Smallest log margin of a sample on the ugf and current rows
proc ::mc::margin {spec sample} {
    set ugf [expr {log([dict get $sample ugf_chosen_mhz] / double([dict get $spec ugf min]))}]
    set current [expr {log(double([dict get $spec supply_current max]) / [dict get $sample idd_ua])}]
    return [expr {min($ugf, $current)}]
}

# The sample with the smallest margin; on a tie the lower sample number
proc ::mc::worst {spec samples} {
    set worst ""
    foreach sample $samples {
        set margin [margin $spec $sample]
        if {$worst eq "" || $margin < [lindex $worst 0]
                || ($margin == [lindex $worst 0] && [dict get $sample sample] < [dict get [lindex $worst 1] sample])} {
            set worst [list $margin $sample]
        }
    }
    return [lindex $worst 1]
}

# Mean and sample standard deviation
proc ::mc::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "mc: statistics need at least 2 values, got $count"
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# Distance of the mean to a row's limit in sigmas, positive on the good side
proc ::mc::sigmas {row mean sigma} {
    if {$sigma <= 0} {
        error "mc: a sigma of $sigma gives no distance in sigmas"
    }
    if {[dict exists $row min]} {
        return [expr {($mean - [dict get $row min]) / $sigma}]
    }
    return [expr {([dict get $row max] - $mean) / $sigma}]
}

proc ::mc::gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "mc: gnuplot is not installed (apt-get install gnuplot-nox)"
    }
    exec gnuplot << $script
}

# A round bin width that puts about 25 bins across the values
proc ::mc::binwidth {values} {
    set sorted [lsort -real $values]
    set span [expr {[lindex $sorted end] - [lindex $sorted 0]}]
    if {$span <= 0} {
        return 1.0
    }
    set raw [expr {$span / 25.0}]
    set decade [expr {10 ** floor(log10($raw))}]
    foreach step {1 2 5 10} {
        if {$step * $decade >= $raw} {
            return [expr {$step * $decade}]
        }
    }
}

proc ::mc::histogram {data output xlabel binwidth} {
    gnuplot "set terminal pngcairo size 480,300 font ',9' noenhanced
set output '$output'
set xlabel '$xlabel'
set ylabel 'samples'
set grid
set style fill solid 0.5
set boxwidth [expr {0.9 * $binwidth}]
binwidth = $binwidth
bin(x) = binwidth * floor(x / binwidth) + binwidth / 2
plot '$data' using (bin(\$1)):(1.0) smooth frequency with boxes notitle
"
}

# The settle bench on one sample, with its own header and netlist
proc ::mc::settle {limits sample corner folder} {
    global root
    set run [dict get $sample run]
    set seed [file dirname [file dirname [file dirname $run]]]
    file mkdir $folder
    file copy -force [file join $seed spice .spiceinit] [file join $folder .spiceinit]
    lassign [nantic::char::parse_corner $corner] process temperature
    set environment [list SIGNOFF_HEADER [file join $run header.spice] SIGNOFF_NETLIST [file join $run cells.spice] \
        SIGNOFF_DIR $folder SIGNOFF_VDD [dict get [nantic::kit::get [nantic::spec::kit $limits]] vdd] \
        SIGNOFF_CORNER $corner SIGNOFF_TEMP $temperature SIGNOFF_PROCESS $process]
    array set ::env $environment
    try {
        set output [exec tclsh [file join $root bench run.tcl] settle $limits 2>@1]
    } finally {
        foreach key [dict keys $environment] {
            unset -nocomplain ::env($key)
        }
    }
    set handle [open [file join $folder command.log] w]
    puts $handle $output
    close $handle
    return [nantic::bench::parse $output {t_settle_ns trim_code}]
}

proc ::mc::run {config limits folder corners chunks samples cores} {
    foreach corner $corners {
        file mkdir [file join $folder $corner]
        for {set seed 1} {$seed <= $chunks} {incr seed} {
            set out [file join $folder $corner seed_$seed]
            if {[catch {exec signoff sim $config mc --corner $corner --samples $samples --seed $seed \
                    -j $cores --out $out > [file join $folder $corner seed_$seed.log] 2>@1} message]} {
                if {![file isdirectory $out]} {
                    error "mc: signoff sim at $corner, seed $seed did not run: $message"
                }
            }
            set done [llength [samples $folder $corner]]
            puts "$corner: [expr {$seed * $samples}] of [expr {$chunks * $samples}] samples drawn, $done with figures"
        }
        set spec [nantic::spec::limits $limits]
        set worst [worst $spec [samples $folder $corner]]
        set figures [settle $limits $worst $corner [file join $folder $corner worst_settle]]
        puts "$corner: worst sample [dict get $worst sample] settles in [format %.4g [dict get $figures t_settle_ns]] ns at code [dict get $figures trim_code]"
    }
}

proc ::mc::report {limits folder corners plots run_name} {
    set spec [nantic::spec::limits $limits]
    set build [dict get [nantic::kit::get [nantic::spec::kit $limits]] build]
    file mkdir $plots
    set lines [list "The samples come from $run_name, each trimmed by its own eight-code search and judged on every ac row at its chosen code, as in the sign-off." ""]
    foreach corner $corners {
        set samples [samples $folder $corner]
        set count [llength $samples]
        set failing {}
        foreach sample $samples {
            set missed [misses $spec $sample]
            if {[llength $missed]} {
                lappend failing [list $sample $missed]
            }
        }
        set worst [worst $spec $samples]
        set settle_log [file join $folder $corner worst_settle command.log]
        set settle [nantic::bench::parse [read_text $settle_log] {t_settle_ns trim_code}]

        # data and histograms
        set data [file join $folder $corner]
        foreach {name key label} {ugf ugf_chosen_mhz "ugf at the chosen code (MHz)" idd idd_ua "supply current (uA)" \
                code trim_code "trim code"} {
            set values [lmap sample $samples {dict get $sample $key}]
            set handle [open [file join $data $name.dat] w]
            puts $handle [join $values \n]
            close $handle
            histogram [file join $data $name.dat] [file join $plots ${build}_mc_${corner}_$name.png] $label \
                [expr {$name eq "code" ? 1 : [binwidth $values]}]
        }

        lappend lines "### $corner" "" \
            "$count samples, [expr {$count - [llength $failing]}] meet every ac row at their chosen code." ""
        lappend lines "| figure | row | mean | sigma | least | greatest | mean to limit |" "|---|---|---|---|---|---|---|"
        foreach {key name} {ugf_chosen_mhz ugf idd_ua supply_current gain_db dc_gain pm_deg phase_margin} {
            set values [lmap sample $samples {dict get $sample $key}]
            lassign [statistics $values] mean sigma
            set sorted [lsort -real $values]
            lappend lines [format "| %s | %s | %.4g | %.3g | %.4g | %.4g | %.1f sigma |" $key $name $mean $sigma \
                [lindex $sorted 0] [lindex $sorted end] [sigmas [dict get $spec $name] $mean $sigma]]
        }
        set codes [lmap sample $samples {dict get $sample trim_code}]
        set counts {}
        foreach code [lsort -integer -unique $codes] {
            lappend counts "code $code: [llength [lsearch -all -exact $codes $code]]"
        }
        lappend lines "" "Chosen codes: [join $counts {, }]." ""
        lappend lines [format "The worst sample is %s (ugf %.4g MHz, %.4g uA, %.4g dB, %.4g deg at code %d). The settle bench on it chose code %d and settled in %.4g ns." \
            [dict get $worst sample] [dict get $worst ugf_chosen_mhz] [dict get $worst idd_ua] [dict get $worst gain_db] \
            [dict get $worst pm_deg] [dict get $worst trim_code] [dict get $settle trim_code] [dict get $settle t_settle_ns]]
        foreach pair $failing {
            lassign $pair sample missed
            lappend lines [format "Sample %s misses %s: ugf %.4g MHz, %.4g uA, %.4g dB, %.4g deg at code %d." \
                [dict get $sample sample] [join $missed {, }] [dict get $sample ugf_chosen_mhz] [dict get $sample idd_ua] \
                [dict get $sample gain_db] [dict get $sample pm_deg] [dict get $sample trim_code]]
        }
        lappend lines "" "!\[ugf at $corner\](${build}_mc_${corner}_ugf.png) !\[current at $corner\](${build}_mc_${corner}_idd.png) !\[codes at $corner\](${build}_mc_${corner}_code.png)" ""
    }
    set text [join $lines \n]
    set handle [open [file join $folder summary.md] w]
    puts -nonewline $handle $text
    close $handle
    return $text
}

if {[info script] eq $argv0} {
    set usage "usage: tclsh tools/mc.tcl run CONFIG LIMITS FOLDER CORNERS CHUNKS SAMPLES CORES | report LIMITS FOLDER CORNERS PLOTS RUN_NAME"
    set arguments [lrange $argv 1 end]
    switch -exact -- [lindex $argv 0] {
        run {set count 7}
        report {set count 5}
        default {set count -1}
    }
    if {[llength $arguments] != $count} {
        puts stderr $usage
        exit 2
    }
    if {[catch {puts [::mc::[lindex $argv 0] {*}$arguments]} message]} {
        puts stderr "mc: $message"
        exit 1
    }
}
