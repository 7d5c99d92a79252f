# The sizer's predictions against the ngspice operating point of the netlist

# The load and the wiring allowance are the same number on both sides of the
# node capacitance, so only the device capacitance is compared.
namespace eval ::nantic::prediction {
    variable tolerance 0.25
    variable quantities {gm_input_us idd_ua c_device_pf}
    variable columns {corner code picked ugf_mhz idd_ua gain_db c_node_pf c_device_pf gm_us gm_input_us}
}

# Lines of a tab-separated file without its comment lines
proc ::nantic::prediction::data_lines {path} {
    set handle [open $path]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    return [lsearch -all -inline -not -glob $lines #*]
}

# Predicted figures of every code at every corner: corner -> code -> dict
proc ::nantic::prediction::read {path} {
    if {![file isfile $path]} {
        error "prediction: $path does not exist"
    }
    set lines [data_lines $path]
    set columns [split [lindex $lines 0] \t]
    set expected $::nantic::prediction::columns
    if {$columns ne $expected} {
        error "prediction: $path has the columns '$columns', not '$expected'"
    }
    set table [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $expected]} {
            error "prediction: garbled line in $path: '$line'"
        }
        foreach name [lrange $expected 1 end] value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                error "prediction: $name is not a number in $path: '$line'"
            }
        }
        dict set table [lindex $fields 0] [lindex $fields 1] \
            [dict create {*}[concat {*}[lmap name [lrange $expected 2 end] value [lrange $fields 2 end] {list $name $value}]]]
    }
    if {[dict size $table] == 0} {
        error "prediction: $path holds no predictions"
    }
    return $table
}

# Code the sizer picked at one corner
proc ::nantic::prediction::picked {table corner} {
    if {![dict exists $table $corner]} {
        error "prediction: no prediction for corner $corner"
    }
    dict for {code figures} [dict get $table $corner] {
        if {[dict get $figures picked]} {
            return $code
        }
    }
    error "prediction: no code is marked as picked at $corner"
}

# Misses of the predicted against the simulated quantities: a list of
# {quantity predicted simulated error} for each error beyond the tolerance
proc ::nantic::prediction::compare {predicted simulated {tolerance ""}} {
    variable quantities
    if {$tolerance eq ""} {
        set tolerance $::nantic::prediction::tolerance
    }
    set misses {}
    foreach quantity $quantities {
        foreach {what values} [list predicted $predicted simulated $simulated] {
            if {![dict exists $values $quantity]} {
                error "prediction: the $what figures have no $quantity"
            }
            set value [dict get $values $quantity]
            if {![string is double -strict $value] || $value != $value || $value <= 0} {
                error "prediction: the $what $quantity is not a positive number: '$value'"
            }
        }
        set error [expr {double([dict get $predicted $quantity]) / [dict get $simulated $quantity] - 1}]
        if {abs($error) > $tolerance} {
            lappend misses [list $quantity [dict get $predicted $quantity] [dict get $simulated $quantity] $error]
        }
    }
    return $misses
}

# ngspice deck of the emitted netlist at its trip point, printing the supply
# current and the sums of gm and capacitance over the input devices
proc ::nantic::prediction::deck {kit corner netlist code} {
    lassign [nantic::char::parse_corner $corner] process temperature
    set record [nantic::kit::get $kit]
    set vdd [dict get $record vdd]
    set lines [list "* invamp operating point at $corner, code $code" \
        [nantic::kit::lib_line $kit $process] ".temp $temperature" \
        ".include \"[file normalize $netlist]\"" \
        "vdd VDD 0 dc $vdd" "vss VSS 0 dc 0"]
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines "vtrim$bit TRIM$bit 0 dc [expr {(($code >> $bit) & 1) * $vdd}]"
    }
    lappend lines "vtie IN OUT dc 0" "xdut IN OUT TRIM0 TRIM1 TRIM2 VDD VSS invamp"

    # input devices of every finger, from the netlist
    set handle [open $netlist]
    set text [::read $handle]
    close $handle
    set fingers [regexp -all -inline -line {^xf\d+_[np]\M} $text]
    if {[llength $fingers] == 0} {
        error "prediction: $netlist has no input devices xfN_n or xfN_p"
    }
    set gm {}
    set capacitance {}
    foreach instance $fingers {
        set type [string index $instance end]
        set name [lindex [nantic::char::devices $kit] [expr {$type eq "n" ? 0 : 1}]]
        set device [nantic::char::device $kit $name]
        set prefix [string map [list xm1 xdut.$instance] [dict get $device prefix]]
        lappend gm "$prefix\[gm\]"
        foreach variable [concat [dict get $device gate] [dict get $device drain]] {
            lappend capacitance "$prefix\[$variable\]"
        }
    }
    lappend lines .control "set num_threads=1" op \
        "let idd_ua = -i(vdd)*1e6" \
        "let gm_input_us = ([join $gm +])*1e6" \
        "let c_device_pf = ([join $capacitance +])*1e12" \
        "print idd_ua gm_input_us c_device_pf" .endc .end
    return [join $lines \n]\n
}

