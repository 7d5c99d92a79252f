# Verilog-A model of the amplifier: tclsh tools/veriloga.tcl NETLIST OUTPUT

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nantic

namespace eval ::veriloga {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable process tt
    variable temperature 27
    variable corner ${process}_$temperature
    variable codes {0 1 2 3 4 5 6 7}
    variable low_hz 1e3
    variable high_hz 1e7
    variable names {vtrip idd gm rout cin cout cio}
    variable ugf_share 0.05
    variable gain_db 1.0
    variable idd_share 0.02
}

# Netlist as the model header names it
proc ::veriloga::label {netlist} {
    variable root
    set path [file normalize $netlist]
    set prefix $root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# Kit of the netlist, from the title line the emitter writes
proc ::veriloga::check_netlist {netlist} {
    if {![file isfile $netlist]} {
        error "veriloga: the netlist $netlist does not exist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set title [lindex [split $text \n] 0]
    if {![regexp {^\* invamp for (\S+), written by nantic/emit\.tcl\M} $title -> kit]} {
        error "veriloga: $netlist does not begin with '* invamp for KIT, written by nantic/emit.tcl', so its kit is unknown"
    }
    if {$kit ni [nantic::kit::names]} {
        error "veriloga: $netlist is for kit '$kit', not one of [join [nantic::kit::names] { and }]"
    }
    if {![regexp -line {^\.subckt invamp IN OUT TRIM0 TRIM1 TRIM2 VDD VSS\s*$} $text]} {
        error "veriloga: $netlist has no line '.subckt invamp IN OUT TRIM0 TRIM1 TRIM2 VDD VSS'"
    }
    return $kit
}

# Two copies of the amplifier. The tied copy has IN on OUT and sets the trip
# voltage, which a behavioural source copies to both ports of the held copy, so
# the held copy sits at the same bias while its ports are driven one at a time.
proc ::veriloga::deck {kit netlist} {
    variable process
    variable temperature
    variable corner
    variable codes
    variable low_hz
    variable high_hz
    set vdd [dict get [nantic::kit::get $kit] vdd]
    set high [expr {round(log10($high_hz / $low_hz))}]

    set lines [list \
        [nantic::kit::lib_line $kit $process] \
        ".temp $temperature" \
        ".include \"[file normalize $netlist]\"" \
        "vdd VDD 0 dc $vdd" \
        "vdd_held VDD_HELD 0 dc $vdd" \
        "vss VSS 0 dc 0"]
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines "vtrim$bit TRIM$bit 0 dc 0"
    }
    lappend lines \
        "xtied TRIP_OUT TRIP_OUT TRIM0 TRIM1 TRIM2 VDD VSS invamp" \
        "btrip TRIP 0 v=v(TRIP_OUT)" \
        "vin IN TRIP dc 0 ac 0" \
        "vout OUT TRIP dc 0 ac 0" \
        "xheld IN OUT TRIM0 TRIM1 TRIM2 VDD_HELD VSS invamp"

    # Port admittances
    # y11 and y21 come from driving IN, y12 and y22 from driving OUT, each the
    # current into the amplifier's port. Index 0 is the low frequency.
    set control {}
    foreach code $codes {
        lappend control "echo code = $code"
        for {set bit 0} {$bit < 3} {incr bit} {
            lappend control "alter vtrim$bit dc=[expr {(($code >> $bit) & 1) * $vdd}]"
        }
        lappend control \
            op \
            "let vtrip = v(trip_out)" \
            "let idd = -i(vdd)" \
            "print vtrip idd" \
            "alter vin acmag=1" \
            "alter vout acmag=0" \
            "ac dec 1 $low_hz $high_hz" \
            "let y11 = -i(vin)" \
            "let y21 = -i(vout)" \
            "set input_run = \$curplot" \
            "alter vin acmag=0" \
            "alter vout acmag=1" \
            "ac dec 1 $low_hz $high_hz" \
            "let y12 = -i(vin)" \
            "let y22 = -i(vout)" \
            "let omega = 2*pi*real(frequency\[$high\])" \
            "let gm = real({\$input_run}.y21\[0\])" \
            "let rout = 1/real(y22\[0\])" \
            "let cio = -imag(y12\[$high\])/omega" \
            "let cin = imag({\$input_run}.y11\[$high\])/omega - cio" \
            "let cout = imag(y22\[$high\])/omega - cio" \
            "print gm rout cin cout cio"
    }
    return [nantic::bench::deck "invamp port figures at $corner, codes [join $codes]" $lines $control]
}

# Figures of every code from the ngspice output
proc ::veriloga::figures {kit text} {
    variable codes
    variable names
    set vdd [dict get [nantic::kit::get $kit] vdd]

    set segments [nantic::bench::code_segments $text veriloga "ngspice output"]

    set result [dict create]
    foreach code $codes {
        if {![dict exists $segments $code]} {
            error "veriloga: the ngspice output has no part for code $code"
        }
        if {[catch {nantic::bench::parse [dict get $segments $code] $names} values]} {
            error "[string map {{bench: } {veriloga: }} $values] (code $code)"
        }
        dict for {name value} $values {
            if {$value <= 0} {
                error "veriloga: code $code gives $name = $value, not positive"
            }
        }
        set vtrip [dict get $values vtrip]
        if {$vtrip >= $vdd} {
            error "veriloga: code $code trips at $vtrip V, not inside the $vdd V supply"
        }
        dict set result $code $values
    }
    return $result
}

# SG13G2 loads its compiled device models through its start file in the run folder
proc ::veriloga::measure {netlist folder} {
    set kit [check_netlist $netlist]
    nantic::kit::prepare_run $kit $folder
    set environment [dict get [nantic::kit::get $kit] env]
    return [figures $kit [nantic::bench::run $folder veriloga [deck $kit $netlist] $environment]]
}

proc ::veriloga::hertz {value} {
    foreach {scale unit} {1e9 GHz 1e6 MHz 1e3 kHz 1 Hz} {
        if {$value >= $scale} {
            return "[format %g [expr {$value / $scale}]] $unit"
        }
    }
    return "[format %g $value] Hz"
}

proc ::veriloga::model {figures netlist} {
    variable corner
    variable codes
    variable names
    variable low_hz
    variable high_hz
    set low [hertz $low_hz]
    set high [hertz $high_hz]
    set lines [list \
        "// invamp, written by tools/veriloga.tcl at $corner from [label $netlist]" \
        "" \
        "`include \"disciplines.vams\"" \
        "" \
        "// Each code is measured at its trip point, with IN tied to OUT. vtrip and idd" \
        "// come from the operating point. gm is the real part of the transfer" \
        "// admittance and 1/rout that of the output admittance at $low, with the" \
        "// other port held at vtrip. cio is the capacitance from IN to OUT, and cin" \
        "// and cout the rest of the input and output capacitance, from the imaginary" \
        "// parts of the admittances at $high." \
        "module invamp(IN, OUT, TRIM0, TRIM1, TRIM2, VDD, VSS);" \
        "    inout IN, OUT, TRIM0, TRIM1, TRIM2, VDD, VSS;" \
        "    electrical IN, OUT, TRIM0, TRIM1, TRIM2, VDD, VSS;" \
        "" \
        "    integer code;" \
        "    real vtrip, idd, gm, rout, cin, cout, cio;" \
        "" \
        "    analog begin" \
        "        code = 0;"]
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines \
            "        if (V(TRIM$bit, VSS) > V(VDD, VSS) / 2)" \
            "            code = code + [expr {1 << $bit}];"
    }
    lappend lines "" "        case (code)"
    foreach code $codes {
        set values [dict get $figures $code]
        set fields {}
        foreach name $names {
            lappend fields "$name = [format %.6e [dict get $values $name]];"
        }
        lappend lines "            $code: begin [join $fields] end"
    }
    lappend lines "        endcase" "" \
        "        I(OUT, VSS) <+ gm * (V(IN, VSS) - vtrip) + (V(OUT, VSS) - vtrip) / rout;" \
        "        I(IN, VSS) <+ ddt(cin * V(IN, VSS));" \
        "        I(OUT, VSS) <+ ddt(cout * V(OUT, VSS));" \
        "        I(IN, OUT) <+ ddt(cio * V(IN, OUT));" \
        "        I(VDD, VSS) <+ idd;" \
        "    end" \
        "endmodule"
    return [join $lines \n]\n
}

