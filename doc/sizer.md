# Sizer

The sizer turns the gm/ID tables and the specification into the sizes and the trim ladder of the amplifier. It encodes the degenerated-inverter gain of *The Fully Differential Sigma Delta Modulator for Biomedical Audio Front-End Circuit*, equations 4.5 to 4.9, the unity-gain bandwidth of equation 4.10 with the node capacitance as the load, and the output swing of equation 4.14. Every small-signal value in those equations comes from the tables at the solved operating point, never from square-law formulas. The code is in nantic/sizer.tcl. `tclsh tools/size.tcl KIT FOLDER ?LIMITS?` sizes for the ugf, current and gain rows of LIMITS, by default the kit's limits file in signoff/, and writes the sizes and the predictions into FOLDER, from which `tclsh tools/emit.tcl KIT FOLDER` writes the netlist. `make size` runs it into build/KIT for both kits.

## Operating point

A finger is solved as the auto-zeroed inverter sees it: IN equals OUT, the nMOS and pMOS branch currents are equal, and each input device carries its degeneration drop at its source, with the body effect. For a trial trip voltage the nMOS drop is found by bisection on the current balance of Mn (VGS = VDS = trip voltage minus drop, VSB = drop) against Mbn (VGS = VDD, VDS = drop), and the pMOS drop likewise from VDD. An outer bisection on the trip voltage then balances the two branch currents. All lookups are in the tables of the corner, interpolated in VGS on ln(id_w).

The amplifier's nMOS is read from tables made at the finger's own width (1.7 um on SKY130, 1 um on SG13G2), and its pMOS from the 5 um tables. The kits give a narrow nMOS much less current per width than a 5 um one, through their width bins and narrow-width terms: at VGS = VDS = 0.7 V and L = 0.5 um the SKY130 nMOS at 1.7 um carries 17 % less at tt_27 and 26 % less at ss_n40, and the SG13G2 nMOS at 1 um and L = 2 um 11 % and 19 % less at 0.6 V. The pMOS fingers lie closer to the 5 um tables: 1 % under them at 5.1 um on SKY130 (3 to 6 % over at 4.25 um), and 2 to 4 % over at 2.4 and 3 um on SG13G2. With the 5 um tables for both devices the sizer over-predicted the current at every corner, by up to 11.5 % on SKY130 and 12.0 % on SG13G2, both at ss_n40 (the tables under Prediction check). The finger tables follow the design, so `make` builds them like the netlist, into build/KIT/tables with the width in their names (nfet_01v8_w1.7_tt_27.tsv), at the width that designs/invamp.tcl gives. They are not committed, which keeps the committed tables inside their size cap of 12 MB, and the 18 of them take about 2 CPU-minutes. The clock generator's ring model still reads the 5 um tables.

The degeneration devices sit in deep triode with drops of 0.4 to 11 mV, mostly below the 5 mV row where gm_id and gm_ro are undefined, so their resistance is taken from the slope of id_w in VDS over 1 mV on either side. A disabled finger carries only the leakage of its closed degeneration device, so its input device sits in weak inversion with its source floating close to the node. The sizer solves that floating source the same way and takes the finger's gate and drain capacitance there. The tables stop at VSB = 0.2 V, so the body bias of that device is held at 0.2 V.

## Equations

With gm, ro and Rs of each branch from the tables, the branch output resistances are RON = ron + Rsn (1 + gmn ron) and ROP = rop + Rsp (1 + gmp rop). The gain is the sum of equations 4.7 and 4.8 (equation 4.9), the output resistance is RON and ROP in parallel, and the effective transconductance is Gm = |Av| / Rout. The node carries the 3 pF load, a wiring allowance of 60 fF, cgg + cdd of the input devices of every enabled finger at its operating point and the same of every disabled finger at its floating point. GBW = N Gm / (2 pi C_node) for N enabled fingers. The swing is 2 (VDD/2 - max(drop)).

### A reference point

SKY130 at tt_27, one finger with input L = 0.5 um, Wn = 1.7 um, Wp = 4.25 um and degeneration L = 0.15 um. The sizer finds the trip point at 0.72334 V with 4.8148 uA in each branch, an nMOS drop of 2.23 mV and a pMOS drop of 3.76 mV. The tables give at that point:

| branch | gm (uS) | ro (MOhm) | Rs (Ohm) |
|---|---|---|---|
| n | 71.242 | 1.6054 | 463.64 |
| p | 60.660 | 2.1971 | 780.77 |

From these values, gmn ron = 114.37 and gmp rop = 133.28, so

    RON = 1.6054 M + 463.64 (1 + 114.37) = 1.65889 MOhm
    ROP = 2.1971 M + 780.77 (1 + 133.28) = 2.30194 MOhm
    Avn = -114.37 x 2.30194 M / (53.49 k + 1.6054 M + 2.30194 M) = -66.47
    Avp = -133.28 x 1.65889 M / (104.84 k + 2.1971 M + 1.65889 M) = -55.82
    Av  = -122.29 (41.75 dB),  Rout = 1.65889 M || 2.30194 M = 964.11 kOhm
    Gm  = 122.29 / 964.11 k = 126.84 uS

