# One trim code per die: tclsh tools/one_code_study.tcl RUN_FOLDER LIMITS
#
# Reads the eight-code sweeps of the ac bench in a signoff run folder and, for
# each process corner, picks one code for its three temperatures together, as if
# the die were trimmed once. Prints the code and its worst margins against the
# rows of LIMITS.

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nantic

# Sweep lines of one ac log as trim results of condition CORNER
proc sweep {folder corner} {
    set log [file join $folder spec ac $corner command.log]
    if {![file isfile $log]} {
        error "one-code study: no ac log for $corner at $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set results {}
    foreach line [regexp -all -inline -line {^code \d+: .*$} $text] {
        # A crossing outside the band of the sweep counts at its bound, as in the trim choice
        if {[regexp {^code (\d+): ugf (?:above |below )?(\S+) MHz, idd (\S+) uA$} $line -> code ugf idd]} {
            lappend results [dict create code $code ugf_mhz $ugf idd_ua $idd condition $corner]
        } elseif {[regexp {^code (\d+): no crossing, idd (\S+) uA$} $line -> code idd]} {
            lappend results [dict create code $code crosses 0 idd_ua $idd condition $corner]
        } else {
            error "one-code study: garbled sweep line in $log: '$line'"
        }
    }
    if {[llength $results] != 8} {
        error "one-code study: $log holds [llength $results] codes of the sweep, not 8"
    }
    return $results
}

# The code of one process and the condition that sets each of its margins
proc one_code {results targets} {
    set choice [nantic::trim::pick $results {*}$targets]
    set code [dict get $choice code]
    set worst_ugf ""
    set worst_idd ""
    foreach result $results {
        if {[dict get $result code] != $code} {
            continue
        }
        if {![dict exists $result crosses] || [dict get $result crosses]} {
            set ugf [dict get $result ugf_mhz]
        } else {
            set ugf -Inf
        }
        if {$worst_ugf eq "" || $ugf < [lindex $worst_ugf 1]} {
            set worst_ugf [list [dict get $result condition] $ugf]
        }
        if {$worst_idd eq "" || [dict get $result idd_ua] > [lindex $worst_idd 1]} {
            set worst_idd [list [dict get $result condition] [dict get $result idd_ua]]
        }
    }
    set margins [dict get $choice margins $code]
    set ugf_margin [dict get $margins ugf]
    if {$ugf_margin eq "none" || $ugf_margin < [dict get $margins current]} {
        set worst [lindex $worst_ugf 0]
    } else {
        set worst [lindex $worst_idd 0]
    }
    return [dict create code $code ugf $ugf_margin current [dict get $margins current] worst $worst]
}

proc study {folder limits} {
    set targets [nantic::trim::targets [nantic::spec::limits $limits]]
    set lines [list "| process | code | ugf margin | current margin | worst temperature |" "|---|---|---|---|---|"]
    foreach process {tt ss ff} {
        set results {}
        foreach temperature {n40 27 125} {
            lappend results {*}[sweep $folder ${process}_$temperature]
        }
        set row [one_code $results $targets]
        set ugf "no crossing"
        if {[dict get $row ugf] ne "none"} {
            set ugf [format %+.3f [dict get $row ugf]]
        }
        lappend lines [format "| %s | %d | %s | %+.3f | %s |" $process [dict get $row code] \
            $ugf [dict get $row current] [dict get $row worst]]
    }
    return [join $lines \n]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/one_code_study.tcl RUN_FOLDER LIMITS"
        exit 2
    }
    if {[catch {puts [study {*}$argv]} message]} {
        puts stderr $message
        exit 1
    }
}
