# The sizer's predictions against the ngspice operating point of the netlist

# The load and the wiring allowance are the same number on both sides of the
# node capacitance, so only the device capacitance is compared.
namespace eval ::nantic::prediction {
    variable tolerance 0.25
    variable quantities {gm_input_us idd_ua c_device_pf}
    variable columns {corner code picked ugf_mhz idd_ua gain_db c_node_pf c_device_pf gm_us gm_input_us}
}

# Predicted figures of every code at every corner: corner -> code -> dict
proc ::nantic::prediction::read {path} {
    if {![file isfile $path]} {
        error "prediction: $path does not exist"
    }
    set handle [open $path]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    set lines [lsearch -all -inline -not -glob $lines #*]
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
