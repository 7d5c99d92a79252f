# The amplifier's sizes record the load and capacitors they were sized for,
# and the emitter and the benches stop when the design source holds others

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require nantic
source [file join $root designs invamp.tcl]

set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary invamp-sizes-[pid]]
file delete -force $work
file mkdir $work

# A sizes file for sky130 in FOLDER with the integrator entries of EXTRA,
# after the sizes that the sizer writes for the other keys
proc write_sizes {folder extra} {
    file mkdir $folder
    set handle [open [file join $folder invamp_sizes.dict] w]
    puts $handle "# test sizes, written by tests/invamp_sizes.test"
    puts $handle [concat {kit sky130 input {l_n 0.5 l_p 0.5 wn 1.7 wp 4.25} degeneration {l 0.15}} \
        {slices {3 1 1 1 2 1 3 3} order {4 7 6 0 3 1 6 0 7 2 5 0 6 7 4} ladder {3 4 5 6 8 9 12 15}} $extra]
    close $handle
    return $folder
}

set integrator $::design::invamp::integrator
set load [dict get $integrator load_pf]

test invamp-sizes-1 {sizes made for the load and capacitors of the design source are read} -body {
    set folder [write_sizes [file join $work same] $integrator]
    dict get [::design::invamp::sizes sky130 $folder] load_pf
} -result $load

test invamp-sizes-2 {a load other than the design source's stops the read, in either direction} -body {
    set messages {}
    foreach factor {0.99 1.01} {
        set folder [write_sizes [file join $work load_$factor] \
            [dict replace $integrator load_pf [expr {$load * $factor}]]]
        catch {::design::invamp::sizes sky130 $folder} message
        lappend messages [string match "*was sized for load_pf [expr {$load * $factor}], but designs/invamp.tcl holds $load (make size)" $message]
    }
    set messages
} -result {1 1}

test invamp-sizes-3 {a sampling or feedback capacitor other than the design source's stops the read} -body {
    set results {}
    foreach key {sampling_pf feedback_pf} {
        set folder [write_sizes [file join $work $key] \
            [dict replace $integrator $key [expr {[dict get $integrator $key] * 2}]]]
        lappend results [catch {::design::invamp::sizes sky130 $folder}]
    }
    set results
} -result {1 1}

test invamp-sizes-4 {sizes without the load, or with a garbled one, are refused} -body {
    set missing [write_sizes [file join $work missing] [dict remove $integrator load_pf]]
    set garbled [write_sizes [file join $work garbled] [dict replace $integrator load_pf 3pF]]
    list [catch {::design::invamp::sizes sky130 $missing} first] [string match "*has no load_pf*" $first] \
        [catch {::design::invamp::sizes sky130 $garbled} second] [string match "*sized for load_pf 3pF*" $second]
} -result {1 1 1 1}

test invamp-sizes-5 {the emitter stops on sizes made for another load} -body {
    set folder [write_sizes [file join $work emit] [dict replace $integrator load_pf [expr {$load * 2}]]]
    exec tclsh [file join $root tools emit.tcl] sky130 $folder
} -returnCodes error -match glob -result "*was sized for load_pf [expr {$load * 2}]*"

# The benches read the sizes in build/ of the project they run from, so this
# case copies the benches, the library and the design source into a project
# of its own with sizes made for another load
test invamp-sizes-6 {a bench stops before simulating when the sizes were made for another load} -body {
    set project [file join $work project]
    file mkdir $project
    foreach folder {bench nantic designs} {
        file copy [file join $root $folder] $project
    }
    write_sizes [file join $project build sky130] [dict replace $integrator load_pf [expr {$load * 2}]]
    exec tclsh [file join $project bench run.tcl] ac [file join $root signoff invamp_sky130.limits.toml]
} -returnCodes error -match glob -result "*bench ac failed: invamp on sky130: *was sized for load_pf [expr {$load * 2}]*"

file delete -force $work
cleanupTests
