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
set netlist [file join $root build sky130 invamp.spice]
set view [file join $root views sky130 invamp.va]
set wrapper [file join $here cases veriloga invamp.spice]
set vdd [dict get [nantic::kit::get sky130] vdd]
source [file join $root designs invamp.tcl]
set load_pf [dict get [::design::invamp::choices sky130] load_pf]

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

# Transistor netlist at codes 0, 4 and 7, simulated once
proc reference {} {
    if {![info exists ::reference]} {
        set header [write_text [file join $::work tt_27.spice] \
            "[nantic::kit::lib_line sky130 tt]\n.temp 27\n"]
        set ::reference [by_code [nantic::bench::sweep [file join $::work netlist] sweep \
            [list $header $::netlist] $::vdd {0 4 7} $::load_pf]]
    }
    return $::reference
}

proc model {name va codes} {
    return [by_code [nantic::bench::sweep [compile $name $va] sweep [list $::wrapper] $::vdd $codes $::load_pf]]
}

# Committed model at the same codes, simulated once
proc committed {} {
    if {![info exists ::committed]} {
        set ::committed [model committed $::view {0 4 7}]
    }
    return $::committed
}

# Whether the unity-gain frequency rises from code 0 to code 7
proc rising {figures} {
    return [expr {[dict get $figures 0 ugf_mhz] < [dict get $figures 7 ugf_mhz]}]
}

proc report {code reference model} {
    foreach name {ugf_mhz gain_db idd_ua} {
        puts [format "code %d %s: netlist %.5g, model %.5g" \
            $code $name [dict get $reference $name] [dict get $model $name]]
    }
}

# Figures from the port deck
test veriloga-1.1 {figures of every code} {
    set result [veriloga::figures [printout {4 {gm 2.0e-03}}]]
    list [lsort -integer [dict keys $result]] [dict get $result 4 gm] [dict get $result 3 gm]
} {{0 1 2 3 4 5 6 7} 2.0e-03 1.0e-03}

test veriloga-1.2 {a code whose heading is lost} -body {
    veriloga::figures [regsub {code = 5\n} [printout] {}]
} -returnCodes error -result {veriloga: vtrip is printed twice (code 4)}

test veriloga-1.3 {a printout that stops early} -body {
    veriloga::figures [string range [printout] 0 [string first "code = 7" [printout]]-1]
} -returnCodes error -result {veriloga: the ngspice output has no part for code 7}

test veriloga-1.4 {a code printed twice} -body {
    veriloga::figures "[printout]code = 2\n"
} -returnCodes error -result {veriloga: code 2 appears twice in the ngspice output}

test veriloga-1.5 {a figure missing} -body {
    veriloga::figures [printout {3 {cout {}}}]
} -returnCodes error -result {veriloga: no line 'cout = number' in the output (code 3)}

test veriloga-1.6 {a garbled figure} -body {
    veriloga::figures [printout {6 {rout 1.2e+05x}}]
} -returnCodes error -result {veriloga: rout is not a finite number: 'rout = 1.2e+05x' (code 6)}

test veriloga-1.7 {a zero transconductance} -body {
    veriloga::figures [printout {0 {gm 0}}]
} -returnCodes error -result {veriloga: code 0 gives gm = 0, not positive}

test veriloga-1.8 {a tiny transconductance is still a number to write} {
    dict get [veriloga::figures [printout {0 {gm 1e-15}}]] 0 gm
} 1e-15

test veriloga-1.9 {a negative capacitance} -body {
    veriloga::figures [printout {7 {cio -1e-15}}]
} -returnCodes error -result {veriloga: code 7 gives cio = -1e-15, not positive}

test veriloga-1.10 {a trip point at the supply} -body {
    veriloga::figures [printout {1 {vtrip 1.8}}]
} -returnCodes error -result {veriloga: code 1 trips at 1.8 V, not inside the 1.8 V supply}

test veriloga-1.11 {a trip point just inside the supply} {
    dict get [veriloga::figures [printout {1 {vtrip 1.799}}]] 1 vtrip
} 1.799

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
    set values [veriloga::figures [printout]]
    lindex [split [veriloga::model $values $netlist] \n] 0
} {// invamp, written by tools/veriloga.tcl at tt_27 from build/sky130/invamp.spice}

test veriloga-3.2 {a wrong number of arguments} -body {
    exec tclsh $tool $netlist
} -returnCodes error -result {usage: tclsh tools/veriloga.tcl NETLIST OUTPUT.va}

test veriloga-3.3 {a missing netlist} -body {
    exec tclsh $tool [file join $work none.spice] [file join $work none.va]
} -returnCodes error -result "veriloga: the netlist [file join $work none.spice] does not exist"

test veriloga-3.4 {a netlist without the amplifier} -body {
    set path [write_text [file join $work other.spice] ".subckt other A B\n.ends\n"]
    exec tclsh $tool $path [file join $work other.va]
} -returnCodes error -match glob -result {*has no line '.subckt invamp IN OUT TRIM0 TRIM1 TRIM2 VDD VSS'}

test veriloga-3.5 {the committed model is the one the tool writes from the netlist} -body {
    set built [file join $work built.va]
    exec tclsh $tool $netlist $built
    set old [split [read_text $view] \n]
    set new [split [read_text $built] \n]
    set line 0
    while {$line < [llength $old] && [lindex $old $line] eq [lindex $new $line]} {
        incr line
    }
    if {$line < [llength $old] || [llength $new] != [llength $old]} {
        error "line [expr {$line + 1}] differs, committed '[lindex $old $line]', built '[lindex $new $line]'"
    }
    llength $old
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
    set netlist_figures [dict get [reference] 4]
    set model_figures [dict get [committed] 4]
    report 4 $netlist_figures $model_figures
    veriloga::misses $netlist_figures $model_figures
} -result {}

test veriloga-4.4 {a model with half the transconductance misses the unity-gain frequency} -body {
    set text [read_text $view]
    set count [regsub -all {gm = ([^;]+);} $text {gm = 0.5 * \1;} halved]
    if {$count != 8} {
        error "the model has $count gm assignments, not 8"
    }
    set path [write_text [file join $work halved.va] $halved]
    set model_figures [dict get [model halved $path 4] 4]
    report 4 [dict get [reference] 4] $model_figures
    lsearch -inline -all [veriloga::misses [dict get [reference] 4] $model_figures] ugf*
} -match glob -result {{ugf * MHz against * MHz (-*)}}

test veriloga-4.5 {codes 0 and 7 rank as in the netlist} -body {
    foreach code {0 7} {
        report $code [dict get [reference] $code] [dict get [committed] $code]
    }
    list [rising [reference]] [rising [committed]]
} -result {1 1}

test veriloga-4.6 {a model that reads the trim bits inverted ranks codes 0 and 7 the other way} -body {
    set text [read_text $view]
    set count [regsub -all {> V\(VDD, VSS\) / 2} $text {< V(VDD, VSS) / 2} inverted]
    if {$count != 3} {
        error "the model has $count bit decodes, not 3"
    }
    set path [write_text [file join $work inverted.va] $inverted]
    rising [model inverted $path {0 7}]
} -result 0

file delete -force $work
cleanupTests
