# Nantic package loader

namespace eval ::nantic {
    variable root [file dirname [file normalize [info script]]]
}

apply {{folder} {
    source [file join $folder kit.tcl]
    set skip {kit.tcl nantic.tcl pkgIndex.tcl}
    foreach path [lsort [glob -nocomplain -directory $folder -types f *.tcl]] {
        if {[file tail $path] ni $skip} {
            source $path
        }
    }
}} $::nantic::root

package provide nantic 0.1
