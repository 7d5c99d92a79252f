# Calibration FSM against a behavioural ring in Icarus Verilog

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require nantic
source [file join $root designs clkgen.tcl]

set work [file join $root build fsm_test]
file delete -force $work
file mkdir $work

# Testbench cases
set cases {
    parameters      {the target count is the fine window of reference cycles at ring_mhz}
    nearest         {a ring of 1.5 % steps holds the code nearest the target in frequency}
    slow-everywhere {a ring slow at every code holds the top code without a rounding window}
    fast-everywhere {a ring fast at every code holds code 0}
    round-down      {a target just under the midpoint of two codes holds the lower code}
    round-up        {a target just above the midpoint of two codes holds the upper code}
    tie             {equal frequency errors of two codes hold the lower code}
    stopped         {a stopped ring still ends the search, at the top code}
    flat-slow       {a slow ring that ignores the trim drives the code to the top}
    flat-fast       {a fast ring that ignores the trim drives the code to 0}
    reset-midway    {a reset in the third window restarts the search, which ends as an undisturbed one}
    on-target       {a code exactly at the target is held}
}

# Runs a command in work and returns its output. The testbench bounds every
# case by reference cycles, but a loop at zero delay would stop simulated
# time, so the run is killed after seconds of wall time.
proc run_limited {command seconds} {
    global work
    set ::run_state running
    set ::run_output ""
    set here [pwd]
    cd $work
    set failed [catch {open |[concat $command [list 2>@1]] r} channel]
    cd $here
    if {$failed} {
        error "[lindex $command 0] did not start: $channel"
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list apply {{channel} {
        append ::run_output [read $channel]
        if {[eof $channel]} {
            set ::run_state finished
        }
    }} $channel]
    set timer [after [expr {$seconds * 1000}] {set ::run_state late}]
    vwait ::run_state
    after cancel $timer
    if {$::run_state eq "late"} {
        foreach process [pid $channel] {
            catch {exec kill $process}
        }
        catch {close $channel}
        error "[lindex $command 0] did not finish within $seconds s:\n$::run_output"
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        error "[lindex $command 0] failed: $message\n$::run_output"
    }
    return $::run_output
}

# Compiles and runs the testbench in work, returns a dict of case verdicts
proc simulate {} {
    global root work
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }

    set choices [::design::clkgen::choices sky130]
    set parameters [nantic::cal::parameters $choices]
    dict set parameters REF_MHZ [expr {double([dict get $choices calibration ref_mhz])}]
    dict set parameters RING_MHZ [expr {double([dict get $choices ring_mhz])}]
    set arguments {}
    dict for {name value} $parameters {
        lappend arguments -Pcal_fsm_tb.$name=$value
    }

    set program [file join $work cal_fsm_tb.vvp]
    set sources [list [file join $root rtl cal_fsm.v] [file join $root rtl cal_fsm_tb.v]]
    if {[catch {exec iverilog -g2012 -o $program -s cal_fsm_tb {*}$arguments {*}$sources 2>@1} message]
            || ![file isfile $program]} {
        error "iverilog failed: $message"
    }

    set output [run_limited [list vvp -n $program] 60]

    set verdicts [dict create]
    set finished 0
    foreach line [split [string trimright $output \n] \n] {
        if {$finished} {
            error "the testbench printed '$line' after 'cases done'"
        } elseif {$line eq "cases done"} {
            set finished 1
        } elseif {[regexp {^case (\S+): (PASS|FAIL \S.*)$} $line -> name verdict]} {
            if {[dict exists $verdicts $name]} {
                error "the testbench printed case $name twice"
            }
            dict set verdicts $name $verdict
        } else {
            error "cannot read the testbench line '$line'"
        }
    }
    if {!$finished} {
        error "the testbench output lacks 'cases done':\n$output"
    }
    return $verdicts
}

set failed [catch {simulate} verdicts]

test fsm-run {the testbench compiles, runs to its end and prints only known cases} -body {
    if {$failed} {
        return $verdicts
    }
    set unknown {}
    foreach name [dict keys $verdicts] {
        if {![dict exists $cases $name]} {
            lappend unknown $name
        }
    }
    if {[llength $unknown]} {
        return "the testbench printed unknown cases: $unknown"
    }
    return ok
} -result ok

foreach {name description} $cases {
    test fsm-$name $description -body {
        if {$failed} {
            return "no verdict: $verdicts"
        }
        if {![dict exists $verdicts $name]} {
            return "the testbench printed no case $name"
        }
        dict get $verdicts $name
    } -result PASS
}

file delete -force $work
cleanupTests