With four fingers enabled of fifteen, the node holds 3 pF + 60 fF + 4 x 17.854 fF + 11 x 8.409 fF = 3.2239 pF, so GBW = 4 x 126.84 uS / (2 pi x 3.2239 pF) = 25.05 MHz. The swing is 2 (0.9 - 0.0038) = 1.792 V. tests/sizer.test holds the tool to every one of these numbers within 0.2 %.

## Trim ladder

For every candidate the sizer predicts all eight codes at all nine corners and scores a ladder by the trim procedure of the ac bench on the predicted results. At each corner it takes the best code's smallest margin, and the ladder's score is the least of these over the corners. Candidates are ranked first by the gain row, then by the number of corners whose best code meets both the ugf and the current row, and only then by the score, so that a corner out of reach does not pull the others down with it. A die between two corners is covered by a second term: the narrowest window seen at any corner must hold a code around every step, which leaves a margin of ln(window / step) / 2, and the score is the smaller of the two. Ladders run from a base of 2 to 5 fingers to a top of 12 to 22 on SKY130 (4 to 8 and 15 to 25 of the narrower SG13G2 fingers), with the steps following t^bend between the ends so that a bend above 1 makes them finer at the bottom, where the hot corners have their narrow windows. The sign-off also holds the ugf and current rows at 0 C and 75 C (the own rows ugf_mid_temperature and supply_current_mid_temperature), where the tables have no corner. The sizer scores the ladder at these points too: for every process it puts a finger between the two table temperatures around each of them, with the currents and transconductances interpolated in their logarithm and the capacitances and gain linearly, and picks a code there as at a corner. The temperatures come from the rows of signoff/invamp_KIT.toml, and the report lists these points after the corners (tt_0 to ss_75). Input length, pMOS ratio and degeneration length are searched jointly, only at tabulated lengths, because the tables are too coarse in L between them. A candidate whose predicted gain misses the gain row only wins when no candidate meets it. When no ladder reaches a positive margin, the sizer still writes its best design, prints the negative margins with their corners (and a negative margin between corners) as NEGATIVE MARGIN and exits normally, so that the weak design fails in sign-off in plain view. The report also warns when a chosen value sits on the least or greatest value of its search range in designs/invamp.tcl, where a wider range might do better, and it says that the phase margin is not predicted; only the ac bench measures it.

tests/sizer.test sizes SKY130 for a specification of its own (tests/cases/sizer/low_power.limits.toml, 18 MHz and 40 uA) into one folder and for the design's specification into another. The two ladders differ (3 to 12 fingers against 3 to 15), every code the sizer picks for the low-power specification meets it, and each emitted netlist holds as many fingers as its own ladder.

## Sized designs

`make size` at commit 810e996 chose, for SKY130, input L = 0.5 um, Wn = 1.7 um and Wp = 5.1 um per finger (a pMOS ratio of 3), degeneration L = 0.15 um and the ladder 3, 4, 5, 6, 8, 9, 12, 15 fingers (slices of 3, 1, 1, 1, 2, 1, 3 and 3 fingers). Its least predicted gain is 38.5 dB, the smallest predicted margin at a corner or mid-temperature point is 0.153 (ss_n40, ugf) and the margin for a die between corners is 0.094, set by the narrowest window of 1.61 against the step of 12 to 9 fingers. Before the finger tables (commit c4836bb) it chose a pMOS ratio of 2.5 (Wp = 4.25 um) with the same ladder: with the narrow nMOS read at its own width, the nMOS branch is weaker, and the wider pMOS brings the trip point back towards mid-supply. The input nMOS finger stays at 1.7 um so that a quarter of it is still a legal width for the planted fault.

On SG13G2 the design is the one of the fourth attempt below: input L = 2 um for the nMOS and 0.5 um for the pMOS, Wn = 0.6 um, Wp = 2.4 um, degeneration L = 0.13 um and the ladder 5, 6, 7, 8, 9, 11, 13, 15 fingers (slices of 5, 1, 1, 1, 1, 2, 2 and 2). `make size` at commit 810e996 predicts all nine corners and all six mid-temperature points met, with a least gain of 32.3 dB and a smallest margin of 0.031 (current at ff_125). The margin between corners is still -0.058, because the narrowest window at a table corner (1.09 at ff_125) is narrower than the ladder's steps, but the windows at the points that the sign-off judges each hold a code. The search in designs/invamp.tcl is narrowed around that design (input L 1 and 2 um for the nMOS, 0.13 to 0.7 um for the pMOS, ratios 3 to 6, a base of 4 to 8 fingers and a top of 15 to 25), which keeps `make size` at about 2 minutes.

## SG13G2 attempts

The SG13G2 rows are the hardest of the amplifier. The supply is 1.2 V and the hot fast corner leaves a narrow window between the ugf and current rows. Six attempts were made. The first, fourth and fifth were judged on the predictions of the sizer, the second and third were simulated on the schematic netlist at every corner of signoff/invamp_sg13g2.toml (the nine locked corners and sf and fs at -40, 27 and 125 C), and the sixth was signed off after extraction.

