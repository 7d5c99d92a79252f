# Corner table of a sign-off run: tclsh tools/corner_table.tcl ?-where GLOB? RUN_FOLDER LIMITS ?ROW ...?
#
# Reads spec/values.csv and the ac logs of a signoff run folder and prints a
# Markdown table of the rows (by default the four ac rows) at every corner with
# the chosen trim code and the margin to each limit.

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nantic

proc read_values {path} {
    if {![file isfile $path]} {
        error "corner table: $path does not exist"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "corner table: $path does not start with the header row,where,value,unit,netlist"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "corner table: garbled line in $path: '$line'"
        }
        lassign $fields row where value
        dict set values $row $where $value
    }
    return $values
}

proc trim_code {folder where} {
    set log [file join $folder spec ac [string map {" temp=" _temp_} $where] command.log]
    if {![file isfile $log]} {
        error "corner table: no ac log for $where at $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^trim_code = (\d+)$} $text -> code]} {
        error "corner table: $log prints no trim_code"
    }
    return $code
}

# Margin to the limit in percent, positive where the row is met
proc margin {row value} {
    if {[dict exists $row min]} {
        return [expr {100.0 * (double($value) / [dict get $row min] - 1)}]
    }
    return [expr {100.0 * (1 - double($value) / [dict get $row max])}]
}

# Only the corners that match WHERE_GLOB, and of those only CORNERS where given
proc corner_table {folder limits rows {where_glob *} {corners {}}} {
    set values [read_values [file join $folder spec values.csv]]
    set spec [nantic::spec::limits $limits]
    set header "| corner | code |"
    set rule "|---|---|"
    foreach name $rows {
        set row [dict get $spec $name]
        append header " [dict get $row figure] ([dict get $row unit]) | margin |"
        append rule "---|---|"
    }
    set lines [list $header $rule]
    foreach where [dict keys [dict get $values [lindex $rows 0]]] {
        if {![string match $where_glob $where] || ([llength $corners] && $where ni $corners)} {
            continue
        }
        set line "| $where | [trim_code $folder $where] |"
        foreach name $rows {
            if {![dict exists $values $name $where]} {
                error "corner table: no value of $name at $where"
            }
            set value [dict get $values $name $where]
            append line [format " %.4g | %+.1f %% |" $value [margin [dict get $spec $name] $value]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

if {[info script] eq $argv0} {
    set where_glob *
    if {[lindex $argv 0] eq "-where"} {
        set where_glob [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    set rows [lassign $argv folder limits]
    if {$folder eq "" || $limits eq ""} {
        puts stderr "usage: tclsh tools/corner_table.tcl ?-where GLOB? RUN_FOLDER LIMITS ?ROW ...?"
        exit 2
    }
    if {[llength $rows] == 0} {
        set rows {dc_gain ugf phase_margin supply_current}
    }
    if {[catch {puts [corner_table $folder $limits $rows $where_glob]} message]} {
        puts stderr $message
        exit 1
    }
}
