# Switch-level check of the amplifier's trim decoder in an emitted netlist

namespace eval ::nantic::decoder {}

# Transistors of the invamp subcircuit as {name type drain gate source}
proc ::nantic::decoder::devices {text} {
    set devices {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "invamp"} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] ni {x m} || [llength $words] < 6} {
            error "decoder: line not read as a transistor: $line"
        }
        lassign $words name drain gate source bulk model
        if {[regexp -nocase {pfet|pmos} $model]} {
            set type p
        } elseif {[regexp -nocase {nfet|nmos} $model]} {
            set type n
        } else {
            error "decoder: model '$model' of $name is neither an n- nor a p-channel device"
        }
        lappend devices [list $name $type $drain $gate $source]
    }
    if {!$found} {
        error "decoder: the netlist has no subcircuit invamp"
    }
    if {$inside} {
        error "decoder: the subcircuit invamp has no .ends"
    }
    return $devices
}

# Logic value of every node that a conducting path ties to VDD or VSS, for the
# trim code CODE. A node driven both ways is an error, and so is a network that
# has not settled after one pass per device.
proc ::nantic::decoder::evaluate {devices code} {
    set fixed [dict create VDD 1 VSS 0]
    foreach bit {0 1 2} {
        dict set fixed TRIM$bit [expr {($code >> $bit) & 1}]
    }
    set values $fixed
    for {set pass 0} {$pass <= [llength $devices]} {incr pass} {
        set next $fixed
        foreach {rail type on} {VDD p 0 VSS n 1} {
            set reached [dict create $rail 1]
            set frontier [list $rail]
            while {[llength $frontier]} {
                set grown {}
                foreach device $devices {
                    lassign $device name kind drain gate source
                    if {$kind ne $type || ![dict exists $values $gate] || [dict get $values $gate] != $on} {
                        continue
                    }
                    foreach {from to} [list $drain $source $source $drain] {
                        if {[dict exists $reached $from] && ![dict exists $reached $to]} {
                            dict set reached $to 1
                            lappend grown $to
                        }
                    }
                }
                set frontier $grown
            }
            set value [expr {$rail eq "VDD"}]
            foreach node [dict keys $reached] {
                if {$node in {VDD VSS}} {
                    continue
                }
                if {[dict exists $fixed $node]} {
                    error "decoder: input $node is driven by a transistor at code $code"
                }
                if {[dict exists $next $node] && [dict get $next $node] != $value} {
                    error "decoder: node $node is driven to both rails at code $code"
                }
                dict set next $node $value
            }
        }
        if {[same $next $values]} {
            return $values
        }
        set values $next
    }
    error "decoder: the logic has not settled at code $code after [llength $devices] passes"
}

proc ::nantic::decoder::same {one other} {
    if {[dict size $one] != [dict size $other]} {
        return 0
    }
    dict for {node value} $one {
        if {![dict exists $other $node] || [dict get $other $node] != $value} {
            return 0
        }
    }
    return 1
}

# Faults of the enables against the thermometer code: finger f of slice s must
# have its degeneration devices on (bn gate high, bp gate low) exactly when the
# code is at least s. ORDER is the slice of every finger, in finger order.
proc ::nantic::decoder::faults {text order} {
    set devices [devices $text]
    set gates [dict create]
    foreach device $devices {
        lassign $device name kind drain gate source
        if {[regexp {^[xX]f([0-9]+)_(bn|bp)$} $name -> finger role]} {
            dict set gates $finger $role $gate
        }
    }
    if {[dict size $gates] != [llength $order]} {
        error "decoder: the netlist has [dict size $gates] fingers, the sizes [llength $order]"
    }
    set faults {}
    for {set code 0} {$code < 8} {incr code} {
        set values [evaluate $devices $code]
        for {set finger 0} {$finger < [llength $order]} {incr finger} {
            set slice [lindex $order $finger]
            set on [expr {$code >= $slice}]
            foreach {role wanted} [list bn $on bp [expr {!$on}]] {
                if {![dict exists $gates $finger $role]} {
                    error "decoder: finger $finger has no $role device"
                }
                set net [dict get $gates $finger $role]
                if {![dict exists $values $net]} {
                    lappend faults "code $code: finger $finger of slice $slice, $role gate $net is not driven"
                } elseif {[dict get $values $net] != $wanted} {
                    lappend faults "code $code: finger $finger of slice $slice, $role gate $net is [dict get $values $net], $wanted wanted"
                }
            }
        }
    }
    return $faults
}