| attempt | what changed | least ugf | most current | settling at 125 C | outcome |
|---|---|---|---|---|---|
| 1 (commit 44aa016) | joint search of input L (0.5, 1, 2 um, equal for both devices), pMOS ratio 2 to 4 and degeneration L | predicted -5.4 % at ff_125 | predicted -4.6 % over at ff_125 | not simulated | no candidate meets gain, ugf and current at ff_125 |
| 2 (commit 6c0ab9c) | tables with L = 0.7 um, unequal nMOS and pMOS input lengths, pMOS ratios from 1 to 4 | 27.03 MHz at ff_27 (+5.6 %) | 58.78 uA at ff_125 (+2.0 %) | 228 to 232 ns | every ac and mc row met at 15 corners; settling missed at 125 C; the current at ff 75 C misses by 0.8 % |
| 3 (schematic only) | gates of a disabled trim slice switched off IN and pulled to their rails (42 more devices) | 27.30 MHz at ff_27 (+6.6 %) | 58.74 uA at ff_125 (+2.1 %) | 175 to 378 ns | 1 % more ugf margin, settling worse at 125 C; not adopted |
| 4 (sizer only) | 0.6 um nMOS fingers with the search of attempt 2 | not recorded | predicted margin +1.0 % at ff_125 | not simulated | same step widths as before, not simulated |
| 5 (sizer only) | points at 0 C and 75 C in the sizer, 1 um fingers, finger tables | predicted margin +1.9 % at ff 75 C | predicted 6.1 % over at ff_125 | not simulated | 14 of 15 points; 1 um fingers cannot hold ff 75 C |
| 6 (commit 810e996) | 0.6 um fingers, search scaled to them, with the points at 0 C and 75 C | 29.00 MHz at fs_125 (+13.3 %) after extraction | 59.19 uA at ff_125 (+1.4 %) after extraction | 39 to 53 ns | every row met after extraction at 15 corners and at 0 C and 75 C; adopted |

### Attempt 1: joint search at ff_125

`tclsh tools/window_study.tcl ihp-sg13g2 ff_125` printed the table below at commit 44aa016, and the same table at commit c4836bb, for every candidate of the joint search, with 15 fingers in the array. The window is the ratio of the largest to the smallest enabled width that meets both 25.6 MHz and 60 uA, so a window under 1 holds no code at all.

| input L (um) | pMOS ratio | degeneration L (um) | least gain (dB) | Gm/I at ff_125 (S/A) | C_node (pF) | window at ff_125 |
|---|---|---|---|---|---|---|
| 0.5 | 2 | 0.13 | 27.7 | 9.10 | 3.315 | 1.02 |
| 0.5 | 2 | 0.5 | 27.6 | 8.46 | 3.311 | 0.95 |
| 0.5 | 3 | 0.13 | 28.3 | 9.02 | 3.399 | 0.99 |
| 0.5 | 3 | 0.5 | 28.2 | 8.29 | 3.394 | 0.91 |
| 0.5 | 4 | 0.13 | 28.8 | 9.07 | 3.481 | 0.97 |
| 0.5 | 4 | 0.5 | 28.7 | 8.31 | 3.477 | 0.89 |
| 1 | 2 | 0.13 | 29.5 | 8.89 | 3.512 | 0.94 |
| 1 | 2 | 0.5 | 29.5 | 8.51 | 3.507 | 0.91 |
| 1 | 3 | 0.13 | 30.3 | 8.80 | 3.662 | 0.90 |
| 1 | 3 | 0.5 | 30.1 | 8.38 | 3.656 | 0.85 |
| 1 | 4 | 0.13 | 31.0 | 8.85 | 3.808 | 0.87 |
| 1 | 4 | 0.5 | 30.8 | 8.40 | 3.802 | 0.82 |
| 2 | 2 | 0.13 | 31.2 | 8.79 | 3.905 | 0.84 |
| 2 | 2 | 0.5 | 31.2 | 8.58 | 3.899 | 0.82 |
| 2 | 3 | 0.13 | 32.2 | 8.70 | 4.187 | 0.77 |
| 2 | 3 | 0.5 | 32.0 | 8.46 | 4.181 | 0.75 |
| 2 | 4 | 0.13 | 33.0 | 8.74 | 4.461 | 0.73 |
| 2 | 4 | 0.5 | 32.9 | 8.49 | 4.456 | 0.71 |

A window needs Gm/I of at least 2 pi x 25.6 MHz x C_node / 60 uA, which is 8.9 S/A at 3.3 pF and 12 S/A at 4.5 pF. At ff_125 the degenerated inverter reaches only 8.3 to 9.1 S/A on SG13G2, so only the shortest input (L = 0.5 um) with the least node capacitance opens a window, of at most 1.02, and that input has at most 28.8 dB of gain against the 30 dB row. Lengthening the input raises the gain above 30 dB from L = 1 um but adds gate capacitance faster than it adds Gm/I, and a stronger degeneration (0.5 um) lowers Gm/I further. The next attempts therefore search lengths between 0.5 and 1 um, pMOS ratios below 2 and unequal input lengths, and then aim at the node capacitance.

