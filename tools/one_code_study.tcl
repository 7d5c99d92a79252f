# One trim code per die: tclsh tools/one_code_study.tcl RUN_FOLDER
#
# Reads the eight-code sweeps of the ac bench in a signoff run folder and, for
# each process corner, picks one code for its three temperatures together, as if
# the die were trimmed once. Prints the code and its worst margins.

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nantic

proc sweep {folder corner} {
    set log [file join $folder spec ac $corner command.log]
    if {![file isfile $log]} {
        error "one-code study: no ac log for $corner at $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set results {}
    foreach {line code ugf idd} [regexp -all -inline -line {^code (\d+): ugf (\S+) MHz, idd (\S+) uA$} $text] {
        lappend results [dict create code $code ugf_mhz $ugf idd_ua $idd condition $corner]
    }
    if {[llength $results] != 8} {
        error "one-code study: $log holds [llength $results] codes of the sweep, not 8"
    }
    return $results
}

set folder [lindex $argv 0]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/one_code_study.tcl RUN_FOLDER"
    exit 2
}
if {[catch {
    puts "| process | code | ugf margin | current margin | worst temperature |"
    puts "|---|---|---|---|---|"
    foreach process {tt ss ff} {
        set results {}
        foreach temperature {n40 27 125} {
            lappend results {*}[sweep $folder ${process}_$temperature]
        }
        set choice [nantic::trim::pick $results]
        set code [dict get $choice code]

        # the condition that sets each margin
        set worst_ugf ""
        set worst_idd ""
        foreach result $results {
            if {[dict get $result code] != $code} {
                continue
            }
            if {$worst_ugf eq "" || [dict get $result ugf_mhz] < [dict get $worst_ugf ugf_mhz]} {
                set worst_ugf $result
            }
            if {$worst_idd eq "" || [dict get $result idd_ua] > [dict get $worst_idd idd_ua]} {
                set worst_idd $result
            }
        }
        set margins [dict get $choice margins $code]
        set worst [expr {[dict get $margins ugf] < [dict get $margins current] \
            ? [dict get $worst_ugf condition] : [dict get $worst_idd condition]}]
        puts [format "| %s | %d | %+.3f | %+.3f | %s |" $process $code \
            [dict get $margins ugf] [dict get $margins current] $worst]
    }
} message]} {
    puts stderr $message
    exit 1
}