# Misses of a model's loop gain against the transistor netlist's
proc ::veriloga::misses {reference model} {
    variable ugf_share
    variable gain_db
    variable idd_share
    foreach {what figures} [list reference $reference model $model] {
        foreach name {ugf_mhz gain_db idd_ua} {
            if {![dict exists $figures $name]} {
                error "veriloga: the $what figures have no $name"
            }
            if {![nantic::bench::number [dict get $figures $name]]} {
                error "veriloga: the $what $name is not a number: '[dict get $figures $name]'"
            }
        }
        foreach name {ugf_mhz idd_ua} {
            if {[dict get $figures $name] <= 0} {
                error "veriloga: the $what $name is [dict get $figures $name], not positive"
            }
        }
    }

    set found {}
    set ugf [expr {double([dict get $model ugf_mhz]) / [dict get $reference ugf_mhz] - 1}]
    if {abs($ugf) > $ugf_share} {
        lappend found [format "ugf %.4g MHz against %.4g MHz (%+.2f %%)" \
            [dict get $model ugf_mhz] [dict get $reference ugf_mhz] [expr {100 * $ugf}]]
    }
    set gain [expr {double([dict get $model gain_db]) - [dict get $reference gain_db]}]
    if {abs($gain) > $gain_db} {
        lappend found [format "gain %.4g dB against %.4g dB (%+.2f dB)" \
            [dict get $model gain_db] [dict get $reference gain_db] $gain]
    }
    set idd [expr {double([dict get $model idd_ua]) / [dict get $reference idd_ua] - 1}]
    if {abs($idd) > $idd_share} {
        lappend found [format "idd %.4g uA against %.4g uA (%+.2f %%)" \
            [dict get $model idd_ua] [dict get $reference idd_ua] [expr {100 * $idd}]]
    }
    return $found
}

proc ::veriloga::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh tools/veriloga.tcl NETLIST OUTPUT.va"
        exit 2
    }
    lassign $arguments netlist output
    set temporary /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set temporary $::env(TMPDIR)
    }

    # The run folder stays after a failure for its log
    set folder [file join $temporary veriloga-[pid]]
    if {[catch {
        set text [model [measure $netlist $folder] $netlist]
        set channel [open $output w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        puts stderr $message
        exit 1
    }
    file delete -force $folder
    puts $output
}

if {[info script] eq $argv0} {
    veriloga::main $argv
}
