# Loop gain bench

namespace eval ::nantic::bench {
    namespace export loopgain sweep parse errors
    variable frequencies "dec 40 1 1g"
    variable low_frequencies "dec 1 1 10"
    variable band_frequencies "dec 40 1meg 1g"
    variable band_low_hz 1e6
    variable band_high_hz 1e9
    variable bits {trim0 trim1 trim2}
    variable flat_db 0.1
    variable real_deg 5
}

proc ::nantic::bench::number {value} {
    # NaN makes expr raise, so the catch also rejects it
    if {![string is double -strict $value]
            || [catch {expr {abs($value) < Inf}} ok] || !$ok} {
        return 0
    }
    return 1
}

proc ::nantic::bench::check_code {code} {
    variable bits
    set top [expr {(1 << [llength $bits]) - 1}]
    if {![string is integer -strict $code] || $code < 0 || $code > $top} {
        error "bench: trim code '$code' is not a whole number from 0 to $top"
    }
}

# Supply, trim bits, amplifier, probe and the load at OUT in pF
proc ::nantic::bench::circuit {includes vdd code load_pf} {
    variable bits
    if {![number $vdd] || $vdd <= 0} {
        error "bench: supply must be a positive number of volts, got '$vdd'"
    }
    if {![number $load_pf] || $load_pf <= 0} {
        error "bench: the load must be a positive number of pF, got '$load_pf'"
    }
    check_code $code

    set parameters [list supply=$vdd]
    set index 0
    foreach bit $bits {
        lappend parameters $bit=[expr {($code >> $index) & 1}]
        incr index
    }
    set lines [list ".param [join $parameters]"]
    foreach path $includes {
        if {![file isfile $path]} {
            error "bench: the file $path to include does not exist"
        }
        lappend lines ".include \"[file normalize $path]\""
    }
    lappend lines \
        "vdd VDD 0 dc {supply}" \
        "vss VSS 0 dc 0"
    set index 0
    foreach bit $bits {
        lappend lines "vtrim$index TRIM$index 0 dc {$bit*supply}"
        incr index
    }
    lappend lines "xdut IN OUT TRIM0 TRIM1 TRIM2 VDD VSS invamp"

    # The loop breaks at OUT. vz carries the voltage injection and iz the current
    # injection, each run with the other at zero.
    lappend lines \
        "vz IN OUT dc 0 ac 0" \
        "iz 0 OUT dc 0 ac 0" \
        "cl OUT 0 [format %.6g $load_pf]p"
    return $lines
}

# Both injections of the probe over FREQUENCIES, leaving the loop gain in
# the vector loop of the current plot
proc ::nantic::bench::probe_lines {frequencies} {
    return [list \
        "alter vz acmag=1" \
        "alter iz acmag=0" \
        "ac $frequencies" \
        "set voltage_run = \$curplot" \
        "alter vz acmag=0" \
        "alter iz acmag=1" \
        "ac $frequencies" \
        "let tv = -{\$voltage_run}.v(out)/{\$voltage_run}.v(in)" \
        "let ti = 1/(-i(vz)) - 1" \
        "let loop = (tv*ti - 1)/(tv + ti + 2)"]
}

# One loop gain measurement in the control block
proc ::nantic::bench::measure_lines {} {
    variable frequencies
    return [list \
        "op" \
        "let idd_ua = -i(vdd)*1e6" \
        "print idd_ua" \
        {*}[probe_lines $frequencies] \
        "let loop_db = db(loop)" \
        "let loop_deg = cph(loop)*180/pi" \
        "let lf_real = real(loop\[0\])" \
        "let lf_imag = imag(loop\[0\])" \
        "let gain_db = loop_db\[0\]" \
        "let peak_db = vecmax(loop_db)" \
        "meas ac gain_10hz_db find loop_db at=10" \
        "print lf_real lf_imag gain_db peak_db" \
        "if peak_db > 0" \
        "meas ac ugf when loop_db=0 fall=1" \
        "meas ac phase_deg find loop_deg at=ugf" \
        "let ugf_mhz = ugf/1e6" \
        "let pm_deg = 180 + phase_deg" \
        "print ugf_mhz pm_deg" \
        "end"]
}

