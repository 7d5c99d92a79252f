# Runs every test file in its own tclsh and totals the cases

set folder [file dirname [file normalize [info script]]]

proc usage {message} {
    puts stderr "$message"
    puts stderr "usage: tclsh all.tcl ?-file PATTERN?"
    exit 2
}

# Arguments
if {[llength $argv] % 2} {usage "arguments come in pairs, got '$argv'"}
set patterns *.test
set filtered 0
foreach {key value} $argv {
    switch -exact -- $key {
        -file {
            if {$value eq ""} {usage "-file needs a pattern"}
            set patterns $value
            set filtered 1
        }
        default {usage "unknown argument '$key'"}
    }
}

# Listed misses
proc read_misses {path} {
    if {![file isfile $path]} {
        error "the list of misses $path does not exist"
    }
    set misses [dict create]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set number 0
    foreach line $lines {
        incr number
        set content [string trim $line]
        if {$content eq "" || [string index $content 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $content -> name reason]} {
            error "misses line $number needs a case name and a reason: '$line'"
        }
        if {[dict exists $misses $name]} {
            error "misses line $number lists $name a second time"
        }
        dict set misses $name $reason
    }
    return $misses
}

# One test file in a child tclsh
proc run_file {path} {
    set command [list [info nameofexecutable] $path -verbose {body error pass skip}]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        regsub {\n?child process exited abnormally$} $output "" output
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            set status "exit [lindex [dict get $options -errorcode] 2]"
        }
    }

    set cases {}
    set blocks [dict create]
    set totals ""
    set block ""
    set inside 0
    foreach line [split $output \n] {
        if {$inside} {
            append block $line \n
            if {[regexp {^==== (.+) FAILED$} $line -> name]} {
                lappend cases $name fail
                dict set blocks $name $block
                set inside 0
            }
            continue
        }
        if {[regexp {^==== .* FAILED$} $line]} {
            set block "$line\n"
            set inside 1
        } elseif {[regexp {^\+\+\+\+ (.+) PASSED$} $line -> name]} {
            lappend cases $name pass
        } elseif {[regexp {^\+\+\+\+ (.+?) SKIPPED: } $line -> name]} {
            lappend cases $name skip
            dict set blocks $name "$line\n"
        } elseif {[regexp {\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} $line -> total]} {
            set totals $total
        }
    }

    set problem ""
    if {$status ne "0"} {
        set problem "ended with $status"
    } elseif {$inside} {
        set problem "stopped inside the report of a failing case"
    } elseif {$totals eq ""} {
        set problem "printed no tcltest totals"
    } elseif {$totals != [llength $cases] / 2} {
        set problem "reported $totals cases but [expr {[llength $cases] / 2}] were read"
    }
    return [dict create cases $cases blocks $blocks problem $problem output $output]
}

if {[catch {read_misses [file join $folder misses]} misses]} {
    puts "error: $misses"
    puts "0 passed, 1 failed"
    exit 1
}

set files {}
foreach path [lsort [glob -nocomplain -directory $folder -types f *.test]] {
    foreach pattern $patterns {
        if {[string match $pattern [file tail $path]]} {
            lappend files $path
            break
        }
    }
}

set passed 0
set failed 0
set seen [dict create]
set listed {}
if {[llength $files] == 0} {
    puts "error: no test file matches '$patterns'"
    incr failed
}

foreach path $files {
    set file [file tail $path]
    set run [run_file $path]
    set lines {}
    foreach {name result} [dict get $run cases] {
        dict set seen $name 1
        set miss [dict exists $misses $name]
        switch -exact -- $result/$miss {
            pass/0 {incr passed}
            pass/1 {
                incr failed
                lappend lines "$name passed but is listed as a miss; take it off the list"
            }
            fail/1 {lappend listed "$name ($file): [dict get $misses $name]"}
            fail/0 {
                incr failed
                lappend lines [string trimright [dict get $run blocks $name]]
            }
            skip/0 - skip/1 {
                incr failed
                lappend lines "[string trimright [dict get $run blocks $name]]\n$name was skipped, and a case that cannot run counts as failed"
            }
        }
    }
    if {[dict get $run problem] ne ""} {
        incr failed
        lappend lines "[string trimright [dict get $run output]]\n$file [dict get $run problem]"
    }
    puts "$file: [expr {[llength [dict get $run cases]] / 2}] cases"
    foreach line $lines {
        puts ""
        puts $line
        puts ""
    }
}

# Stale entries show only on a full run
if {!$filtered} {
    foreach name [dict keys $misses] {
        if {![dict exists $seen $name]} {
            incr failed
            puts "$name is listed as a miss but no test file has that case"
        }
    }
}

if {[llength $listed]} {
    puts ""
    puts "Listed misses:"
    foreach line $listed {
        puts "  $line"
    }
}
puts ""
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
