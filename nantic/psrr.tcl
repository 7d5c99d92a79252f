# Supply rejection bench

namespace eval ::nantic::psrr {
    namespace export bench figures
    variable inductance 1g
    variable capacitance 1
}

# Self-biased amplifier of the loop gain bench and an open-loop copy
proc ::nantic::psrr::circuit {includes vdd code load_pf} {
    variable inductance
    variable capacitance
    set lines [::nantic::bench::circuit $includes $vdd $code $load_pf]

    # The inductor closes the copy's loop at DC only, so both copies sit at the
    # same trip point. At 1 kHz it is 6 TOhm while the capacitor holds INO to
    # 0.16 mOhm, and the ac input rides in series with that capacitor. A large
    # resistor in place of the inductor would shift the bias through gmin.
    lappend lines \
        "xopen INO OUTO TRIM0 TRIM1 TRIM2 VDD VSS invamp" \
        "lfeedback OUTO INO $inductance" \
        "chold INO INS $capacitance" \
        "vin INS 0 dc 0 ac 0" \
        "clopen OUTO 0 [format %.6g $load_pf]p"
    return $lines
}

# One source at a time, each in its own ac analysis
proc ::nantic::psrr::measure_lines {} {
    set sweep "ac lin 1 1k 1k"
    return [list \
        "op" \
        "let bias_v = v(ino)" \
        "print bias_v" \
        "alter vdd acmag=1" \
        $sweep \
        "set vdd_run = \$curplot" \
        "alter vdd acmag=0" \
        "alter vss acmag=1" \
        $sweep \
        "set vss_run = \$curplot" \
        "alter vss acmag=0" \
        "alter vin acmag=1" \
        $sweep \
        "let input_gain = v(outo)/v(ino)" \
        "let input_real = real(input_gain)" \
        "let input_db = db(input_gain)" \
        "let vdd_db = db({\$vdd_run}.v(outo))" \
        "let vss_db = db({\$vss_run}.v(outo))" \
        "let selfbias_vdd_db = db({\$vdd_run}.v(out))" \
        "let selfbias_vss_db = db({\$vss_run}.v(out))" \
        "print input_real input_db vdd_db vss_db selfbias_vdd_db selfbias_vss_db"]
}

proc ::nantic::psrr::deck {includes vdd code load_pf} {
    return [::nantic::bench::deck "invamp supply rejection, trim code $code" \
        [circuit $includes $vdd $code $load_pf] [measure_lines]]
}

# Worse of VDD and VSS for each figure
proc ::nantic::psrr::figures {text} {
    set names {bias_v input_real input_db vdd_db vss_db selfbias_vdd_db selfbias_vss_db}
    set values [::nantic::bench::parse $text $names]
    dict with values {}

    if {$input_real >= 0} {
        error "psrr: the open-loop input gain at 1 kHz has a real part of [format %.4g $input_real], so the amplifier does not invert there"
    }
    set open [expr {min($input_db - $vdd_db, $input_db - $vss_db)}]
    set closed [expr {min($input_db - $selfbias_vdd_db, $input_db - $selfbias_vss_db)}]
    return [dict create psrr_1k_db $open psrr_selfbias_db $closed \
        input_db $input_db vdd_db $vdd_db vss_db $vss_db \
        selfbias_vdd_db $selfbias_vdd_db selfbias_vss_db $selfbias_vss_db bias_v $bias_v]
}

proc ::nantic::psrr::bench {folder includes vdd code load_pf} {
    set output [::nantic::bench::run $folder psrr [deck $includes $vdd $code $load_pf]]
    set result [figures $output]
    puts [format "psrr gains at 1 kHz: input %.4g dB, vdd %.4g dB, vss %.4g dB, self-biased vdd %.4g dB, vss %.4g dB, bias %.4g V" \
        {*}[lmap name {input_db vdd_db vss_db selfbias_vdd_db selfbias_vss_db bias_v} {
            dict get $result $name
        }]]
    return $result
}
