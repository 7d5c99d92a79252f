# Sliced tri-state inverter amplifier, sizes for every kit
#
# Each slice is a set of fingers. A finger is one complete tri-state inverter
# (Mbp, Mp, Mn, Mbn) with its own floating source nodes. Slice 0 is the base and
# is always on, slices 1 to 7 are enabled by the thermometer decode of TRIM2..0.
# The sizes were found by the schematic sweep in designs/sweep_invamp.tcl (see
# doc/invamp.md).

namespace eval ::design::invamp {
    variable kits [dict create]
}

# Widths and lengths in um. The input nMOS finger is 1.7 um wide so that the
# quarter-width fault of the emitter still lands on a model bin (0.42 um).
dict set ::design::invamp::kits sky130 {
    input       {l 0.5 wn 1.7 wp 5.1}
    degeneration {l 0.15}
    slices      {3 1 1 1 1 2 2 4}
    order       {5 7 0 6 7 1 2 0 3 4 7 6 0 7 5}
    logic       {l 0.15 wn 0.42 wp 0.84}
    load_pf     3.0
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

proc ::design::invamp::sizes {kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "invamp has no sizes for kit '$kit'"
    }
    return [dict get $kits $kit]
}
