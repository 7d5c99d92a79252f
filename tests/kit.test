# Process kit tests

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 $root]
package require nantic

proc scratch {name} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] nantic-kit-[pid]-$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc restore {saved} {
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $saved
}

proc fields {name args} {
    set kit [nantic::kit::get $name]
    lmap key $args {dict get $kit $key}
}

test kit-names {both kits are known} -body {
    nantic::kit::names
} -result {sky130 ihp-sg13g2}

test kit-sky130 {sky130 devices, supply and sections} -body {
    fields sky130 nmos pmos vdd lmin_um wmin_um length_unit fingers_param sections env build
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 1.8 0.15 0.42 um nf {tt tt ss ss ff ff} {} sky130}

test kit-ihp {IHP devices, supply and sections} -body {
    fields ihp-sg13g2 nmos pmos vdd lmin_um wmin_um length_unit fingers_param sections build
} -result {sg13_lv_nmos sg13_lv_pmos 1.2 0.13 0.15 si ng {tt mos_tt ss mos_ss ff mos_ff} sg13g2}

test kit-pdk-root {library paths and run environment follow PDK_ROOT} -setup {
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) /somewhere/pdk
} -body {
    list [nantic::kit::lib_line sky130 ss] [nantic::kit::lib_line ihp-sg13g2 ff] \
        [fields ihp-sg13g2 spiceinit env]
} -cleanup {
    restore $saved
} -result [list \
    {.lib "/somewhere/pdk/sky130A/libs.tech/combined/sky130.lib.spice" ss} \
    {.lib "/somewhere/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_ff} \
    {/somewhere/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit {PDK ihp-sg13g2 PDK_ROOT /somewhere/pdk}}]

test kit-default-root {PDK_ROOT defaults to /opt/pdk} -setup {
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
} -body {
    fields sky130 library
} -cleanup {
    restore $saved
} -result /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice

test kit-unknown {an unknown kit gives the exact message} -body {
    nantic::kit::get nokit
} -returnCodes error -result {unknown kit 'nokit': known kits are sky130 and ihp-sg13g2}

test kit-unknown-process {an unknown process is refused} -body {
    nantic::kit::lib_line sky130 fs
} -returnCodes error -match glob -result {unknown process 'fs'*tt, ss and ff}

test kit-device-sky130 {sky130 sizes are plain micrometres} -body {
    list [nantic::kit::device_line sky130 n M1 d g s b 1 0.5] \
        [nantic::kit::device_line sky130 p M2 out in vdd vdd 2.25 0.15 4]
} -result {{XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1} {XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 nf=4}}

test kit-device-ihp {IHP sizes are SI} -body {
    list [nantic::kit::device_line ihp-sg13g2 n M1 d g s b 1 0.5] \
        [nantic::kit::device_line ihp-sg13g2 p XM2 out in vdd vdd 2.25 0.13 4]
} -result {{XM1 d g s b sg13_lv_nmos w=1u l=0.5u ng=1} {XM2 out in vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=4}}

test kit-device-bad {a bad type, size or finger count is refused} -body {
    lmap arguments {{q M1 d g s b 1 0.5} {n M1 d g s b 0 0.5} {n M1 d g s b 1 nan} {n M1 d g s b 1 0.5 0}} {
        catch {nantic::kit::device_line sky130 {*}$arguments} message
        set message
    }
} -match glob -result {{unknown device type 'q'*} {width of M1 must be a positive number, got '0'} {length of M1 must be a positive number, got 'nan'} {fingers of M1 must be*got '0'}}

test kit-device-array {an array of equal devices carries m, a single device none} -body {
    list [nantic::kit::device_line sky130 n M1 d g s b 0.42 2 1 58] \
        [nantic::kit::device_line sky130 n M2 d g s b 0.42 2 1 1]
} -result {{XM1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 m=58} {XM2 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1}}

test kit-device-array-bad {a count under 1 or not whole is refused} -body {
    list [catch {nantic::kit::device_line sky130 n M1 d g s b 0.42 2 1 0}] \
        [catch {nantic::kit::device_line sky130 n M1 d g s b 0.42 2 1 2.5}]
} -result {1 1}

test kit-prepare-sky130 {sky130 needs no .spiceinit} -setup {
    set folder [scratch sky130]
} -body {
    list [nantic::kit::prepare_run sky130 $folder] [glob -nocomplain -directory $folder -types {f hidden} *]
} -cleanup {
    file delete -force $folder
} -result {{} {}}

test kit-prepare-ihp {IHP gets a copy of its .spiceinit} -setup {
    set folder [scratch ihp]
} -body {
    set target [nantic::kit::prepare_run ihp-sg13g2 $folder]
    set source [dict get [nantic::kit::get ihp-sg13g2] spiceinit]
    list [file tail $target] [expr {[tcltest::viewFile $target] eq [tcltest::viewFile $source]}]
} -cleanup {
    file delete -force $folder
} -result {.spiceinit 1}

test kit-prepare-missing {a missing .spiceinit is an error} -setup {
    set folder [scratch missing]
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) [file join $folder pdk]
} -body {
    nantic::kit::prepare_run ihp-sg13g2 $folder
} -cleanup {
    restore $saved
    file delete -force $folder
} -returnCodes error -match glob -result {kit ihp-sg13g2 needs its ngspice start file, but */pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit does not exist}

cleanupTests
