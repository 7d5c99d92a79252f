# Compare a built gm/ID table with its committed copy: tclsh tools/char_compare.tcl COMMITTED BUILT

# Lines as pairs of text and final newline, so equal lists mean equal bytes
proc read_lines {path} {
    if {![file exists $path]} {
        error "char compare: $path does not exist"
    }
    if {![file isfile $path]} {
        error "char compare: $path is not a file"
    }
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    set pieces [split $text \n]
    set last [lindex $pieces end]
    set lines [lmap piece [lrange $pieces 0 end-1] {list $piece 1}]
    if {$last ne ""} {
        lappend lines [list $last 0]
    }
    return $lines
}

proc show {lines index} {
    if {$index >= [llength $lines]} {
        return "(end of file)"
    }
    lassign [lindex $lines $index] text ended
    if {!$ended} {
        append text " (no newline at end of file)"
    }
    return $text
}

proc compare {committed built} {
    set old [read_lines $committed]
    set new [read_lines $built]
    if {$old eq $new} {
        return "char compare: $built is identical to $committed ([llength $old] lines)"
    }
    set index 0
    while {$index < [llength $old] && $index < [llength $new]
            && [lindex $old $index] eq [lindex $new $index]} {
        incr index
    }
    error [join [list \
        "char compare: $built differs from $committed at line [expr {$index + 1}]" \
        "committed: [show $old $index]" \
        "built:     [show $new $index]"] \n]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/char_compare.tcl COMMITTED BUILT"
        exit 2
    }
    if {[catch {puts [compare {*}$argv]} message]} {
        puts stderr $message
        exit 1
    }
}
