# Netlist emitter of the clock generator, from the sizes in a build folder

namespace eval ::nantic::clkgen {
    variable fixed_ports {RST CLK PHI12 PHI34 PHI1 PHI2 PHI3 PHI4 VDD VSS}
    variable most_bits 8
}

# Subcircuit ports: one TRIM a bit, then the fixed ones. Eight bits is as far
# as the cal bench takes the FSM.
proc ::nantic::clkgen::ports {bits} {
    variable fixed_ports
    variable most_bits
    if {![regexp {^[1-9][0-9]*$} $bits] || $bits > $most_bits} {
        error "clkgen: the trim needs 1 to $most_bits bits, got '$bits'"
    }
    set ports {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend ports TRIM$bit
    }
    return [list {*}$ports {*}$fixed_ports]
}

proc ::nantic::clkgen::design {} {
    if {![namespace exists ::design::clkgen]} {
        uplevel #0 [list source [file join $::nantic::emit::root_dir designs clkgen.tcl]]
    }
}

# Ring node k is driven by stage k; the last node closes the ring and is the
# node that the clock buffer reads
proc ::nantic::clkgen::node {stages k} {
    return r[expr {$k % $stages}]
}

proc ::nantic::clkgen::ring_lines {kit sizes} {
    set stages [dict get $sizes stages]
    if {$stages < 3 || $stages % 2 == 0} {
        error "clkgen on $kit: a ring needs an odd stage count of 3 or more, got $stages"
    }
    set reference [dict get $sizes reference]
    set trim [dict get $sizes trim]
    set starve [dict get $sizes starve]
    set inner [dict get $sizes inner]
    set load [dict get $sizes load]
    set lines {}

    lappend lines "* reference and trim legs"
    set unit_w [dict get $trim unit_w]
    set unit_l [dict get $trim unit_l]
    set count [dict get $reference count]
    set source VDD
    for {set device 0} {$device < $count} {incr device} {
        set drain [expr {$device == $count - 1 ? "nref" : "ref$device"}]
        lappend lines [nantic::kit::device_line $kit p xref$device $drain VSS $source $source \
            [dict get $reference w] [dict get $reference l]]
        set source $drain
    }
    lappend lines [nantic::kit::device_line $kit n xrefd nref nref VSS VSS $unit_w $unit_l 1 [dict get $sizes reference_units]]
    lappend lines [nantic::kit::device_line $kit n xbase pbias nref VSS VSS $unit_w $unit_l 1 [dict get $sizes base_units]]
    for {set bit 0} {$bit < [dict get $sizes bits]} {incr bit} {
        lappend lines [nantic::kit::device_line $kit n xleg$bit pbias nref leg$bit VSS $unit_w $unit_l 1 [expr {1 << $bit}]]
        lappend lines [nantic::kit::device_line $kit n xsw$bit leg$bit TRIM$bit VSS VSS \
            [expr {[dict get $trim switch_w] * (1 << $bit)}] [dict get $trim switch_l]]
    }

    lappend lines "* starver diodes"
    set ratio [dict get $starve diode_ratio]
    set diode_p [expr {[dict get $starve wp] / double($ratio)}]
    set diode_n [expr {[dict get $starve wn] / double($ratio)}]
    lappend lines [nantic::kit::device_line $kit p xpd pbias pbias VDD VDD $diode_p [dict get $starve l]]
    lappend lines [nantic::kit::device_line $kit p xpm nbias pbias VDD VDD $diode_p [dict get $starve l]]
    lappend lines [nantic::kit::device_line $kit n xnd nbias nbias VSS VSS $diode_n [dict get $starve l]]

    lappend lines "* ring stages"
    for {set k 0} {$k < $stages} {incr k} {
        set in [node $stages [expr {$k + $stages - 1}]]
        set out [node $stages $k]
        foreach {name type d g s b w l} [list \
                sp$k p s${k}p pbias VDD VDD [dict get $starve wp] [dict get $starve l] \
                ip$k p $out $in s${k}p VDD [dict get $inner wp] [dict get $inner l] \
                in$k n $out $in s${k}n VSS [dict get $inner wn] [dict get $inner l] \
                sn$k n s${k}n nbias VSS VSS [dict get $starve wn] [dict get $starve l] \
                cn$k n VSS $out VSS VSS [dict get $sizes load_w] [dict get $load l] \
                cp$k p VDD $out VDD VDD [dict get $sizes load_w] [dict get $load l]] {
            lappend lines [nantic::kit::device_line $kit $type x$name $d $g $s $b $w $l]
        }
    }

    lappend lines "* feed inverters, each from the node span stages back"
    set feed [dict get $sizes feed]
    set span [dict get $feed span]
    if {$span < 3 || $span % 2 == 0 || $span >= $stages} {
        error "clkgen on $kit: the feed needs an odd span from 3 to under the stage count, got $span"
    }
    for {set k 0} {$k < $stages} {incr k} {
        set in [node $stages [expr {$k + $stages - $span}]]
        set out [node $stages $k]
        foreach {name type d g s b w l} [list \
                fsp$k p f${k}p pbias VDD VDD [dict get $feed starve_wp] [dict get $starve l] \
                fip$k p $out $in f${k}p VDD [dict get $feed wp] [dict get $inner l] \
                fin$k n $out $in f${k}n VSS [dict get $feed wn] [dict get $inner l] \
                fsn$k n f${k}n nbias VSS VSS [dict get $feed starve_wn] [dict get $starve l]] {
            lappend lines [nantic::kit::device_line $kit $type x$name $d $g $s $b $w $l]
        }
    }
    return $lines
}

