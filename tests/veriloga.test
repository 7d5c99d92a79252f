# Verilog-A model of the amplifier against its transistor netlist

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require nantic
source [file join $root tools veriloga.tcl]

set tool [file join $root tools veriloga.tcl]
set wrapper [file join $here cases veriloga invamp.spice]
source [file join $root designs invamp.tcl]

# Emitted netlist, committed model, supply, load and the codes the model is
# held to the netlist at, for each kit
set kits [dict create]
foreach kit [nantic::kit::names] {
    set build [dict get [nantic::kit::get $kit] build]
    dict set kits $kit [dict create \
        netlist [file join $root build $build invamp.spice] \
        view [file join $root views $build invamp.va] \
        vdd [dict get [nantic::kit::get $kit] vdd] \
        load_pf [dict get [::design::invamp::choices $kit] load_pf]]
}
dict set kits sky130 codes {0 4 7}
dict set kits ihp-sg13g2 codes 4
foreach name {netlist view vdd load_pf} {
    set $name [dict get $kits sky130 $name]
}
set sg13g2_netlist [dict get $kits ihp-sg13g2 netlist]
set sg13g2_view [dict get $kits ihp-sg13g2 view]

set temporary /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set temporary $::env(TMPDIR)
}
set work [file join $temporary veriloga-test-[pid]]
file delete -force $work
file mkdir $work

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Printout of the port deck for every code, with changes to some codes. An
# empty value leaves the line out.
proc printout {{changes {}}} {
    set defaults {vtrip 0.72 idd 3.9e-05 gm 1.0e-03 rout 1.2e+05 cin 1.5e-13 cout 1.3e-14 cio 1.1e-14}
    set text ""
    foreach code {0 1 2 3 4 5 6 7} {
        append text "code = $code\nNo. of Data Rows : 1\n"
        set values $defaults
        if {[dict exists $changes $code]} {
            set values [dict merge $values [dict get $changes $code]]
        }
        dict for {name value} $values {
            if {$value ne ""} {
                append text "$name = $value\n"
            }
        }
    }
    return $text
}

proc sample {} {
    return {ugf_mhz 50.0 gain_db 41.8 idd_ua 39.2}
}

# Model folder with the compiled module and the ngspice start file that loads it
proc compile {name va} {
    set folder [file join $::work $name]
    file mkdir $folder
    set osdi [file join $folder invamp.osdi]
    if {[catch {exec env NO_COLOR=1 openvaf $va -o $osdi 2>@1} message]} {
        error "openvaf could not compile $va: $message"
    }
    if {![file isfile $osdi]} {
        error "openvaf wrote no $osdi"
    }
    write_text [file join $folder .spiceinit] "osdi $osdi\n"
    return $folder
}

proc by_code {results} {
    set table [dict create]
    foreach result $results {
        dict set table [dict get $result code] $result
    }
    return $table
}

proc kit_value {kit name} {
    return [dict get $::kits $kit $name]
}

# The kit's start file reads PDK and PDK_ROOT from the environment of ngspice
proc with_environment {kit script} {
    set environment [dict get [nantic::kit::get $kit] env]
    set saved [array get ::env]
    array set ::env $environment
    try {
        return [uplevel 1 $script]
    } finally {
        foreach key [dict keys $environment] {
            if {[dict exists $saved $key]} {
                set ::env($key) [dict get $saved $key]
            } else {
                unset -nocomplain ::env($key)
            }
        }
    }
}

# Figures of the netlists and committed models, kept by kit
set references [dict create]
set committed [dict create]

