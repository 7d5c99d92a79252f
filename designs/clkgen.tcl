# Clock generator: starved ring oscillator with a 5-bit trim, divide-by-2 and
# four-phase generator, one design source for every kit
#
# The ring's pull-up and pull-down starvers mirror one trimmed current. A pMOS
# stack with its gates at VSS sets the reference into an nMOS diode; the always-on
# base leg and five binary legs mirror it into the pMOS diode of the pull-up
# starvers, and a second mirror feeds the nMOS diode of the pull-down
# starvers. tools/size_clkgen.tcl sizes the base leg and the load capacitors
# from the gm/ID tables and writes FOLDER/clkgen_sizes.dict, which sizes reads.

namespace eval ::design::clkgen {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kits [dict create]
}

# The ring runs at twice the sampling rate, because the four phases
# are the halves of its period inside one frame. The trim spans the
# nine-corner spread of the base frequency times span_factor.
set ::design::clkgen::ring {
    ring_mhz     5.12
    span_factor  1.1
    bits         5
}

# Calibration FSM (rtl/cal_fsm.v). Each decision counts cycles of an ideal
# reference over a whole number of ring periods: 256 MHz over 8 periods is 400
# counts at 5.12 MHz, a resolution of 0.25 % in 1.6 us. The MSB needs only a
# coarse count, so the windows double from coarse_periods to fine_periods,
# and the ring settles within one period of a code change (schematic at
# tt_27), so settle_periods edges are skipped before each count. The search
# then takes 44 periods, about 8.6 us. After the hold the cal bench measures
# CLK over tail_periods periods, in a tail long enough for them down to
# 1 / tail_slack of the target. A transient that has not held its code after
# timeout times the search's nominal length ends there.
set ::design::clkgen::calibration {
    ref_mhz         256
    coarse_periods  2
    fine_periods    8
    settle_periods  1
    tail_periods    4
    tail_slack      1.25
    timeout         3
    reset_ns        20
}

# Widths and lengths in um, wiring in fF a ring node. Nine stages rather
# than five make the ring's edges steeper, which halves the duty-cycle error
# that the CLK buffer's threshold adds at the skewed corners.
#
# The clock must draw less than 40 uA, so the bias runs at a few uA.
# reference is a stack of count pMOS with their gates at VSS, each with its
# body at its source, about 3 uA at tt_27; a single device long enough for
# that would be off the tables. Its diode, the base leg and the binary legs
# are arrays of one unit device, so that their ratios hold at every corner
# whatever the kit does to narrow devices. The sizer sets the base count from
# the spread, and the diode count is the base count over base_ratio. Each bit
# has one switch, its width scaled with the bit. The starver diodes are
# diode_ratio times narrower than the starvers. After a supply ramp the legs
# charge the pull-up starvers' gates (about 1.2 pF) and the pull-down mirror
# those of the pull-down starvers, so the bias current sets how soon the
# ring starts. With a base ratio of 0.3 and diodes a third of the starvers,
# the first edge at ss_n40 and code 0 came 0.69 us after a 1 us ramp, and
# the start-up bench asks for two edges within 0.6 us. A base ratio of 0.9
# and diodes as wide as the starvers bring the edge to about 0.3 us, for
# about 4 uA more bias (scratch ramp runs on the schematic, doc/clkgen.md).
#
# feed is a small starved inverter into every node from the node span stages
# back. It agrees with the one-edge mode and opposes the mode with three
# travelling edges, which otherwise kept running at ff_125 and fs_125.
#
# The first inverter of the CLK buffer is a logic inverter. Its threshold
# moves with the kit's skew and sets CLK's duty cycle on the ring's slow
# edges: 49.0 % at fs_125 to 51.2 % at sf_n40. A low-threshold inverter
# (0.84/0.15 um nMOS, 0.42/0.15 um pMOS), chosen while the ring's nodes ran
# at about 48 %, gave 50.7 to 52.3 % with this bias and left phi2 at the code
# above under 88 ns at the three sf corners (phases runs on the schematic,
# doc/clkgen.md).
#
# The load capacitors are an nMOS to VSS and a pMOS to VDD of equal size on
# every ring node, and the sizer finds their width inside load range. delay
# is the inverter of the non-overlap chains (chain inverters each), and
# driver the last inverter of every output.
#
# allowance widens the span beyond the nine table corners on each side,
# because the tables hold no sf or fs and the model runs slow against the
# schematic, which has no wiring.
dict set ::design::clkgen::kits sky130 {
    stages      9
    inner       {wn 2 wp 4 l 0.15}
    reference   {w 2 l 2 count 6}
    trim        {unit_w 0.42 unit_l 2 base_ratio 0.9 switch_w 0.42 switch_l 0.15}
    starve      {wn 3 wp 6 l 2 diode_ratio 1}
    feed        {span 3 wn 0.42 wp 0.84 starve_wn 0.5 starve_wp 1}
    load        {l 2 range {0.5 40}}
    wiring_ff   5
    allowance   {fast 1.28 slow 1.04}
    logic       {wn 0.42 wp 0.84 l 0.15}
    delay       {wn 0.42 wp 0.42 l 2 chain 2}
    driver      {wn 1.68 wp 3.36 l 0.15}
    phase_load_ff 200
}

