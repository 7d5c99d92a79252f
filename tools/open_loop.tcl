# Open-loop gain of the amplifier at its own trip point: tclsh tools/open_loop.tcl HEADER NETLIST CODE FOLDER

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nantic

namespace eval ::open_loop {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit sky130
    variable bits 3
    variable frequencies "dec 100 1 1g"
    variable flat_db 0.1
    variable inverting_deg 5
}

proc ::open_loop::load_pf {} {
    variable root
    variable kit
    source [file join $root designs invamp.tcl]
    return [dict get [::design::invamp::choices $kit] load_pf]
}

proc ::open_loop::check_code {code} {
    variable bits
    set top [expr {(1 << $bits) - 1}]
    if {![string is integer -strict $code] || $code < 0 || $code > $top} {
        error "trim code '$code' is not a whole number from 0 to $top"
    }
}

proc ::open_loop::deck {header netlist code} {
    variable kit
    variable bits
    variable frequencies
    check_code $code
    foreach {what path} [list header $header netlist $netlist] {
        if {![file isfile $path]} {
            error "the $what $path does not exist"
        }
    }
    set vdd [dict get [nantic::kit::get $kit] vdd]

    set lines [list \
        ".include \"[file normalize $header]\"" \
        ".include \"[file normalize $netlist]\"" \
        "vdd VDD 0 dc $vdd" \
        "vss VSS 0 dc 0"]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "vtrim$bit TRIM$bit 0 dc [expr {(($code >> $bit) & 1) * $vdd}]"
    }
    lappend lines "xdut IN OUT TRIM0 TRIM1 TRIM2 VDD VSS invamp"

    # The inductor ties IN to OUT at DC only, so the operating point is the
    # auto-zeroed trip point. Above 1 Hz the capacitor holds IN on the source,
    # and the inductor loads OUT with over 6 Gohm.
    lappend lines \
        "lfb OUT IN 1e9" \
        "cdrive DRIVE IN 1e9" \
        "vdrive DRIVE 0 dc 0 ac 1" \
        "cl OUT 0 [load_pf]p"

    # The bandwidth is read at the half-power point, 3.01 dB down rather than
    # 3 dB, so that a single pole gives 1/(2 pi R C) without a 0.2 % offset.
    set control [list \
        op \
        "let idd_ua = -i(vdd)*1e6" \
        "print idd_ua" \
        "ac $frequencies" \
        "let response = v(out)/v(in)" \
        "let response_db = db(response)" \
        "let lf_real = real(response\[0\])" \
        "let lf_imag = imag(response\[0\])" \
        "let gain_db = response_db\[0\]" \
        "meas ac response_10hz find response_db at=10" \
        "let gain_10hz_db = response_10hz" \
        "let below_db = response_db - gain_db + [format %.6f [expr {10 * log10(2)}]]" \
        "meas ac bw_hz when below_db=0 fall=1" \
        "meas ac ugf_hz when response_db=0 fall=1" \
        "let bw_3db_khz = bw_hz/1e3" \
        "let ugf_open_mhz = ugf_hz/1e6" \
        "print lf_real lf_imag gain_db gain_10hz_db bw_3db_khz ugf_open_mhz"]
    return [nantic::bench::deck "invamp open loop at its trip point, trim code $code" $lines $control]
}

proc ::open_loop::measure {header netlist code folder} {
    variable flat_db
    variable inverting_deg
    set output [nantic::bench::run $folder open_loop [deck $header $netlist $code]]
    set values [nantic::bench::parse $output \
        {idd_ua lf_real lf_imag gain_db gain_10hz_db bw_3db_khz ugf_open_mhz}]
    dict with values {}

    # low end
    if {$lf_real >= 0} {
        error "the gain at the lowest frequency is [format %g%+gj $lf_real $lf_imag], not inverting"
    }
    set angle [expr {atan2($lf_imag, -$lf_real) * 180 / acos(-1)}]
    if {abs($angle) > $inverting_deg} {
        error "the gain at the lowest frequency is [format %.3g $angle] degrees away from inverting"
    }
    if {abs($gain_db - $gain_10hz_db) > $flat_db} {
        error "the gain is not flat at the low end: $gain_db dB at the lowest frequency, $gain_10hz_db dB at 10 Hz"
    }
    if {$bw_3db_khz <= 0 || $ugf_open_mhz <= 0} {
        error "the bandwidth $bw_3db_khz kHz or the unity-gain frequency $ugf_open_mhz MHz is not positive"
    }

    set gain_bw_mhz [expr {10 ** ($gain_db / 20.0) * $bw_3db_khz / 1e3}]
    return [dict create gain_db $gain_db bw_3db_khz $bw_3db_khz gain_bw_mhz $gain_bw_mhz \
        ugf_open_mhz $ugf_open_mhz idd_ua $idd_ua]
}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh tools/open_loop.tcl HEADER NETLIST CODE FOLDER"
    exit 2
}
if {[catch {::open_loop::measure {*}$argv} result]} {
    puts stderr "open_loop: $result"
    exit 1
}
foreach name {gain_db bw_3db_khz gain_bw_mhz ugf_open_mhz idd_ua} {
    puts "$name = [format %.6g [dict get $result $name]]"
}