# Transistor netlist of a kit at tt_27 and its codes, simulated once
proc reference {kit} {
    if {![dict exists $::references $kit]} {
        set build [dict get [nantic::kit::get $kit] build]
        set folder [file join $::work netlist_$build]
        nantic::kit::prepare_run $kit $folder
        set header [write_text [file join $::work tt_27_$build.spice] \
            "[nantic::kit::lib_line $kit tt]\n.temp 27\n"]
        set results [with_environment $kit {
            nantic::bench::sweep $folder sweep [list $header [kit_value $kit netlist]] \
                [kit_value $kit vdd] [kit_value $kit codes] [kit_value $kit load_pf]
        }]
        dict set ::references $kit [by_code $results]
    }
    return [dict get $::references $kit]
}

proc model {kit name va codes} {
    return [by_code [nantic::bench::sweep [compile $name $va] sweep [list $::wrapper] \
        [kit_value $kit vdd] $codes [kit_value $kit load_pf]]]
}

# Committed model of a kit at the same codes, simulated once
proc committed {kit} {
    if {![dict exists $::committed $kit]} {
        set build [dict get [nantic::kit::get $kit] build]
        dict set ::committed $kit [model $kit committed_$build [kit_value $kit view] [kit_value $kit codes]]
    }
    return [dict get $::committed $kit]
}

# Line count of the model the tool writes from a netlist, or the first line
# that differs from the committed model
proc rebuilt {netlist view} {
    set built [file join $::work built_[file tail [file dirname $netlist]].va]
    exec tclsh $::tool $netlist $built
    set old [split [read_text $view] \n]
    set new [split [read_text $built] \n]
    set line 0
    while {$line < [llength $old] && [lindex $old $line] eq [lindex $new $line]} {
        incr line
    }
    if {$line < [llength $old] || [llength $new] != [llength $old]} {
        error "line [expr {$line + 1}] differs, committed '[lindex $old $line]', built '[lindex $new $line]'"
    }
    return [llength $old]
}

# The model with every gm halved
proc halved {kit} {
    set text [read_text [kit_value $kit view]]
    set count [regsub -all {gm = ([^;]+);} $text {gm = 0.5 * \1;} halved]
    if {$count != 8} {
        error "the model has $count gm assignments, not 8"
    }
    set build [dict get [nantic::kit::get $kit] build]
    return [write_text [file join $::work halved_$build.va] $halved]
}

# Whether the unity-gain frequency rises from code 0 to code 7
proc rising {figures} {
    return [expr {[dict get $figures 0 ugf_mhz] < [dict get $figures 7 ugf_mhz]}]
}

proc report {kit code reference model} {
    foreach name {ugf_mhz gain_db idd_ua} {
        puts [format "%s code %d %s: netlist %.5g, model %.5g" \
            $kit $code $name [dict get $reference $name] [dict get $model $name]]
    }
}

# Figures from the port deck
test veriloga-1.1 {figures of every code} {
    set result [veriloga::figures sky130 [printout {4 {gm 2.0e-03}}]]
    list [lsort -integer [dict keys $result]] [dict get $result 4 gm] [dict get $result 3 gm]
} {{0 1 2 3 4 5 6 7} 2.0e-03 1.0e-03}

test veriloga-1.2 {a code whose heading is lost} -body {
    veriloga::figures sky130 [regsub {code = 5\n} [printout] {}]
} -returnCodes error -result {veriloga: vtrip is printed twice (code 4)}

test veriloga-1.3 {a printout that stops early} -body {
    veriloga::figures sky130 [string range [printout] 0 [string first "code = 7" [printout]]-1]
} -returnCodes error -result {veriloga: the ngspice output has no part for code 7}

test veriloga-1.4 {a code printed twice} -body {
    veriloga::figures sky130 "[printout]code = 2\n"
} -returnCodes error -result {veriloga: code 2 appears twice in the ngspice output}

test veriloga-1.5 {a figure missing} -body {
    veriloga::figures sky130 [printout {3 {cout {}}}]
} -returnCodes error -result {veriloga: no line 'cout = number' in the output (code 3)}

