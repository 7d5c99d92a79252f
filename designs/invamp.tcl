# Sliced tri-state inverter amplifier, one design source for every kit
#
# Each slice is a set of fingers. A finger is one complete tri-state inverter
# (Mbp, Mp, Mn, Mbn) with its own floating source nodes. Slice 0 is the base and
# is always on, slices 1 to 7 are enabled by the thermometer decode of TRIM2..0.
# tools/size.tcl searches the choices below with the gm/ID tables and writes the
# sized design into FOLDER/invamp_sizes.dict, which sizes reads.

namespace eval ::design::invamp {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kits [dict create]
}

# Integrator around the amplifier, the same on every kit: the load at OUT and
# the sampling and feedback capacitors, in pF. Cs/Cf is the first loop
# coefficient 0.2 of the modulator.
set ::design::invamp::integrator {
    load_pf     3.0
    sampling_pf 0.6
    feedback_pf 3.0
}

# Input nMOS finger width: a quarter of it must still be a legal device width
# (0.42 um for nfet_01v8, 0.15 um for sg13_lv_nmos), so that the quarter-width
# fault simulates. Lengths in um and the wiring allowance in fF. The switches
# are the transmission gates of the integrator bench: their length, the
# diffusion length for ad and as (empty where the model computes them), and the
# nMOS and pMOS widths of the plain switches and of the output switch. With
# disabled_gates switched (the third attempt of doc/sizer.md) the input gates of
# a trim slice leave IN when the slice is off; connected keeps them on IN. The capacitor
# corner is the factor on the MIM capacitors at the kit's low and high cap
# corners (sky130: 2 fF/um2 -0.22 and +0.23 fF/um2; SG13G2: 0.9 and 1.1).
dict set ::design::invamp::kits sky130 {
    finger      {wn 1.7}
    search      {l_n {0.5} l_p {0.5} ratio {2.5 3 3.5} degeneration {0.15 0.5}
                 bottom {2 3 4 5} top {12 15 18 22} bend {1 1.3 1.6 2}}
    logic       {l 0.15 wn 0.42 wp 0.84}
    wiring_ff   60
    capacitor_corner {low 0.89 high 1.115}
    switches    {length 0.15 diffusion 0.4 plain {8 16} output {32 64}}
    disabled_gates connected
}
# The SG13G2 finger is 0.6 um, the least whose quarter is still legal, so
# that the ladder steps by a sixth near its bottom: the window at ff 75 C is
# only 1.25 wide, and with 1 um fingers it held no whole finger (doc/sizer.md,
# Records). The lengths are searched around the design of the wide search of
# the second attempt, so that make stays quick. Its switches are a quarter of
# SKY130's width: at 125 C the leakage of the wider ones discharged the virtual
# ground during the held phase, and the output drifted by 0.18 % of the step
# (doc/invamp_sg13g2.md).
dict set ::design::invamp::kits ihp-sg13g2 {
    finger      {wn 0.6}
    search      {l_n {1 2} l_p {0.13 0.5 0.7} ratio {3 4 5 6} degeneration {0.13}
                 bottom {4 5 6 7 8} top {15 18 20 22 25} bend {1 1.3 1.6 2}}
    logic       {l 0.13 wn 0.3 wp 0.6}
    wiring_ff   60
    capacitor_corner {low 0.9 high 1.1}
    switches    {length 0.13 diffusion {} plain {2 4} output {8 16}}
    disabled_gates connected
}

# Crossings study: the transistors at one corner against the capacitors of the
# integrator at the opposite corner of the kit's MIM spread (capacitor_corner,
# from the area capacitance of the kit's corner files), and the supply moved at
# the cold and hot corners with the code chosen at nominal supply held.
set ::design::invamp::crossings {
    capacitors {ss_n40 low ss_27 low ss_125 low ff_n40 high ff_27 high ff_125 high}
    supply_corners {ss_n40 tt_n40 ff_n40 ss_125 tt_125 ff_125}
    supply_factors {0.9 1.1}
}

# Decoder: ENB_k is low when code >= k, EN_k is its inverse.
# Each gate is {type output inputs}.
set ::design::invamp::decoder {
    {nor3  enb1 {trim0 trim1 trim2}}
    {inv   en1  {enb1}}
    {nor2  enb2 {trim1 trim2}}
    {inv   en2  {enb2}}
    {nand2 nab  {trim0 trim1}}
    {inv   ab   {nab}}
    {nor2  enb3 {trim2 ab}}
    {inv   en3  {enb3}}
    {inv   enb4 {trim2}}
    {inv   en4  {enb4}}
    {nor2  nob  {trim0 trim1}}
    {inv   ob   {nob}}
    {nand2 enb5 {trim2 ob}}
    {inv   en5  {enb5}}
    {nand2 enb6 {trim2 trim1}}
    {inv   en6  {enb6}}
    {nand3 enb7 {trim0 trim1 trim2}}
    {inv   en7  {enb7}}
}

proc ::design::invamp::choices {kit} {
    variable kits
    variable integrator
    if {![dict exists $kits $kit]} {
        error "invamp has no design for kit '$kit'"
    }
    return [dict merge $integrator [dict get $kits $kit]]
}

# Integrator of the settle bench on a kit: capacitors and switches
proc ::design::invamp::integrator {kit} {
    return [dict filter [choices $kit] key load_pf sampling_pf feedback_pf switches]
}

# Sized design in FOLDER: the sizer's result with the fixed choices
proc ::design::invamp::sizes {kit folder} {
    set choices [choices $kit]
    set path [file join $folder invamp_sizes.dict]
    if {![file isfile $path]} {
        error "invamp on $kit is not sized in $folder: $path is missing (make size)"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set sized [regsub -all -line {^#.*$} $text ""]
    if {[catch {dict size $sized}]} {
        error "invamp on $kit: $path is not a dict of sizes"
    }
    foreach key {kit input degeneration slices order ladder} {
        if {![dict exists $sized $key]} {
            error "invamp on $kit: $path has no $key"
        }
    }
    if {[dict get $sized kit] ne $kit} {
        error "invamp on $kit: $path holds sizes for [dict get $sized kit]"
    }
    # The sizer sized the trim for one load and one pair of capacitors, and a
    # netlist emitted or benched after they changed would be judged at another
    variable integrator
    foreach key [dict keys $integrator] {
        if {![dict exists $sized $key]} {
            error "invamp on $kit: $path has no $key (make size)"
        }
        set was [dict get $sized $key]
        set now [dict get $choices $key]
        if {![string is double -strict $was] || $was != $now} {
            error "invamp on $kit: $path was sized for $key $was, but designs/invamp.tcl holds $now (make size)"
        }
    }
    return [dict merge $sized [dict filter $choices key logic load_pf wiring_ff disabled_gates]]
}
