# Verilator model of the calibration FSM for ngspice's d_cosim:
# tclsh tools/build_fsm.tcl FOLDER
#
# Compiles rtl/cal_fsm.v with the parameters of designs/clkgen.tcl through
# ngspice's vlnggen script and leaves FOLDER/cal_fsm.so.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic
source [file join $root designs clkgen.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/build_fsm.tcl FOLDER"
    exit 2
}
set folder [file normalize [lindex $argv 0]]
if {[catch {
    set parameters [nantic::cal::parameters [::design::clkgen::choices sky130]]
    file mkdir $folder
    set library [file join $folder cal_fsm.so]

    # vlnggen refuses to run beside headers of an earlier failed build
    file delete -force $library [file join $folder cal_fsm_obj_dir] \
        {*}[glob -nocomplain -directory $folder *.h]
    set arguments {}
    dict for {name value} $parameters {
        lappend arguments -G$name=$value
    }
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b vlnggen -- {*}$arguments [file join $root rtl cal_fsm.v] >& build.log} message]
    cd $here
    if {$failed || ![file isfile $library]} {
        set channel [open [file join $folder build.log]]
        set log [read $channel]
        close $channel
        error "vlnggen left no $library[expr {$failed ? " ($message)" : ""}]:\n[string range $log end-2000 end]"
    }
    foreach {group header} {inputs inputs.h outputs outputs.h} {
        set channel [open [file join $folder cal_fsm_obj_dir $header]]
        set ports [nantic::cal::header_ports [read $channel]]
        close $channel
        if {$ports ne [set ::nantic::cal::$group]} {
            file delete $library
            error "the Verilator model has the $group $ports, where the cal bench writes [set ::nantic::cal::$group]"
        }
    }
    puts "$library with [join $arguments]"
} message]} {
    puts stderr "build_fsm: $message"
    exit 1
}