test veriloga-1.6 {a garbled figure} -body {
    veriloga::figures sky130 [printout {6 {rout 1.2e+05x}}]
} -returnCodes error -result {veriloga: rout is not a finite number: 'rout = 1.2e+05x' (code 6)}

test veriloga-1.7 {a zero transconductance} -body {
    veriloga::figures sky130 [printout {0 {gm 0}}]
} -returnCodes error -result {veriloga: code 0 gives gm = 0, not positive}

test veriloga-1.8 {a tiny transconductance is still a number to write} {
    dict get [veriloga::figures sky130 [printout {0 {gm 1e-15}}]] 0 gm
} 1e-15

test veriloga-1.9 {a negative capacitance} -body {
    veriloga::figures sky130 [printout {7 {cio -1e-15}}]
} -returnCodes error -result {veriloga: code 7 gives cio = -1e-15, not positive}

test veriloga-1.10 {a trip point at the supply} -body {
    veriloga::figures sky130 [printout {1 {vtrip 1.8}}]
} -returnCodes error -result {veriloga: code 1 trips at 1.8 V, not inside the 1.8 V supply}

test veriloga-1.11 {a trip point just inside the supply} {
    dict get [veriloga::figures sky130 [printout {1 {vtrip 1.799}}]] 1 vtrip
} 1.799

test veriloga-1.12 {a trip point at the SG13G2 supply} -body {
    veriloga::figures ihp-sg13g2 [printout {1 {vtrip 1.2}}]
} -returnCodes error -result {veriloga: code 1 trips at 1.2 V, not inside the 1.2 V supply}

test veriloga-1.13 {the trip point is held to the supply of the kit given} {
    list [dict get [veriloga::figures ihp-sg13g2 [printout {1 {vtrip 1.199}}]] 1 vtrip] \
        [dict get [veriloga::figures sky130 [printout {1 {vtrip 1.2}}]] 1 vtrip]
} {1.199 1.2}

# Agreement of two loop gains
test veriloga-2.1 {figures that agree} {
    veriloga::misses [sample] {ugf_mhz 52.45 gain_db 42.7 idd_ua 39.98}
} {}

test veriloga-2.2 {unity-gain frequency just past the limit, above and below} {
    list [veriloga::misses [sample] {ugf_mhz 52.55 gain_db 41.8 idd_ua 39.2}] \
        [veriloga::misses [sample] {ugf_mhz 47.45 gain_db 41.8 idd_ua 39.2}] \
        [veriloga::misses [sample] {ugf_mhz 47.55 gain_db 41.8 idd_ua 39.2}]
} {{{ugf 52.55 MHz against 50 MHz (+5.10 %)}} {{ugf 47.45 MHz against 50 MHz (-5.10 %)}} {}}

test veriloga-2.3 {the limit is a share of the netlist's figure, not the model's} {
    list [veriloga::misses {ugf_mhz 50.0 gain_db 41.8 idd_ua 39.2} {ugf_mhz 52.6 gain_db 41.8 idd_ua 39.2}] \
        [veriloga::misses {ugf_mhz 52.6 gain_db 41.8 idd_ua 39.2} {ugf_mhz 50.0 gain_db 41.8 idd_ua 39.2}]
} {{{ugf 52.6 MHz against 50 MHz (+5.20 %)}} {}}

test veriloga-2.4 {gain just past the limit, above and below} {
    list [veriloga::misses [sample] {ugf_mhz 50.0 gain_db 42.81 idd_ua 39.2}] \
        [veriloga::misses [sample] {ugf_mhz 50.0 gain_db 40.79 idd_ua 39.2}] \
        [veriloga::misses [sample] {ugf_mhz 50.0 gain_db 40.81 idd_ua 39.2}]
} {{{gain 42.81 dB against 41.8 dB (+1.01 dB)}} {{gain 40.79 dB against 41.8 dB (-1.01 dB)}} {}}