proc ::design::clkgen::choices {kit} {
    variable kits
    variable ring
    if {![dict exists $kits $kit]} {
        error "clkgen has no design for kit '$kit'"
    }
    variable calibration
    return [dict merge $ring [dict get $kits $kit] [dict create calibration $calibration]]
}

# Sized design in FOLDER: the sizer's result with the fixed choices
proc ::design::clkgen::sizes {kit folder} {
    set choices [choices $kit]
    set path [file join $folder clkgen_sizes.dict]
    if {![file isfile $path]} {
        error "clkgen on $kit is not sized in $folder: $path is missing (make size)"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set sized [regsub -all -line {^#.*$} $text ""]
    if {[catch {dict size $sized}]} {
        error "clkgen on $kit: $path is not a dict of sizes"
    }
    foreach key {kit base_units reference_units load_w} {
        if {![dict exists $sized $key]} {
            error "clkgen on $kit: $path has no $key"
        }
    }
    if {[dict get $sized kit] ne $kit} {
        error "clkgen on $kit: $path holds sizes for [dict get $sized kit]"
    }
    return [dict merge $choices $sized]
}

# Divider and phase generator, after section 4.4 of The Fully Differential
# Sigma Delta Modulator for Biomedical Audio Front-End Circuit. Each gate is
# {type size output inputs}; size names a device set above. The flip-flop is
# the six-NAND edge-triggered one with clear, toggling on the rising edge of
# ckd, which is ck two inverters later so that phi12 and phi34 fall after
# the quarter that ends with them; its last inverter is a driver, because a
# slow falling ckd let the flip-flop toggle on the falling edge at ff_n40.
# NOR latches with delay chains give the non-overlapping pairs phi12 and
# phi34 (from the divider) and a and b (from ck); phi1 to phi4 are their
# products. A product takes the PHI12 or PHI34 output itself, so that its
# quarter cannot start before that output has risen. RST clears the divider
# and holds every phase low while CLK runs on.
set ::design::clkgen::gates {
    {inv   logic  ringb  {ring}}
    {inv   logic  ck     {ringb}}
    {inv   logic  ckb    {ck}}
    {inv   driver CLK    {ckb}}
    {inv   logic  ckd1   {ck}}
    {inv   driver ckd    {ckd1}}
    {inv   logic  rstb   {RST}}

    {nand2 logic  ff_n1  {ff_n4 ff_n2}}
    {nand3 logic  ff_n2  {ff_n1 ckd rstb}}
    {nand3 logic  ff_n3  {ff_n2 ckd ff_n4}}
    {nand3 logic  ff_n4  {ff_n3 qb rstb}}
    {nand2 logic  q      {ff_n2 qb}}
    {nand3 logic  qb     {q ff_n3 rstb}}

    {nor2  logic  p12    {qb d34}}
    {chain delay  d12    {p12}}
    {nor3  logic  p34    {q d12 RST}}
    {chain delay  d34    {p34}}
    {nor3  logic  a      {ckb db RST}}
    {chain delay  da     {a}}
    {nor3  logic  b      {ck da RST}}
    {chain delay  db     {b}}

    {inv   logic  p12b   {p12}}
    {inv   driver PHI12  {p12b}}
    {inv   logic  p34b   {p34}}
    {inv   driver PHI34  {p34b}}
    {nand2 logic  phi1b  {PHI12 a}}
    {inv   driver PHI1   {phi1b}}
    {nand2 logic  phi2b  {PHI12 b}}
    {inv   driver PHI2   {phi2b}}
    {nand2 logic  phi3b  {PHI34 a}}
    {inv   driver PHI3   {phi3b}}
    {nand2 logic  phi4b  {PHI34 b}}
    {inv   driver PHI4   {phi4b}}
}