# Simulated figures at the picked code of one corner
proc ::nantic::prediction::simulate {kit corner netlist code folder} {
    set output [nantic::char::simulate $kit $folder op_$corner [deck $kit $corner $netlist $code]]
    return [nantic::bench::parse $output {idd_ua gm_input_us c_device_pf}]
}

# Error band of the sizer on a kit: the largest error of the predicted ugf
# and supply current against the simulation over the table corners, in
# percent. ERRORS is corner -> {ugf_pct E idd_pct E}, each error predicted
# over simulated less one. Returns {ugf_pct B ugf_corner C idd_pct B
# idd_corner C}; the first corner wins a tie.
namespace eval ::nantic::prediction {
    variable band_quantities {ugf_pct idd_pct}
}

proc ::nantic::prediction::band {errors} {
    variable band_quantities
    if {[catch {dict size $errors} count] || $count == 0} {
        error "prediction: no errors to make a band of"
    }
    set band [dict create]
    foreach quantity $band_quantities {
        set worst -1
        dict for {corner values} $errors {
            if {[catch {dict exists $values $quantity} present] || !$present} {
                error "prediction: the errors of $corner have no $quantity"
            }
            set value [dict get $values $quantity]
            if {![nantic::bench::number $value]} {
                error "prediction: the $quantity error of $corner is not a number: '$value'"
            }
            if {abs($value) > $worst} {
                set worst [expr {abs($value)}]
                dict set band $quantity $worst
                dict set band [string map {_pct _corner} $quantity] $corner
            }
        }
    }
    return $band
}

# Band of KIT from the band file: {ugf_pct B idd_pct B}
proc ::nantic::prediction::read_band {path kit} {
    variable band_quantities
    if {![file isfile $path]} {
        error "prediction: the error band file $path does not exist"
    }
    set lines [data_lines $path]
    set expected [concat kit $band_quantities]
    if {[split [lindex $lines 0] \t] ne $expected} {
        error "prediction: $path has the columns '[lindex $lines 0]', not '$expected'"
    }
    set found ""
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $expected]} {
            error "prediction: garbled line in $path: '$line'"
        }
        if {[lindex $fields 0] ne $kit} {
            continue
        }
        if {$found ne ""} {
            error "prediction: $path holds two bands for $kit"
        }
        set found [dict create]
        foreach quantity $band_quantities value [lrange $fields 1 end] {
            if {![nantic::bench::number $value] || $value < 0} {
                error "prediction: the $quantity band of $kit in $path is not a number of 0 or more: '$value'"
            }
            dict set found $quantity $value
        }
    }
    if {$found eq ""} {
        error "prediction: $path holds no band for $kit"
    }
    return $found
}

# Text of the band file with the band of KIT set, the other kits kept
proc ::nantic::prediction::band_text {path kit band header} {
    variable band_quantities
    set kept {}
    if {[file isfile $path]} {
        foreach line [lrange [data_lines $path] 1 end] {
            if {[lindex [split $line \t] 0] ne $kit} {
                lappend kept $line
            }
        }
    }
    lappend kept [join [concat $kit [lmap quantity $band_quantities {format %.2f [dict get $band $quantity]}]] \t]
    return [join [concat [list $header [join [concat kit $band_quantities] \t]] [lsort $kept]] \n]\n
}

# Rows at risk: every margin of MARGINS (corner -> {ugf M current M}, in
# natural log as nantic::trim::pick gives them, ugf none where the loop gain
# never crosses) smaller than the band of its quantity, which can turn it
# into a miss. Returns a list of {corner row margin_pct band_pct} in the
# order of the corners.
proc ::nantic::prediction::at_risk {margins band} {
    set risky {}
    dict for {corner values} $margins {
        foreach row {ugf current} quantity {ugf_pct idd_pct} {
            set margin [dict get $values $row]
            set limit [dict get $band $quantity]
            if {$margin eq "none"} {
                lappend risky [list $corner $row none $limit]
                continue
            }
            if {![nantic::bench::number $margin]} {
                error "prediction: the $row margin of $corner is not a number: '$margin'"
            }
            if {$margin < log(1 + $limit / 100.0)} {
                lappend risky [list $corner $row [expr {100.0 * (exp($margin) - 1)}] $limit]
            }
        }
    }
    return $risky
}