test veriloga-2.5 {supply current just past the limit, above and below} {
    list [veriloga::misses [sample] {ugf_mhz 50.0 gain_db 41.8 idd_ua 40.0}] \
        [veriloga::misses [sample] {ugf_mhz 50.0 gain_db 41.8 idd_ua 38.4}] \
        [veriloga::misses [sample] {ugf_mhz 50.0 gain_db 41.8 idd_ua 38.45}]
} {{{idd 40 uA against 39.2 uA (+2.04 %)}} {{idd 38.4 uA against 39.2 uA (-2.04 %)}} {}}

test veriloga-2.6 {every miss at once} {
    llength [veriloga::misses [sample] {ugf_mhz 25.0 gain_db 35.8 idd_ua 20.0}]
} 3

test veriloga-2.7 {a figure missing} -body {
    veriloga::misses [sample] {ugf_mhz 50.0 idd_ua 39.2}
} -returnCodes error -result {veriloga: the model figures have no gain_db}

test veriloga-2.8 {a garbled figure} -body {
    veriloga::misses {ugf_mhz 50.O gain_db 41.8 idd_ua 39.2} [sample]
} -returnCodes error -result {veriloga: the reference ugf_mhz is not a number: '50.O'}

test veriloga-2.9 {a zero reference frequency} -body {
    veriloga::misses {ugf_mhz 0 gain_db 41.8 idd_ua 39.2} [sample]
} -returnCodes error -result {veriloga: the reference ugf_mhz is 0, not positive}