# Sweep measurement of one code: the low end for the checks of the loop, and
# the crossing in a band of the same frequency points as the full measurement.
# At 10 Hz and below the gate of IN is an open circuit, so the voltage
# injection alone gives the loop gain there, and each ac analysis saved is an
# operating point saved.
# The run prints where the band starts and ends, so that a crossing outside it
# is told apart from a loop gain that never reaches 0 dB.
proc ::nantic::bench::band_lines {} {
    variable low_frequencies
    variable band_frequencies
    variable band_low_hz
    variable band_high_hz
    return [list \
        "op" \
        "let idd_ua = -i(vdd)*1e6" \
        "print idd_ua" \
        "alter vz acmag=1" \
        "alter iz acmag=0" \
        "ac $low_frequencies" \
        "let low = -v(out)/v(in)" \
        "let low_db = db(low)" \
        "let lf_real = real(low\[0\])" \
        "let lf_imag = imag(low\[0\])" \
        "let gain_db = low_db\[0\]" \
        "let gain_10hz_db = low_db\[1\]" \
        "print lf_real lf_imag gain_db gain_10hz_db" \
        {*}[probe_lines $band_frequencies] \
        "let loop_db = db(loop)" \
        "let loop_deg = cph(loop)*180/pi" \
        "let peak_db = vecmax(loop_db)" \
        "meas ac band_low_db find loop_db at=$band_low_hz" \
        "meas ac band_high_db find loop_db at=$band_high_hz" \
        "print peak_db" \
        "if peak_db > 0" \
        "if band_high_db < 0" \
        "meas ac ugf when loop_db=0 fall=1" \
        "meas ac phase_deg find loop_deg at=ugf" \
        "let ugf_mhz = ugf/1e6" \
        "let pm_deg = 180 + phase_deg" \
        "print ugf_mhz pm_deg" \
        "end" \
        "end"]
}

# KLU solves the extracted RC netlists several times faster than the default
# solver, with the same figures.
proc ::nantic::bench::deck {title lines control} {
    return [join [list "* $title" {*}$lines .options\ klu \
        .control "set num_threads=1" {*}$control .endc .end] \n]\n
}

proc ::nantic::bench::single_deck {includes vdd code load_pf} {
    return [deck "invamp loop gain, trim code $code" \
        [circuit $includes $vdd $code $load_pf] [measure_lines]]
}

# Codes walked in one run by setting the trim sources, which keeps the parsed
# circuit (alterparam would need a reset, which parses the netlist again)
proc ::nantic::bench::sweep_deck {includes vdd codes load_pf} {
    variable bits
    if {[llength $codes] == 0} {
        error "bench: no trim codes to sweep"
    }
    foreach code $codes {
        check_code $code
    }
    if {[llength [lsort -unique $codes]] != [llength $codes]} {
        error "bench: trim codes repeat: $codes"
    }

    set control {}
    foreach code $codes {
        set index 0
        foreach bit $bits {
            lappend control "alter vtrim$index dc = [expr {(($code >> $index) & 1) ? $vdd : 0}]"
            incr index
        }
        lappend control "echo code = $code" {*}[band_lines]
    }
    return [deck "invamp loop gain, trim codes [join $codes]" \
        [circuit $includes $vdd [lindex $codes 0] $load_pf] $control]
}

# Lines that void a run
proc ::nantic::bench::errors {text} {
    set pattern {(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|no such vector|is not a valid|undefined parameter|unable to open|not available|failed!|too (few|many) parameters|could not find}
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc ::nantic::bench::run {folder name text {environment {}}} {
    set folder [file normalize $folder]
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    # stdbuf keeps a message on stderr from landing inside a printed number
    set command [list env OMP_NUM_THREADS=1]
    dict for {key value} $environment {
        lappend command $key=$value
    }
    lappend command ngspice -b $deck
    if {[auto_execok stdbuf] ne ""} {
        set command [list stdbuf -oL {*}$command]
    }
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$command >& $log} message options]
    cd $here

    set output ""
    if {[file isfile $log]} {
        set channel [open $log]
        set output [read $channel]
        close $channel
    }
    set problems [lrange [errors $output] 0 1]
    set quoted [expr {[llength $problems] ? " after '[join $problems {', '}]'" : ""}]

    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "bench: ngspice exited with status [lindex $code 2]$quoted on $deck; see $log"
        }
        error "bench: ngspice could not run on $deck: $message"
    }
    if {[llength $problems]} {
        error "bench: ngspice reported '[join $problems {', '}]' on $deck; see $log"
    }
    return $output
}

