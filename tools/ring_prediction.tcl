# Prediction check of the ring model: tclsh tools/ring_prediction.tcl KIT ?FOLDER?
#
# At every corner of the tables the code that the sizer predicts nearest the
# target is simulated on the netlist emitted into FOLDER (build/KIT by
# default), and the predicted frequency must lie within 25 % of ngspice's.
# One child process runs each corner.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic
source [file join $root designs clkgen.tcl]

set tolerance 0.25

# One corner: print "corner code frequency". The run lasts four predicted
# periods, so that a ring at half the predicted frequency still shows two
# rising edges and is reported as a miss.
if {[lindex $argv 0] eq "-corner"} {
    lassign $argv - corner kit folder code predicted
    if {[catch {
        set ::nantic::clock::sweep_stop_ns [expr {max($::nantic::clock::sweep_stop_ns, 4e3 / $predicted)}]
        lassign [nantic::char::parse_corner $corner] process temperature
        set work [file join $folder prediction $corner]
        file mkdir $work
        set header [file join $work header.spice]
        set handle [open $header w]
        puts $handle "* $corner\n[nantic::kit::lib_line $kit $process]\n.temp $temperature"
        close $handle
        set design [::design::clkgen::choices $kit]
        set vdd [dict get [nantic::kit::get $kit] vdd]
        set f [nantic::clock::sweep $work sweep [list $header [file join $folder clkgen.spice]] $vdd \
            [list $code] [dict get $design phase_load_ff]]
        puts "$corner $code [lindex $f 0]"
    } message]} {
        puts stderr "$corner: $message"
        exit 1
    }
    exit 0
}

if {[llength $argv] ni {1 2}} {
    puts stderr "usage: tclsh tools/ring_prediction.tcl KIT ?FOLDER?"
    exit 2
}
lassign $argv kit folder

if {[catch {
    if {$folder eq ""} {
        set folder [file join $root build [dict get [nantic::kit::get $kit] build]]
    }
    set folder [file normalize $folder]
    set table [nantic::ring::read_predictions [file join $folder clkgen_pred.tsv]]
    set target [dict get [::design::clkgen::choices $kit] ring_mhz]
    set children [dict create]
    foreach corner [nantic::char::corners] {
        if {![dict exists $table $corner]} {
            error "the prediction file has no $corner"
        }
        set code [nantic::ring::nearest [dict get $table $corner] $target]
        dict set children $corner [open [list | [info nameofexecutable] [info script] -corner $corner $kit $folder \
            $code [lindex [dict get $table $corner] $code] 2>@1]]
    }
    set misses 0
    puts [format "%-7s %4s  %10s %10s %8s" corner code "pred MHz" "sim MHz" error]
    foreach corner [nantic::char::corners] {
        set channel [dict get $children $corner]
        set text [string trim [read $channel]]
        if {[catch {close $channel} message]} {
            error "the simulation at $corner failed: $text"
        }
        if {![regexp "^$corner (\\d+) (\\S+)\$" $text -> code simulated]} {
            error "the simulation at $corner printed '$text'"
        }
        set predicted [lindex [dict get $table $corner] $code]
        lassign [nantic::ring::compare $predicted $simulated $tolerance] error within
        set line [format "%-7s %4d  %10.4g %10.4g %+7.1f %%" $corner $code $predicted $simulated [expr {100 * $error}]]
        if {!$within} {
            incr misses
            append line "  outside 25 %"
        }
        puts $line
    }
} message]} {
    puts stderr "ring prediction check failed: $message"
    exit 1
}
if {$misses > 0} {
    puts "$misses predicted frequencies outside 25 % of ngspice"
    exit 1
}
puts "every predicted frequency within 25 % of ngspice"