# The tool
test veriloga-3.1 {the model names the tool, the corner and the netlist on its first line} {
    set values [veriloga::figures sky130 [printout]]
    lindex [split [veriloga::model $values $netlist] \n] 0
} {// invamp, written by tools/veriloga.tcl at tt_27 from build/sky130/invamp.spice}

test veriloga-3.2 {a wrong number of arguments} -body {
    exec tclsh $tool $netlist
} -returnCodes error -result {usage: tclsh tools/veriloga.tcl NETLIST OUTPUT.va}

test veriloga-3.3 {a missing netlist} -body {
    exec tclsh $tool [file join $work none.spice] [file join $work none.va]
} -returnCodes error -result "veriloga: the netlist [file join $work none.spice] does not exist"

test veriloga-3.4 {a netlist without the amplifier} -body {
    set path [write_text [file join $work other.spice] \
        "* invamp for sky130, written by nantic/emit.tcl from designs/invamp.tcl\n.subckt other A B\n.ends\n"]
    exec tclsh $tool $path [file join $work other.va]
} -returnCodes error -match glob -result {*has no line '.subckt invamp IN OUT TRIM0 TRIM1 TRIM2 VDD VSS'}

test veriloga-3.5 {the committed model is the one the tool writes from the netlist} -body {
    rebuilt $netlist $view
} -match regexp -result {^\d+$}

test veriloga-3.6 {the kit comes from the title line of the netlist} {
    list [veriloga::check_netlist $netlist] [veriloga::check_netlist $sg13g2_netlist]
} {sky130 ihp-sg13g2}

test veriloga-3.7 {a netlist for an unknown kit} -body {
    set path [write_text [file join $work nokit.spice] [string map {{for ihp-sg13g2,} {for nokit,}} [read_text $sg13g2_netlist]]]
    exec tclsh $tool $path [file join $work nokit.va]
} -returnCodes error -result "veriloga: [file join $work nokit.spice] is for kit 'nokit', not one of sky130 and ihp-sg13g2"

test veriloga-3.8 {a netlist without its title line} -body {
    set text [read_text $sg13g2_netlist]
    set path [write_text [file join $work untitled.spice] [string range $text [string first \n $text]+1 end]]
    exec tclsh $tool $path [file join $work untitled.va]
} -returnCodes error -result "veriloga: [file join $work untitled.spice] does not begin with '* invamp for KIT, written by nantic/emit.tcl', so its kit is unknown"

test veriloga-3.9 {a title line that is not the first line} -body {
    set path [write_text [file join $work moved.spice] "* copy\n[read_text $sg13g2_netlist]"]
    veriloga::check_netlist $path
} -returnCodes error -match glob -result {*moved.spice does not begin with '\* invamp for KIT, written by nantic/emit.tcl', so its kit is unknown}

test veriloga-3.10 {the committed SG13G2 model is the one the tool writes from its netlist} -body {
    rebuilt $sg13g2_netlist $sg13g2_view
} -match regexp -result {^\d+$}

# Compiled model in the loop gain bench
test veriloga-4.1 {a model that does not compile fails} -body {
    set broken [write_text [file join $work broken.va] [string map {endmodule {}} [read_text $view]]]
    compile broken $broken
} -returnCodes error -match glob -result {openvaf could not compile *broken.va: *expected 'endmodule'*}

test veriloga-4.2 {a run whose model did not load fails} -body {
    set folder [file join $work unloaded]
    file mkdir $folder
    write_text [file join $folder .spiceinit] "osdi [file join $folder none.osdi]\n"
    nantic::bench::loopgain $folder unloaded [list $wrapper] $vdd 4 $load_pf
} -returnCodes error -match glob -result {bench: ngspice exited with status 1*}

test veriloga-4.3 {the model agrees with the netlist at code 4} -body {
    set netlist_figures [dict get [reference sky130] 4]
    set model_figures [dict get [committed sky130] 4]
    report sky130 4 $netlist_figures $model_figures
    veriloga::misses $netlist_figures $model_figures
} -result {}

test veriloga-4.4 {a model with half the transconductance misses the unity-gain frequency} -body {
    set model_figures [dict get [model sky130 halved_sky130 [halved sky130] 4] 4]
    report sky130 4 [dict get [reference sky130] 4] $model_figures
    lsearch -inline -all [veriloga::misses [dict get [reference sky130] 4] $model_figures] ugf*
} -match glob -result {{ugf * MHz against * MHz (-*)}}

test veriloga-4.5 {codes 0 and 7 rank as in the netlist} -body {
    foreach code {0 7} {
        report sky130 $code [dict get [reference sky130] $code] [dict get [committed sky130] $code]
    }
    list [rising [reference sky130]] [rising [committed sky130]]
} -result {1 1}

test veriloga-4.6 {a model that reads the trim bits inverted ranks codes 0 and 7 the other way} -body {
    set text [read_text $view]
    set count [regsub -all {> V\(VDD, VSS\) / 2} $text {< V(VDD, VSS) / 2} inverted]
    if {$count != 3} {
        error "the model has $count bit decodes, not 3"
    }
    set path [write_text [file join $work inverted.va] $inverted]
    rising [model sky130 inverted $path {0 7}]
} -result 0

test veriloga-4.7 {the SG13G2 model compiles} -body {
    file isfile [file join [compile compiled_sg13g2 $sg13g2_view] invamp.osdi]
} -result 1

test veriloga-4.8 {the SG13G2 model agrees with its netlist at code 4} -body {
    set netlist_figures [dict get [reference ihp-sg13g2] 4]
    set model_figures [dict get [committed ihp-sg13g2] 4]
    report ihp-sg13g2 4 $netlist_figures $model_figures
    veriloga::misses $netlist_figures $model_figures
} -result {}

test veriloga-4.9 {an SG13G2 model with half the transconductance misses the unity-gain frequency} -body {
    set model_figures [dict get [model ihp-sg13g2 halved_sg13g2 [halved ihp-sg13g2] 4] 4]
    report ihp-sg13g2 4 [dict get [reference ihp-sg13g2] 4] $model_figures
    lsearch -inline -all [veriloga::misses [dict get [reference ihp-sg13g2] 4] $model_figures] ugf*
} -match glob -result {{ugf * MHz against * MHz (-*)}}

file delete -force $work
cleanupTests