### Attempt 2: a wider search

The tables of SG13G2 gained L = 0.7 um, paid for by 50 mV VGS steps above VDD/2 (doc/characteriser.md), and the sizer learned unequal input lengths for the nMOS and the pMOS. `tclsh tools/size.tcl ihp-sg13g2 FOLDER` at commit 6c0ab9c searched 200 candidates: nMOS input L of 0.5, 0.7, 1 and 2 um, pMOS input L of 0.13, 0.5, 0.7, 1 and 2 um, pMOS ratios of 1, 1.5, 2, 3 and 4, and degeneration L of 0.13 and 0.5 um, in 4 min 52 s. It chose a long nMOS (2 um) for gain and a short pMOS (0.5 um) for less gate capacitance, with a ratio of 3, and predicted every corner met. Ratios below 2 lose gain (30.7 dB least at ratio 1 with L = 2 and 0.5 um) without opening a wider window, and a 0.13 um pMOS leaves at most 24.5 dB.

`signoff run signoff/invamp_sg13g2.toml` at commit 6c0ab9c on the schematic (doc/invamp_sg13g2.md) met every ac row and mc_ugf at all 15 corners: least gain 32.4 dB, least ugf 27.03 MHz at ff_27 and most current 58.78 uA at ff_125. Two rows miss. The settling row misses at all five 125 C corners with 228 to 232 ns, because the output still moves by 0.18 % of the step during the held phase (doc/invamp_sg13g2.md). And the current at 0 C and 75 C, a row of our own, misses at ff 75 C with 60.47 uA at code 1, where the window between the ugf and current rows lies between 3.2 and 4.0 fingers and holds no whole finger.

In the fault run of that sign-off the input nMOS at a quarter of its width met the ugf row at every corner with more margin than the sized design (least 28.99 MHz) and a higher gain (least 33.2 dB), because the trim search recovers the lost nMOS and the node loses three quarters of the nMOS gate capacitance. The nMOS of this design is wider than the rows need. The search cannot follow that, since the finger is 1 um wide so that its quarter stays a legal width, and a pMOS ratio of 12 lies far outside the range searched.

### Attempt 3: the gates of disabled slices off IN