# name = value lines
proc ::nantic::bench::parse {text names {optional {}}} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names && $name ni $optional} {
            continue
        }
        if {[dict exists $values $name]} {
            error "bench: $name is printed twice"
        }
        if {![number $value]} {
            error "bench: $name is not a finite number: '[string trim $line]'"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "bench: no line '$name = number' in the output"
        }
    }
    return $values
}

# Checks and figures of one measurement
proc ::nantic::bench::figures {text} {
    variable flat_db
    variable real_deg
    set values [parse $text {idd_ua lf_real lf_imag gain_db gain_10hz_db peak_db} {ugf_mhz pm_deg band_low_db band_high_db}]
    dict with values {}

    if {$lf_real <= 0} {
        error "bench: the loop gain at the lowest frequency is [format %g%+gj $lf_real $lf_imag], not positive real, so the loop is regenerative"
    }
    set angle [expr {atan2($lf_imag, $lf_real) * 180 / acos(-1)}]
    if {abs($angle) > $real_deg} {
        error "bench: the loop gain at the lowest frequency has a phase of [format %.3g $angle] degrees, not near 0"
    }
    if {abs($gain_db - $gain_10hz_db) > $flat_db} {
        error "bench: the loop gain is not flat at the low end: $gain_db dB at the lowest frequency, $gain_10hz_db dB at 10 Hz"
    }
    if {$idd_ua <= 0} {
        error "bench: the supply current is $idd_ua uA, not positive"
    }

    set result [dict create gain_db $gain_db idd_ua $idd_ua peak_db $peak_db]

    # A sweep in a band prints the loop gain at its ends. A loop gain still
    # above 0 dB at the top crosses above the band, and one above 0 dB at the
    # low end but below it at the start of the band crosses below the band;
    # either is a crossing, given as the bound with ugf_bound.
    if {[info exists band_high_db] && $band_high_db > 0} {
        variable band_high_hz
        return [dict merge $result [dict create crosses 1 ugf_mhz [expr {$band_high_hz / 1e6}] ugf_bound above]]
    }
    if {[info exists band_low_db] && $peak_db <= 0 && $gain_db > 0} {
        variable band_low_hz
        return [dict merge $result [dict create crosses 1 ugf_mhz [expr {$band_low_hz / 1e6}] ugf_bound below]]
    }
    if {$peak_db <= 0} {
        dict set result crosses 0
        return $result
    }
    foreach name {ugf_mhz pm_deg} {
        if {![info exists $name]} {
            error "bench: the loop gain reaches $peak_db dB, but no line '$name = number' was printed"
        }
    }
    return [dict merge $result [dict create crosses 1 ugf_mhz $ugf_mhz pm_deg $pm_deg ugf_bound ""]]
}

proc ::nantic::bench::loopgain {folder name includes vdd code load_pf} {
    set output [run $folder $name [single_deck $includes $vdd $code $load_pf]]
    set result [figures $output]
    if {![dict get $result crosses]} {
        error "bench: the loop gain peaks at [dict get $result peak_db] dB and never reaches 1, so it has no unity-gain frequency"
    }
    return $result
}

# Output of a code loop split at its "code = N" lines: code -> text
proc ::nantic::bench::code_segments {text who source} {
    set segments [dict create]
    set code ""
    foreach line [split $text \n] {
        if {[regexp {^\s*code = (\d+)\s*$} $line -> found]} {
            if {[dict exists $segments $found]} {
                error "$who: code $found appears twice in the $source"
            }
            set code $found
            dict set segments $code ""
        } elseif {$code ne ""} {
            dict append segments $code $line\n
        }
    }
    return $segments
}

proc ::nantic::bench::sweep {folder name includes vdd codes load_pf} {
    set output [run $folder $name [sweep_deck $includes $vdd $codes $load_pf]]

    set segments [code_segments $output bench "sweep output"]

    set results {}
    foreach code $codes {
        if {![dict exists $segments $code]} {
            error "bench: the sweep output has no part for code $code"
        }
        if {[catch {figures [dict get $segments $code]} result]} {
            error "$result (code $code)"
        }
        lappend results [dict merge [dict create code $code] $result]
    }
    return $results
}
