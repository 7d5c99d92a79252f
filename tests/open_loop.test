# Open-loop gain tool against a single-pole transconductor

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tool [file join $root tools open_loop.tcl]
set cases [file join $here cases open_loop]
set model [file join $cases transconductor.spice]

set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary open_loop-[pid]]
file delete -force $work
file mkdir $work

source [file join $root designs invamp.tcl]
set load [expr {[dict get [::design::invamp::choices sky130] load_pf] * 1e-12}]

# Exit status and output of one run of the tool
proc open_loop {name arguments} {
    set folder [file join $::work $name]
    set status 0
    if {[catch {exec tclsh $::tool {*}$arguments $folder 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

proc header {name gm rout cin} {
    set path [file join $::work $name.spice]
    set channel [open $path w]
    puts $channel ".param gm=$gm rout=$rout cin=$cin"
    close $channel
    return $path
}

# Figures of the transconductor, each as measured / exact
proc ratios {name gm rout cin} {
    lassign [open_loop $name [list [header $name $gm $rout $cin] $::model 4]] status output
    if {$status != 0} {
        error "open_loop exited with $status: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    set gain [expr {$gm * $rout}]
    set pole_hz [expr {1 / (2 * acos(-1) * $rout * $::load)}]
    set exact [dict create \
        gain_db [expr {20 * log10($gain)}] \
        bw_3db_khz [expr {$pole_hz / 1e3}] \
        gain_bw_mhz [expr {$gain * $pole_hz / 1e6}] \
        ugf_open_mhz [expr {sqrt($gain ** 2 - 1) * $pole_hz / 1e6}]]
    set result {}
    dict for {key value} $exact {
        if {[string match *_db $key]} {
            lappend result $key [expr {10 ** (([dict get $figures $key] - $value) / 20.0)}]
        } else {
            lappend result $key [expr {[dict get $figures $key] / $value}]
        }
    }
    return $result
}

proc within {ratios share} {
    set outside {}
    foreach {key ratio} $ratios {
        if {abs($ratio - 1) > $share} {
            lappend outside $key [format %.4f $ratio]
        }
    }
    return $outside
}

test open-loop-1 {figures of one pole, with an input capacitance equal to the load kept off the node} -body {
    within [ratios one 1e-3 200e3 $load] 0.02
} -result {}

test open-loop-2 {figures of a second pole with other gm and rout} -body {
    within [ratios two 3e-3 30e3 0.2e-12] 0.02
} -result {}

test open-loop-3 {a response that never reaches 0 dB fails} -body {
    lassign [open_loop low [list [header low 1u 200k 0.2e-12] $model 4]] status output
    list [expr {$status != 0}] [string match *ugf_open_mhz* $output]
} -result {1 0}

test open-loop-4 {a missing netlist fails} -body {
    lassign [open_loop missing [list [header missing 1m 200k 0.2e-12] [file join $cases no_such.spice] 4]] status output
    list [expr {$status != 0}] [string match {*netlist*does not exist*} $output]
} -result {1 1}

test open-loop-5 {a garbled netlist fails} -body {
    lassign [open_loop garbled [list [header garbled 1m 200k 0.2e-12] [file join $cases broken.spice] 4]] status output
    list [expr {$status != 0}] [string match *gain_db* $output]
} -result {1 0}

test open-loop-6 {a code past the top of the ladder is refused} -body {
    lassign [open_loop code [list [header code 1m 200k 0.2e-12] $model 8]] status output
    list [expr {$status != 0}] [string match {*trim code '8'*} $output]
} -result {1 1}

test open-loop-7 {three arguments print the usage} -body {
    lassign [open_loop usage [list [header usage 1m 200k 0.2e-12] $model]] status output
    list $status [string match usage:* $output]
} -result {2 1}

file delete -force $work
cleanupTests
