# Specification rows read from a limits file

namespace eval ::nantic::spec {}

# Dict of row name -> its keys (figure, min, max, ...) for every [[spec]] table
proc ::nantic::spec::limits {path} {
    if {![file isfile $path]} {
        error "spec: limits file $path does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set specs {}
    set in_spec 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string match {\[*\]} $line]} {
            set in_spec [expr {$line eq {[[spec]]}}]
            if {$in_spec} {
                lappend specs [dict create line $number]
            }
            continue
        }
        if {!$in_spec} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "spec: line $number of $path is not 'key = value': '$line'"
        }
        # strings lose their quotes, lists and inline tables stay as written
        regexp {^"([^"]*)"$} $value -> value
        set entry [lindex $specs end]
        dict set entry $key $value
        lset specs end $entry
    }

    if {[llength $specs] == 0} {
        error "spec: $path has no \[\[spec\]\] rows"
    }
    set rows [dict create]
    foreach entry $specs {
        foreach key {name figure} {
            if {![dict exists $entry $key]} {
                error "spec: the \[\[spec\]\] row at line [dict get $entry line] of $path has no $key"
            }
        }
        set name [dict get $entry name]
        if {![dict exists $entry min] && ![dict exists $entry max]} {
            error "spec: row $name of $path has neither min nor max"
        }
        foreach key {min max} {
            if {[dict exists $entry $key] && ![string is double -strict [dict get $entry $key]]} {
                error "spec: row $name of $path has a $key that is not a number: '[dict get $entry $key]'"
            }
        }
        if {[dict exists $rows $name]} {
            error "spec: row $name appears twice in $path"
        }
        dict set rows $name $entry
    }
    return $rows
}

# Rows among NAMES that FIGURES (figure -> value) miss
proc ::nantic::spec::misses {rows names figures} {
    set missed {}
    foreach name $names {
        if {![dict exists $rows $name]} {
            error "spec: no row named $name"
        }
        set row [dict get $rows $name]
        set figure [dict get $row figure]
        if {![dict exists $figures $figure]} {
            error "spec: no value for $figure of row $name"
        }
        set value [dict get $figures $figure]
        if {![string is double -strict $value] || $value != $value} {
            error "spec: the value of $figure is not a number: '$value'"
        }
        if {([dict exists $row min] && $value < [dict get $row min])
                || ([dict exists $row max] && $value > [dict get $row max])} {
            lappend missed $name
        }
    }
    return $missed
}

# Kit named at the top of a limits file (kit = "NAME")
proc ::nantic::spec::kit {path} {
    if {![file isfile $path]} {
        error "spec: limits file $path does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string match {\[*} $line]} {
            break
        }
        if {[regexp {^kit\s*=\s*"([^"]+)"$} $line -> kit]} {
            return $kit
        }
    }
    error "spec: $path names no kit before its first table"
}
