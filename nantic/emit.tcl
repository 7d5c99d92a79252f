# Netlist emitter of the amplifier, from the sizes in a build folder

namespace eval ::nantic::emit {}

proc ::nantic::emit::root {} {
    return [file dirname [file dirname [file normalize [info script]]]]
}
set ::nantic::emit::root_dir [::nantic::emit::root]

proc ::nantic::emit::design {} {
    variable root_dir
    if {![namespace exists ::design::invamp]} {
        uplevel #0 [list source [file join $root_dir designs invamp.tcl]]
    }
}

# Drawn sizes
#
# Both the netlist and the layout are written from this dict, so a change made
# here after sizing reaches both views.
proc ::nantic::emit::drawn {kit folder} {
    design
    set sizes [::design::invamp::sizes $kit $folder]
    set input [dict get $sizes input]
    set degeneration [dict get $sizes degeneration]

    set slices [dict get $sizes slices]
    set order [dict get $sizes order]
    if {[llength $slices] != 8} {
        error "invamp on $kit has [llength $slices] slices, 8 expected"
    }
    foreach count $slices slice {0 1 2 3 4 5 6 7} {
        set placed [llength [lsearch -all -exact $order $slice]]
        if {$placed != $count} {
            error "invamp on $kit: slice $slice has $count fingers but $placed in the finger order"
        }
    }

    set devices [dict create \
        bp [dict create w [dict get $input wp] l [dict get $degeneration l]] \
        p  [dict create w [dict get $input wp] l [dict get $input l_p]] \
        n  [dict create w [dict get $input wn] l [dict get $input l_n]] \
        bn [dict create w [dict get $input wn] l [dict get $degeneration l]]]

    return [dict create kit $kit devices $devices order $order slices $slices \
        logic [dict get $sizes logic] gates $::design::invamp::decoder \
        disabled_gates [dict get $sizes disabled_gates]]
}

# Gate topology
#
# Contacts are numbered 0..n from left to right and poly column j sits between
# contacts j-1 and j, with input j on it. The last contact is the output on
# both rows. The layout draws the same order, so series stacks match in LVS.
proc ::nantic::emit::gate_nets {type index} {
    switch -exact -- $type {
        inv   { set inputs 1; set series p }
        nand2 { set inputs 2; set series n }
        nand3 { set inputs 3; set series n }
        nor2  { set inputs 2; set series p }
        nor3  { set inputs 3; set series p }
        default { error "unknown gate type '$type'" }
    }
    set rows [dict create]
    foreach row {p n} supply {VDD VSS} {
        set nets {}
        for {set contact 0} {$contact <= $inputs} {incr contact} {
            if {$row eq $series || $inputs == 1} {
                if {$contact == 0} {
                    lappend nets $supply
                } elseif {$contact == $inputs} {
                    lappend nets Y
                } else {
                    lappend nets g${index}_${row}$contact
                }
            } else {
                lappend nets [expr {($inputs - $contact) % 2 == 0 ? "Y" : $supply}]
            }
        }
        dict set rows $row $nets
    }
    return [dict create inputs $inputs rows $rows]
}

# Devices of one static gate, xgINDEX_ROWCOLUMN, with the widths wn and wp
# and the length l of sizes
proc ::nantic::emit::gate_lines {kit index type output inputs sizes} {
    set topology [gate_nets $type $index]
    if {[llength $inputs] != [dict get $topology inputs]} {
        error "gate $output is a $type with inputs $inputs"
    }
    set lines {}
    foreach row {p n} body {VDD VSS} width [list [dict get $sizes wp] [dict get $sizes wn]] {
        set nets [dict get $topology rows $row]
        for {set column 1} {$column <= [dict get $topology inputs]} {incr column} {
            set left [lindex $nets [expr {$column - 1}]]
            set right [lindex $nets $column]
            if {$left eq "Y"} { set left $output }
            if {$right eq "Y"} { set right $output }
            lappend lines [::nantic::kit::device_line $kit $row xg${index}_$row$column \
                $left [lindex $inputs [expr {$column - 1}]] $right $body $width [dict get $sizes l]]
        }
    }
    return $lines
}

proc ::nantic::emit::enables {slice} {
    if {$slice == 0} {
        return {VSS VDD}
    }
    return [list enb$slice en$slice]
}

proc ::nantic::emit::invamp_spice {kit folder} {
    set drawn [drawn $kit $folder]
    set devices [dict get $drawn devices]
    set lines {}
    lappend lines "* invamp for $kit, written by nantic/emit.tcl from designs/invamp.tcl"
    lappend lines ".subckt invamp IN OUT TRIM0 TRIM1 TRIM2 VDD VSS"

    # With switched gates a trim slice's input gates leave IN when the slice is
    # off: a transmission gate to IN for the nMOS and for the pMOS gates, and a
    # pull to the rail that keeps each of them off.
    set switched [expr {[dict get $drawn disabled_gates] eq "switched"}]
    if {$switched} {
        lappend lines "* gate switches of the trim slices"
        set logic [dict get $drawn logic]
        for {set slice 1} {$slice < 8} {incr slice} {
            lassign [enables $slice] enb en
            foreach {name type d g s b width} [list \
                    gn_n n IN $en gn$slice VSS [dict get $logic wn] \
                    gn_p p IN $enb gn$slice VDD [dict get $logic wp] \
                    gn_off n gn$slice $enb VSS VSS [dict get $logic wn] \
                    gp_n n IN $en gp$slice VSS [dict get $logic wn] \
                    gp_p p IN $enb gp$slice VDD [dict get $logic wp] \
                    gp_off p gp$slice $en VDD VDD [dict get $logic wp]] {
                lappend lines [::nantic::kit::device_line $kit $type xs${slice}_$name \
                    $d $g $s $b $width [dict get $logic l]]
            }
        }
    }

    lappend lines "* slice fingers"
    set finger 0
    foreach slice [dict get $drawn order] {
        lassign [enables $slice] enb en
        set sp f${finger}_sp
        set sn f${finger}_sn
        set gate_n IN
        set gate_p IN
        if {$switched && $slice > 0} {
            set gate_n gn$slice
            set gate_p gp$slice
        }
        foreach {name type d g s b} [list \
                bp p $sp $enb VDD VDD \
                p  p OUT $gate_p $sp VDD \
                n  n OUT $gate_n $sn VSS \
                bn n $sn $en VSS VSS] {
            set size [dict get $devices $name]
            lappend lines [::nantic::kit::device_line $kit $type xf${finger}_$name \
                $d $g $s $b [dict get $size w] [dict get $size l]]
        }
        incr finger
    }

    lappend lines "* decoder"
    set logic [dict get $drawn logic]
    set index 0
    foreach gate [dict get $drawn gates] {
        lassign $gate type output inputs
        set inputs [lmap input $inputs {string map {trim TRIM} $input}]
        lappend lines {*}[gate_lines $kit $index $type $output $inputs $logic]
        incr index
    }
    lappend lines ".ends invamp"
    return "[join $lines \n]\n"
}

proc ::nantic::emit::write {kit folder} {
    set text [invamp_spice $kit $folder]
    set path [file join $folder invamp.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
