package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tool [file join $root tools char_compare.tcl]
set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary char_compare-[pid]]
file delete -force $work
file mkdir $work

set table "# columns\tl\tvgs\tid_w\n.15\t.5\t3.2145\n.15\t.525\t3.9871\n.5\t.5\t1.0012\n"

proc table {name text} {
    set path [file join $::work $name]
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Exit status and both output streams of one comparison
proc compare {args} {
    set status 0
    if {[catch {exec tclsh $::tool {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

set committed [table committed.tsv $table]

test char-compare-1 {equal files pass with one line} -body {
    lassign [compare $committed [table equal.tsv $table]] status output
    list $status [llength [split $output \n]] [string match "*equal.tsv is identical to *committed.tsv (4 lines)" $output]
} -result {0 1 1}

test char-compare-2 {one changed number fails at its line} -body {
    compare $committed [table changed.tsv [string map {3.9871 3.9872} $table]]
} -match glob -result "1 {*changed.tsv differs from *committed.tsv at line 3\ncommitted: .15\t.525\t3.9871\nbuilt:     .15\t.525\t3.9872}"

test char-compare-3 {the first of two differences is the one shown} -body {
    compare $committed [table twice.tsv [string map {3.2145 3.2146 1.0012 1.0013} $table]]
} -match glob -result "1 {*at line 2\ncommitted: .15\t.5\t3.2145\nbuilt:     .15\t.5\t3.2146}"

test char-compare-4 {an extra line in the built file fails} -body {
    compare $committed [table longer.tsv "$table.5\t.525\t1.2\n"]
} -match glob -result "1 {*longer.tsv differs from *at line 5\ncommitted: (end of file)\nbuilt:     .5\t.525\t1.2}"

test char-compare-5 {an extra line in the committed file fails} -body {
    compare [table longer.tsv "$table.5\t.525\t1.2\n"] $committed
} -match glob -result "1 {*at line 5\ncommitted: .5\t.525\t1.2\nbuilt:     (end of file)}"

test char-compare-6 {a missing final newline fails} -body {
    compare $committed [table cut.tsv [string range $table 0 end-1]]
} -match glob -result "1 {*at line 4\ncommitted: .5\t.5\t1.0012\nbuilt:     .5\t.5\t1.0012 (no newline at end of file)}"

test char-compare-7 {a missing built file fails} -body {
    compare $committed [file join $work none.tsv]
} -match glob -result "1 {char compare: */none.tsv does not exist}"

test char-compare-8 {a missing committed file fails} -body {
    compare [file join $work none.tsv] $committed
} -match glob -result "1 {char compare: */none.tsv does not exist}"

test char-compare-9 {a folder in place of a table fails} -body {
    compare $committed $work
} -match glob -result "1 {char compare: * is not a file}"

test char-compare-10 {one argument is a usage error} -body {
    compare $committed
} -match glob -result "2 {usage: *}"

file delete -force $work
cleanupTests
