# Benches of the clock generator: the frequency of every trim code, and the
# phases at one code

namespace eval ::nantic::clock {
    variable bits 5
    variable reset_ns 20

    # Code sweep: each code runs from the ring's initial condition with the
    # divider held in reset, and the period is the mean between the rising
    # edges of CLK. The first period differs from the later ones by less than
    # their own scatter (0.3 %), so a run ends after two rising edges.
    variable sweep_stop_ns 500
    variable sweep_step_ns 1
    variable least_edges 2

    # Phase run: two frames are measured after the first
    variable phase_stop_ns 1150
    variable phase_from_ns 300
    variable phase_step_ns 0.1
    variable phase_data phases.data
}

proc ::nantic::clock::check_code {code} {
    variable bits
    set top [expr {(1 << $bits) - 1}]
    if {![string is integer -strict $code] || $code < 0 || $code > $top} {
        error "clock: trim code '$code' is not a whole number from 0 to $top"
    }
}

# Supply, trim bits, reset (held, or released after reset_ns), the clock
# generator and the loads of its phases
proc ::nantic::clock::circuit {includes vdd code load_ff {held 0}} {
    variable bits
    variable reset_ns
    if {![nantic::bench::number $vdd] || $vdd <= 0} {
        error "clock: supply must be a positive number of volts, got '$vdd'"
    }
    if {![nantic::bench::number $load_ff] || $load_ff <= 0} {
        error "clock: the phase load must be a positive number of fF, got '$load_ff'"
    }
    check_code $code
    set lines {}
    foreach path $includes {
        if {![file isfile $path]} {
            error "clock: the file $path to include does not exist"
        }
        lappend lines ".include \"[file normalize $path]\""
    }
    lappend lines "vdd VDD 0 dc $vdd" "vss VSS 0 dc 0"
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "vtrim$bit TRIM$bit 0 dc [expr {(($code >> $bit) & 1) ? $vdd : 0}]"
    }
    if {$held} {
        lappend lines "vrst RST 0 dc $vdd"
    } else {
        lappend lines [format "vrst RST 0 pwl(0 %g %gn %g %gn 0)" $vdd $reset_ns $vdd [expr {$reset_ns + 1}]]
    }
    lappend lines "xdut TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RST CLK PHI12 PHI34 PHI1 PHI2 PHI3 PHI4 VDD VSS clkgen"
    foreach phase {PHI12 PHI34 PHI1 PHI2 PHI3 PHI4} {
        lappend lines "cload_$phase $phase 0 [format %g $load_ff]f"
    }

    # An odd ring has a balanced operating point, so one node starts at VSS
    lappend lines ".ic v(xdut.r0)=0"
    return $lines
}

proc ::nantic::clock::bit_lines {vdd code} {
    variable bits
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "alter vtrim$bit dc = [expr {(($code >> $bit) & 1) ? $vdd : 0}]"
    }
    return $lines
}

# Codes walked in one run, each writing CLK to code_N.data
proc ::nantic::clock::sweep_deck {includes vdd codes load_ff} {
    variable sweep_stop_ns
    variable sweep_step_ns
    if {[llength $codes] == 0} {
        error "clock: no trim codes to sweep"
    }
    foreach code $codes {
        check_code $code
    }
    if {[llength [lsort -unique $codes]] != [llength $codes]} {
        error "clock: trim codes repeat: $codes"
    }
    set control {"set wr_vecnames" "set wr_singlescale"}
    foreach code $codes {
        lappend control {*}[bit_lines $vdd $code] \
            "tran ${sweep_step_ns}n ${sweep_stop_ns}n" \
            "wrdata code_$code.data v(CLK)" \
            "destroy all"
    }
    return [nantic::bench::deck "clkgen frequency, trim codes [join $codes]" \
        [circuit $includes $vdd [lindex $codes 0] $load_ff 1] $control]
}

# Frequency of CLK in MHz from its rising edges
proc ::nantic::clock::frequency {times values vdd} {
    variable least_edges
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "clock: the CLK waveform has [llength $times] times and [llength $values] values"
    }
    set edges {}
    foreach interval [nantic::phases::intervals $times $values [expr {$vdd / 2.0}] [lindex $times 0]] {
        if {[lindex $interval 2]} {
            lappend edges [lindex $interval 0]
        }
    }
    if {[llength $edges] < $least_edges} {
        error "clock: CLK has [llength $edges] rising edges, $least_edges are needed, so the ring is stopped or too slow"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    return [expr {1e-6 / $period}]
}

proc ::nantic::clock::read_clk {path} {
    set waveform [nantic::settle::read_waveform $path {time v(clk)}]
    return [list [dict get $waveform time] [dict get $waveform v(clk)]]
}

