package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases corner_table]
set limits [file join $root signoff invamp_sky130.limits.toml]
set tool [file join $root tools corner_table.tcl]

# Hand margins: 45 dB against 30 dB is +50 %, 24 dB is -20 %, 48 uA against 60 uA is +20 %, 66 uA is -10 %
test corner-table-1 {margins of a minimum and a maximum row, met and missed} -body {
    exec tclsh $tool [file join $cases good] $limits dc_gain supply_current
} -match glob -result {*| tt_27 | 4 | 45 | +50.0 % | 48 | +20.0 % |*| ff_125 | 0 | 24 | -20.0 % | 66 | -10.0 % |}

test corner-table-2 {a corner filter keeps only its corners} -body {
    set text [exec tclsh $tool -where ff_* [file join $cases good] $limits dc_gain]
    list [string match *ff_125* $text] [string match *tt_27* $text]
} -result {1 0}

test corner-table-6 {a list of corners keeps only those} -body {
    source $tool
    set text [corner_table [file join $cases good] $limits dc_gain * {ff_125}]
    list [string match *ff_125* $text] [string match *tt_27* $text]
} -result {1 0}

test corner-table-3 {a garbled value fails} -body {
    exec tclsh $tool [file join $cases garbled] $limits dc_gain
} -returnCodes error -match glob -result {*garbled line*abc*}

test corner-table-4 {a corner without its ac log fails} -body {
    exec tclsh $tool [file join $cases nolog] $limits dc_gain
} -returnCodes error -match glob -result {*no ac log for tt_27*}

test corner-table-5 {a missing run folder fails} -body {
    exec tclsh $tool [file join $cases none] $limits dc_gain
} -returnCodes error -match glob -result {*does not exist*}

cleanupTests