# One gate of the divider and phase generator. A chain is an even number of
# delay inverters, which adds no inversion.
proc ::nantic::clkgen::gate_lines {kit sizes index type size output inputs ring_node} {
    set devices [dict get $sizes $size]
    set inputs [lmap input $inputs {expr {$input eq "ring" ? $ring_node : $input}}]
    if {$type eq "chain"} {
        set count [dict get $devices chain]
        if {$count < 2 || $count % 2} {
            error "clkgen on $kit: a delay chain needs an even inverter count, got $count"
        }
        set lines {}
        set from [lindex $inputs 0]
        for {set stage 0} {$stage < $count} {incr stage} {
            set to [expr {$stage == $count - 1 ? $output : "${output}_$stage"}]
            lappend lines {*}[gate_lines $kit $sizes ${index}_$stage inv $size $to [list $from] $ring_node]
            set from $to
        }
        return $lines
    }
    if {[catch {nantic::emit::gate_lines $kit $index $type $output $inputs $devices} lines]} {
        error "clkgen on $kit: $lines"
    }
    return $lines
}

proc ::nantic::clkgen::spice {kit folder} {
    design
    return [netlist $kit [::design::clkgen::sizes $kit $folder]]
}

proc ::nantic::clkgen::netlist {kit sizes} {
    design
    if {![dict exists $sizes bits]} {
        error "clkgen on $kit: the design has no bits"
    }
    if {[catch {ports [dict get $sizes bits]} ports]} {
        error "clkgen on $kit: $ports"
    }
    set lines [list "* clkgen for $kit, written by nantic/clkgen.tcl from designs/clkgen.tcl" \
        ".subckt clkgen [join $ports]"]
    lappend lines {*}[ring_lines $kit $sizes]
    lappend lines "* divider and phase generator"
    set ring_node [node [dict get $sizes stages] [expr {[dict get $sizes stages] - 1}]]
    set index 0
    foreach gate $::design::clkgen::gates {
        lassign $gate type size output inputs
        lappend lines {*}[gate_lines $kit $sizes $index $type $size $output $inputs $ring_node]
        incr index
    }
    lappend lines ".ends clkgen"
    return "[join $lines \n]\n"
}

proc ::nantic::clkgen::write {kit folder} {
    set path [file join $folder clkgen.spice]
    set handle [open $path w]
    puts -nonewline $handle [spice $kit $folder]
    close $handle
    return $path
}