The node carries the gate capacitance of every finger, enabled or not. In this attempt each trim slice has its nMOS and its pMOS gates on nets of their own, each joined to IN by a transmission gate that conducts while the slice is enabled, with an nMOS that pulls the nMOS gates to VSS and a pMOS that pulls the pMOS gates to VDD while it is off. The emitter draws it with `disabled_gates switched` in designs/invamp.tcl (42 devices of the decoder's size more, on both kits). `signoff sim ... ac settle --schematic` on a copy with that setting gave, on SG13G2, a least ugf of 27.30 MHz (1 % more margin than attempt 2) and the same most current and mid-temperature miss, because the disabled fingers carried little capacitance beside the 3 pF load. At 27 C the settling improved (tt_27 from 96 to 55 ns), but at 125 C it became worse (175 to 378 ns), because the off transmission gates now leak onto IN. On SKY130 the ac rows stayed met, but the settle bench at ff_125 failed its charge balance and fs_125 took 395 ns, for the same leakage. The attempt is not adopted, and both kits keep their gates on IN (`disabled_gates connected`).

### Records

These are the records of the SG13G2 design in a short form. The first three aimed at the rows at the nine corners, the last three at the current row at ff 75 C (supply_current_mid_temperature), which the first design missed after extraction.

1. Joint search of input L, pMOS ratio and degeneration on the 36 first tables (commit 44aa016): no point meets gain, ugf and current at ff_125; Gm/I 8.3 to 9.1 S/A against the 8.9 to 12 S/A that the node needs; best window 1.02 with 27.7 dB of gain.
2. Wider search with L = 0.7 um, unequal input lengths and pMOS ratios from 1 (commit 6c0ab9c): every ac row met on the schematic at 15 corners (least ugf 27.03 MHz, most current 58.78 uA); settling at 125 C 228 to 232 ns against 150 ns; current at ff 75 C 60.47 uA against 60 uA.
3. Gates of disabled slices switched off IN (schematic, on top of 2): least ugf 27.30 MHz, settling at 125 C 175 to 378 ns; not adopted.
4. Design 2 with a 0.6 um nMOS finger and the search of design 2 (bottom 2 to 5, top 12 to 22 fingers), on the 5 um tables (commit 6c0ab9c, on a copy): the sizer chose 4 to 12 fingers (Wp 2.4 um), with a smallest margin at a corner of 0.010 (current at ff_125) and -0.060 between corners. The bottom of the search kept the base at 2.4 um of nMOS, so the steps stayed as wide as before. Not simulated.
5. The sizer with its points at 0 C and 75 C and 1 um fingers, on the finger tables (commit 810e996 less the SG13G2 finger change, sizer only): the best design meets 14 of the 15 points, with the current at ff_125 predicted 6.1 % over. With 1 um fingers the windows at ff_125 (1.06) and at ff 75 C hold no whole finger, so no ladder of such fingers meets both.
6. The same sizer with 0.6 um fingers and a search scaled to them (base 4 to 8, top 15 to 25 fingers, ratios 3 to 6), commit 810e996: the ladder 5 to 15 fingers. `signoff run signoff/invamp_sg13g2.toml` at that commit ended in SIGNOFF PASS, with every row of the specification and both mid-temperature rows met after extraction, 55.05 uA as the most current at 0 C and 75 C (ff 0 C) and 27.54 MHz at ff 75 C (doc/invamp_sg13g2.md). A run of the same design on a copy before the commit had given the same rows. Adopted, so the row left signoff/pending.

After the layout, the extracted netlist of design 2 (doc/invamp_sg13g2.md at commit 311e36c) kept every ac row met, with a least ugf of 26.86 MHz at ff_27 and a most current of 58.62 uA at ff_125. The settling miss at 125 C (226.9 to 228.7 ns) turned out to be the leakage of the integrator's switches, not of the amplifier, and switches a quarter as wide meet the row at every corner. The current at ff 75 C was 60.28 uA at code 1, and code 0 gave about 24 MHz, a window between 3.2 and 4.0 fingers of 1 um.

The layout generator needed two changes for the 0.6 um finger, whose strips are narrower than the buses above them allowed: the OUT and VDD buses move towards the middle of a narrow pMOS strip, the VSS bus to the middle of a narrow nMOS strip, and the enable tracks above the array clear the top of the decoder. Both SKY130 and the 1 um SG13G2 design drew the same .mag files before and after these changes.

## Prediction check

`make prediction` runs `tclsh tools/prediction.tcl KIT` for both kits. At every corner it simulates the code that the sizer picked on the emitted netlist at its trip point (IN tied to OUT) and compares the predicted gm of the input devices, the supply current and the device capacitance on the node with the ngspice operating point, which must agree within 25 %. The operating point sums the same capacitances as the tables (cgg and cdd with their overlaps and junctions) over every input device, enabled or not. The load and the wiring allowance are left out on both sides, because they are the same number there: with 3.06 pF of them beside 0.17 to 0.31 pF of devices, a device capacitance at half or twice its value would move the whole node by less than 10 % and pass. The planted fault id_w_times_million multiplies every id_w value by 1e6 on reading, and the check fails on it, and on SG13G2 the check also catches the quarter-width input nMOS, which no row of the specification can (attempt 2 below). With the 5 um tables for both devices, `make prediction` printed the SKY130 rows at commit c4836bb and again at 6c0ab9c, and the SG13G2 rows, for the design of attempt 2, at commit 6c0ab9c. `tclsh tools/prediction.tcl KIT` printed the same rows again at commit bf95c2a, before the finger tables:

| kit | corner | code | gm pred / sim (uS) | idd pred / sim (uA) | C_device pred / sim (pF) |
|---|---|---|---|---|---|
| sky130 | tt_n40 | 7 | 905.6 / 848.8 (+6.7 %) | 21.53 / 20.06 (+7.3 %) | 0.2577 / 0.2581 (-0.1 %) |
| sky130 | tt_27 | 3 | 845.2 / 804.1 (+5.1 %) | 31.18 / 29.42 (+6.0 %) | 0.1812 / 0.175 (+3.5 %) |
| sky130 | tt_125 | 0 | 648.8 / 631.1 (+2.8 %) | 39.49 / 38.08 (+3.7 %) | 0.1685 / 0.1609 (+4.7 %) |
| sky130 | ff_n40 | 7 | 1217 / 1176 (+3.4 %) | 30.45 / 29.36 (+3.7 %) | 0.2633 / 0.2642 (-0.3 %) |
| sky130 | ff_27 | 2 | 833.4 / 810.2 (+2.9 %) | 32.71 / 31.68 (+3.3 %) | 0.174 / 0.1684 (+3.3 %) |
| sky130 | ff_125 | 0 | 714.6 / 714.8 (-0.0 %) | 45.67 / 46.17 (-1.1 %) | 0.1767 / 0.1706 (+3.6 %) |
| sky130 | ss_n40 | 7 | 657.8 / 594.4 (+10.7 %) | 14.98 / 13.44 (+11.5 %) | 0.2516 / 0.2513 (+0.1 %) |
| sky130 | ss_27 | 4 | 939 / 870.8 (+7.8 %) | 32.64 / 29.91 (+9.1 %) | 0.1983 / 0.1925 (+3.0 %) |
| sky130 | ss_125 | 1 | 777.5 / 740.5 (+5.0 %) | 44.88 / 42.13 (+6.5 %) | 0.1714 / 0.163 (+5.1 %) |
| ihp-sg13g2 | tt_n40 | 1 | 811.4 / 773.8 (+4.9 %) | 53.46 / 49.37 (+8.3 %) | 0.2413 / 0.238 (+1.4 %) |
| ihp-sg13g2 | tt_27 | 1 | 662.8 / 641.2 (+3.4 %) | 49.67 / 46.77 (+6.2 %) | 0.2397 / 0.2359 (+1.6 %) |
| ihp-sg13g2 | tt_125 | 2 | 653.6 / 642.9 (+1.7 %) | 59.12 / 56.88 (+3.9 %) | 0.2647 / 0.2578 (+2.7 %) |
| ihp-sg13g2 | ff_n40 | 0 | 724.6 / 702.8 (+3.1 %) | 54.57 / 51.87 (+5.2 %) | 0.2249 / 0.2214 (+1.6 %) |
| ihp-sg13g2 | ff_27 | 0 | 584.2 / 573.8 (+1.8 %) | 49.11 / 47.41 (+3.6 %) | 0.224 / 0.2198 (+1.9 %) |
| ihp-sg13g2 | ff_125 | 1 | 603.1 / 604.2 (-0.2 %) | 59.86 / 58.78 (+1.8 %) | 0.2591 / 0.247 (+4.9 %) |
| ihp-sg13g2 | ss_n40 | 2 | 834.2 / 778.2 (+7.2 %) | 47.21 / 42.17 (+12.0 %) | 0.255 / 0.2519 (+1.2 %) |
| ihp-sg13g2 | ss_27 | 2 | 692.9 / 658.3 (+5.3 %) | 45.77 / 41.84 (+9.4 %) | 0.2534 / 0.2496 (+1.5 %) |
| ihp-sg13g2 | ss_125 | 3 | 672 / 651 (+3.2 %) | 55.02 / 51.79 (+6.2 %) | 0.2739 / 0.2693 (+1.7 %) |

The current was over-predicted at every corner but one, most at the cold slow corner, and the cause was the width of the nMOS tables (section Operating point). With the nMOS read from tables at the finger's own width, `tclsh tools/prediction.tcl KIT --band` printed the rows below at commit 810e996, for SKY130 on its re-sized design (Wp = 5.1 um), and for SG13G2 twice, on the 1 um design of attempt 2 (the same netlist as above, so only the tables differ) and on the 0.6 um design of attempt 6:

| kit | corner | code | gm pred / sim (uS) | idd pred / sim (uA) | C_device pred / sim (pF) | ugf pred / sim (MHz) |
|---|---|---|---|---|---|---|
| sky130 | tt_n40 | 7 | 902.3 / 903.3 (-0.1 %) | 21.34 / 21.29 (+0.2 %) | 0.2906 / 0.2905 (+0.0 %) | 42.23 / 43.21 (-2.3 %) |
| sky130 | tt_27 | 3 | 868.4 / 871.3 (-0.3 %) | 31.84 / 31.79 (+0.1 %) | 0.2061 / 0.1975 (+4.4 %) | 40.69 / 41.57 (-2.1 %) |
| sky130 | tt_125 | 0 | 683.3 / 688.1 (-0.7 %) | 41.33 / 41.49 (-0.4 %) | 0.1927 / 0.1824 (+5.6 %) | 31.14 / 31.77 (-2.0 %) |
| sky130 | ff_n40 | 7 | 1250 / 1255 (-0.4 %) | 31.19 / 31.17 (+0.1 %) | 0.2976 / 0.2976 (+0.0 %) | 58.15 / 59.59 (-2.4 %) |
| sky130 | ff_27 | 2 | 875.5 / 878.4 (-0.3 %) | 34.3 / 34.24 (+0.2 %) | 0.1984 / 0.1903 (+4.3 %) | 40.98 / 41.83 (-2.0 %) |
| sky130 | ff_125 | 0 | 768.1 / 778.8 (-1.4 %) | 49.18 / 50.23 (-2.1 %) | 0.2026 / 0.1937 (+4.6 %) | 34.88 / 35.77 (-2.5 %) |
| sky130 | ss_n40 | 7 | 633.5 / 631.8 (+0.3 %) | 14.34 / 14.28 (+0.4 %) | 0.2828 / 0.2826 (+0.1 %) | 29.82 / 30.42 (-2.0 %) |
| sky130 | ss_27 | 4 | 939.2 / 943.2 (-0.4 %) | 32.33 / 32.32 (+0.0 %) | 0.2249 / 0.2171 (+3.6 %) | 43.92 / 44.94 (-2.3 %) |
| sky130 | ss_125 | 1 | 804.5 / 808 (-0.4 %) | 45.97 / 45.94 (+0.1 %) | 0.1955 / 0.1845 (+6.0 %) | 36.68 / 37.3 (-1.7 %) |
| ihp-sg13g2, 1 um | tt_n40 | 1 | 765.9 / 773.8 (-1.0 %) | 48.85 / 49.37 (-1.1 %) | 0.2434 / 0.238 (+2.3 %) | 34.69 / 36.1 (-3.9 %) |
| ihp-sg13g2, 1 um | tt_27 | 1 | 634.3 / 641.2 (-1.1 %) | 46.3 / 46.77 (-1.0 %) | 0.2419 / 0.2359 (+2.5 %) | 28.89 / 30.08 (-3.9 %) |
| ihp-sg13g2, 1 um | tt_125 | 2 | 634.3 / 642.9 (-1.3 %) | 56.26 / 56.88 (-1.1 %) | 0.2657 / 0.2578 (+3.1 %) | 28.81 / 30.08 (-4.2 %) |
| ihp-sg13g2, 1 um | ff_n40 | 0 | 694.9 / 702.8 (-1.1 %) | 51.29 / 51.87 (-1.1 %) | 0.2272 / 0.2214 (+2.6 %) | 31.55 / 32.88 (-4.0 %) |
| ihp-sg13g2, 1 um | ff_27 | 0 | 566.6 / 573.8 (-1.3 %) | 46.81 / 47.41 (-1.3 %) | 0.2263 / 0.2198 (+3.0 %) | 25.9 / 27.03 (-4.2 %) |
| ihp-sg13g2, 1 um | ff_125 | 1 | 591.1 / 604.2 (-2.2 %) | 57.95 / 58.78 (-1.4 %) | 0.2593 / 0.247 (+5.0 %) | 26.91 / 28.33 (-5.0 %) |
| ihp-sg13g2, 1 um | ss_n40 | 2 | 770.7 / 778.2 (-1.0 %) | 41.77 / 42.17 (-1.0 %) | 0.2567 / 0.2519 (+1.9 %) | 34.97 / 36.38 (-3.9 %) |
| ihp-sg13g2, 1 um | ss_27 | 3 | 782.5 / 789.9 (-0.9 %) | 49.76 / 50.21 (-0.9 %) | 0.2747 / 0.2699 (+1.8 %) | 35.43 / 36.84 (-3.8 %) |
| ihp-sg13g2, 1 um | ss_125 | 3 | 643.7 / 651 (-1.1 %) | 51.27 / 51.79 (-1.0 %) | 0.2753 / 0.2693 (+2.2 %) | 29.22 / 30.42 (-3.9 %) |
| ihp-sg13g2, 0.6 um | tt_n40 | 1 | 783.8 / 797.1 (-1.7 %) | 48.58 / 49.33 (-1.5 %) | 0.2302 / 0.2259 (+1.9 %) | 35.71 / 37.35 (-4.4 %) |
| ihp-sg13g2, 0.6 um | tt_27 | 1 | 651.9 / 663.3 (-1.7 %) | 46.14 / 46.89 (-1.6 %) | 0.2283 / 0.2235 (+2.1 %) | 29.87 / 31.27 (-4.5 %) |
| ihp-sg13g2, 0.6 um | tt_125 | 2 | 609.9 / 621.8 (-1.9 %) | 52.33 / 53.14 (-1.5 %) | 0.2442 / 0.2378 (+2.7 %) | 27.94 / 29.31 (-4.7 %) |
| ihp-sg13g2, 0.6 um | ff_n40 | 0 | 796.2 / 811.2 (-1.9 %) | 57.32 / 58.4 (-1.9 %) | 0.2216 / 0.217 (+2.1 %) | 36.27 / 38.02 (-4.6 %) |
| ihp-sg13g2, 0.6 um | ff_27 | 0 | 651.9 / 664.5 (-1.9 %) | 52.49 / 53.42 (-1.7 %) | 0.2202 / 0.215 (+2.4 %) | 29.9 / 31.37 (-4.7 %) |
| ihp-sg13g2, 0.6 um | ff_125 | 1 | 612.4 / 629.2 (-2.7 %) | 58.19 / 59.31 (-1.9 %) | 0.2436 / 0.2333 (+4.4 %) | 28.07 / 29.67 (-5.4 %) |
| ihp-sg13g2, 0.6 um | ss_n40 | 3 | 831.9 / 844.5 (-1.5 %) | 43.44 / 44.06 (-1.4 %) | 0.2502 / 0.2468 (+1.4 %) | 37.91 / 39.59 (-4.2 %) |
| ihp-sg13g2, 0.6 um | ss_27 | 3 | 707.3 / 718.7 (-1.6 %) | 43.39 / 44.05 (-1.5 %) | 0.248 / 0.244 (+1.6 %) | 32.36 / 33.82 (-4.3 %) |
| ihp-sg13g2, 0.6 um | ss_125 | 4 | 658.3 / 669 (-1.6 %) | 50.63 / 51.27 (-1.2 %) | 0.2609 / 0.2565 (+1.7 %) | 30.08 / 31.43 (-4.3 %) |

The current now lies within 2.1 % at every corner of both kits, against up to 12.0 % before, and the gm of the input devices within 2.7 %. The sizer now predicts the ugf low, by 1.7 to 2.5 % on SKY130 and 3.8 to 5.4 % on SG13G2: the prediction counts the 60 fF wiring allowance, which the schematic does not have, and the device capacitance 2 to 6 % high. On the extracted netlist, which carries the wiring, the GBW error is smaller (below).

The device capacitance agrees within 5.1 % because the prediction and the operating point add up the same device capacitances, the prediction at the operating point that the tables give. The wiring allowance and the Miller effect of the gate-drain capacitance are judged only through the GBW error of the ac bench below, which compares the predicted unity-gain frequency with the simulated one on the extracted netlist at the code that the simulation chose. The ac bench printed the figures before the finger tables in `signoff run signoff/invamp_sky130.toml` at commit 2828232, and again at commits d7b6616 and c4836bb, and those after in the same run on the working tree that became commit 810e996 (the same design and netlist as that commit):

| corner | code chosen, before | code predicted, before | GBW error, before | code chosen, after | code predicted, after | GBW error, after |
|---|---|---|---|---|---|---|
| tt_n40 | 7 | 7 | 6.677 % | 7 | 7 | 0.06874 % |
| tt_27 | 4 | 3 | 6.023 % | 3 | 3 | 0.5328 % |
| tt_125 | 1 | 0 | 4.657 % | 0 | 0 | 0.8584 % |
| ss_n40 | 7 | 7 | 9.574 % | 7 | 7 | 0.5172 % |
| ss_27 | 5 | 4 | 8.249 % | 4 | 4 | 0.02931 % |
| ss_125 | 1 | 1 | 6.664 % | 1 | 1 | 1.083 % |
| ff_n40 | 7 | 7 | 4.33 % | 7 | 7 | 0.4135 % |
| ff_27 | 3 | 2 | 4.292 % | 2 | 2 | 0.7197 % |
| ff_125 | 0 | 0 | 1.014 % | 0 | 0 | 0.3652 % |

Before the finger tables the prediction was high at every corner, by up to 9.6 % at ss_n40, and it picked one code lower than the simulation at four corners (tt_27, tt_125, ss_27, ff_27), where the simulated figures sat near the middle of a window between two codes. With them the GBW error after extraction is at most 1.083 %, and the sizer picks the code that the simulation chooses at all nine corners. The prediction sizes the ladder, and the simulation picks the code.

### Error band

The prediction check also simulates the unity-gain frequency of the picked code with the loop-gain bench of the ac bench on the schematic, so that the sizer's two rows, ugf and current, each have an error against a simulation at every table corner. The largest error of each over the nine corners is the sizer's error band on the kit. `tclsh tools/prediction.tcl KIT --band` writes it into designs/invamp_band.tsv, and `make prediction` fails when a measured error exceeds the recorded band. tools/size.tcl reads the band and prints every corner whose predicted ugf or current margin lies inside it as AT RISK, because the simulation can then miss that row; a kit without a recorded band is reported as UNJUDGED.

The runs of `tclsh tools/prediction.tcl KIT --band` at commit d404f94, with the 5 um tables, and at commit 810e996, with the finger tables (ugf columns of the tables above), recorded these bands:

| kit | ugf band, 5 um tables | current band, 5 um tables | ugf band, finger tables | current band, finger tables |
|---|---|---|---|---|
| sky130 | 8.14 % (ss_n40) | 11.51 % (ss_n40) | 2.49 % (ff_125) | 2.09 % (ff_125) |
| ihp-sg13g2 | 3.92 % (ss_n40) | 11.95 % (ss_n40) | 5.38 % (ff_125) | 1.89 % (ff_125) |

With the wide bands the sizer marked the current rows of tt_125, ff_n40, ff_125 and ss_125 of the 1 um SG13G2 design at risk (margins of +1.49, +9.94, +0.24 and +9.05 % against 11.95 %). With the finger tables it marks no row of the SKY130 design and one of the 0.6 um SG13G2 design, the ugf at ff 75 C (+3.79 % against 5.38 %), which the sign-off met after extraction at 27.54 MHz (+7.6 %). A band takes the largest error whatever its sign, and the ugf is under-predicted on SG13G2 at every corner, so a ugf row marked at risk may hold with room in the simulation: the mark says that the prediction alone cannot promise it. tests/prediction.test checks the band (the largest error in both orders of two corners, whatever its sign), the band file (a kit of its own line, a missing file or kit, a garbled or negative band, two lines for a kit, another kit's line kept on writing) and the risk (a margin just inside and just outside each band, in both orders of two corners, a negative margin and a loop gain without a crossing). tests/sizer.test checks that the sizer's report marks exactly the rows whose printed margin lies inside the band, at the design's specification with the recorded band, and at the low-power specification of tests/cases/sizer/low_power.limits.toml with the wide band of commit d404f94 (tests/cases/sizer/wide_band.tsv), where it marks the current row of ff_125 (+5.18 %), so that the case still has a row to mark.

## One code per die

`tclsh tools/one_code_study.tcl build/signoff/invamp_sky130 signoff/invamp_sky130.limits.toml` takes the eight-code sweeps of a sign-off run (the table below is from the run at commit d7b6616) and picks one code for all three temperatures of each process corner, as if the die were trimmed once. It fails on SKY130 at every process, as expected, because at a fixed width the current rises 7.9- to 11.5-fold from -40 C to 125 C (the sizing sweep in doc/invamp.md).

| process | code | ugf margin | current margin | worst temperature |
|---|---|---|---|---|
| tt | 3 | -0.437 | -0.221 | tt_n40 |
| ss | 5 | -0.385 | -0.444 | ss_125 |
| ff | 2 | -0.300 | -0.224 | ff_n40 |