# Frequency of every code in MHz, in code order
proc ::nantic::clock::sweep {folder name includes vdd codes load_ff} {
    nantic::bench::run $folder $name [sweep_deck $includes $vdd $codes $load_ff]
    set result {}
    foreach code $codes {
        lassign [read_clk [file join $folder code_$code.data]] times values
        if {[catch {frequency $times $values $vdd} f]} {
            error "$f (code $code)"
        }
        lappend result $f
    }
    return $result
}

# Trim bits of the vector code, set by alter inside the control script
proc ::nantic::clock::vector_bit_lines {vdd vector} {
    variable bits
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set weight [expr {1 << $bit}]
        lappend lines "let level = $vdd * (floor($vector / $weight) - 2 * floor($vector / [expr {2 * $weight}]))" \
            "alter vtrim$bit dc = \$&level"
    }
    return $lines
}

# Frequency of the code in the vector code, into the vector f (MHz), and a
# line "code = N f = F" for the log
proc ::nantic::clock::trial_lines {vdd vector} {
    variable sweep_stop_ns
    variable sweep_step_ns
    set half [expr {$vdd / 2.0}]
    return [list {*}[vector_bit_lines $vdd $vector] \
        "tran ${sweep_step_ns}n ${sweep_stop_ns}n" \
        "meas tran edge1 when v(CLK)=$half rise=1" \
        "meas tran edge2 when v(CLK)=$half rise=2" \
        "let f = 1e-6 / (edge2 - edge1)" \
        "echo trial = \$&$vector f = \$&f"]
}

# One run: successive approximation for the largest code at or under the
# target, the nearer of it and the next code, and the phases at that code.
# The frequency rises with the code, which the freq bench checks.
proc ::nantic::clock::phase_deck {includes vdd load_ff target_mhz} {
    variable bits
    variable phase_stop_ns
    variable phase_step_ns
    variable phase_data
    if {![nantic::bench::number $target_mhz] || $target_mhz <= 0} {
        error "clock: the target must be a positive number of MHz, got '$target_mhz'"
    }
    set top [expr {(1 << $bits) - 1}]
    # Vectors made before the first analysis live in the constant plot, which
    # every later plot sees
    set control [list "set wr_vecnames" "set wr_singlescale"]
    foreach vector {trial level f low high f_low f_high chosen f_chosen} {
        lappend control "let $vector = 0"
    }
    lappend control "let code = 0" "let bit = [expr {1 << ($bits - 1)}]" "while bit >= 1" \
        "let trial = code + bit"
    lappend control {*}[trial_lines $vdd trial] \
        "if f <= $target_mhz" "let code = trial" "end" "let bit = floor(bit / 2)" "end"
    lappend control "let low = code" {*}[trial_lines $vdd low] "let f_low = f" \
        "let high = min(code + 1, $top)" {*}[trial_lines $vdd high] "let f_high = f" \
        "let chosen = low" "let f_chosen = f_low" \
        "if abs(f_high / $target_mhz - 1) < abs(f_low / $target_mhz - 1)" \
        "let chosen = high" "let f_chosen = f_high" "end" \
        "echo chosen = \$&chosen" "echo chosen_mhz = \$&f_chosen" \
        {*}[vector_bit_lines $vdd chosen] \
        "tran ${phase_step_ns}n ${phase_stop_ns}n" \
        "wrdata $phase_data v(CLK) v(PHI12) v(PHI34) v(PHI1) v(PHI2) v(PHI3) v(PHI4)"
    return [nantic::bench::deck "clkgen phases at the code nearest $target_mhz MHz" \
        [circuit $includes $vdd 0 $load_ff] $control]
}

proc ::nantic::clock::phases {folder name includes vdd load_ff target_mhz min_phase_ns} {
    variable phase_from_ns
    variable phase_data
    set output [nantic::bench::run $folder $name [phase_deck $includes $vdd $load_ff $target_mhz]]
    set trials {}
    foreach line [split $output \n] {
        if {[regexp {^\s*trial = (\S+) f = (\S+)\s*$} $line -> code f]} {
            lappend trials [list [expr {int(round($code))}] $f]
        }
    }
    set chosen [nantic::bench::parse $output {chosen chosen_mhz}]
    set code [expr {int(round([dict get $chosen chosen]))}]

    set names {time v(clk) v(phi12) v(phi34) v(phi1) v(phi2) v(phi3) v(phi4)}
    set data [nantic::settle::read_waveform [file join $folder $phase_data] $names]
    set waveform [dict create]
    foreach name $names key {time clk phi12 phi34 phi1 phi2 phi3 phi4} {
        dict set waveform $key [dict get $data $name]
    }
    set figures [nantic::phases::measure $waveform $vdd $phase_from_ns $min_phase_ns]
    return [dict merge $figures [dict create trim_code $code f_mhz [dict get $chosen chosen_mhz] trials $trials]]
}
