# Sizer

The sizer turns the gm/ID tables and the specification into the sizes and the trim ladder of the amplifier. It encodes the degenerated-inverter gain of *The Fully Differential Sigma Delta Modulator for Biomedical Audio Front-End Circuit*, equations 4.5 to 4.9, the unity-gain bandwidth of equation 4.10 with the node capacitance as the load, and the output swing of equation 4.14. Every small-signal value in those equations comes from the tables at the solved operating point, never from square-law formulas. The code is in nantic/sizer.tcl. `tclsh tools/size.tcl KIT FOLDER ?LIMITS?` sizes for the ugf, current and gain rows of LIMITS, by default the kit's limits file in signoff/, and writes the sizes and the predictions into FOLDER, from which `tclsh tools/emit.tcl KIT FOLDER` writes the netlist. `make size` runs it into build/KIT for both kits.

## Operating point

A finger is solved as the auto-zeroed inverter sees it: IN equals OUT, the nMOS and pMOS branch currents are equal, and each input device carries its degeneration drop at its source, with the body effect. For a trial trip voltage the nMOS drop is found by bisection on the current balance of Mn (VGS = VDS = trip voltage minus drop, VSB = drop) against Mbn (VGS = VDD, VDS = drop), and the pMOS drop likewise from VDD. An outer bisection on the trip voltage then balances the two branch currents. All lookups are in the tables of the corner, interpolated in VGS on ln(id_w).

The amplifier's nMOS is read from tables made at the finger's own width (1.7 um on SKY130, 1 um on SG13G2), and its pMOS from the 5 um tables. The kits give a narrow nMOS much less current per width than a 5 um one, through their width bins and narrow-width terms: at VGS = VDS = 0.7 V and L = 0.5 um the SKY130 nMOS at 1.7 um carries 17 % less at tt_27 and 26 % less at ss_n40, and the SG13G2 nMOS at 1 um and L = 2 um 11 % and 19 % less at 0.6 V. The pMOS fingers (4.25 to 5.1 um on SKY130, 3 um on SG13G2) lie 2 to 6 % above the 5 um tables. With the 5 um tables for both devices the sizer over-predicted the current at every corner, by up to 11.5 % on SKY130 and 12.0 % on SG13G2, both at ss_n40 (the tables under Prediction check). The finger tables follow the design, so `make` builds them like the netlist, into build/KIT/tables with the width in their names (nfet_01v8_w1.7_tt_27.tsv), at the width that designs/invamp.tcl gives. They are not committed, which keeps the committed tables inside their size cap of 12 MB, and the 18 of them take about 2 CPU-minutes. The clock generator's ring model still reads the 5 um tables.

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

For every candidate the sizer predicts all eight codes at all nine corners and scores a ladder by the trim procedure of the ac bench on the predicted results. At each corner it takes the best code's smallest margin, and the ladder's score is the least of these over the corners. Candidates are ranked first by the gain row, then by the number of corners whose best code meets both the ugf and the current row, and only then by the score, so that a corner out of reach does not pull the others down with it. A die between two corners is covered by a second term: the narrowest window seen at any corner must hold a code around every step, which leaves a margin of ln(window / step) / 2, and the score is the smaller of the two. Ladders run from a base of 2 to 5 fingers to a top of 12 to 22, with the steps following t^bend between the ends so that a bend above 1 makes them finer at the bottom, where the hot corners have their narrow windows. The sign-off also holds the ugf and current rows at 0 C and 75 C (the own rows ugf_mid_temperature and supply_current_mid_temperature), where the tables have no corner. The sizer scores the ladder at these points too: for every process it puts a finger between the two table temperatures around each of them, with the currents and transconductances interpolated in their logarithm and the capacitances and gain linearly, and picks a code there as at a corner. The temperatures come from the rows of signoff/invamp_KIT.toml, and the report lists these points after the corners (tt_0 to ss_75). Input length, pMOS ratio and degeneration length are searched jointly, only at tabulated lengths, because the tables are too coarse in L between them. A candidate whose predicted gain misses the gain row only wins when no candidate meets it. When no ladder reaches a positive margin, the sizer still writes its best design, prints the negative margins with their corners (and a negative margin between corners) as NEGATIVE MARGIN and exits normally, so that the weak design fails in sign-off in plain view. The report also warns when a chosen value sits on the least or greatest value of its search range in designs/invamp.tcl, where a wider range might do better, and it says that the phase margin is not predicted; only the ac bench measures it.

tests/sizer.test sizes SKY130 for a specification of its own (tests/cases/sizer/low_power.limits.toml, 18 MHz and 40 uA) into one folder and for the design's specification into another. The two ladders differ (3 to 12 fingers against 3 to 15), every code the sizer picks for the low-power specification meets it, and each emitted netlist holds as many fingers as its own ladder.

## Sized designs

`make size` at commit c4836bb chose, for SKY130, input L = 0.5 um, Wn = 1.7 um and Wp = 4.25 um per finger (a pMOS ratio of 2.5), degeneration L = 0.15 um and the ladder 3, 4, 5, 6, 8, 9, 12, 15 fingers (slices of 3, 1, 1, 1, 2, 1, 3 and 3 fingers). Its least predicted gain is 38.5 dB, the smallest predicted margin at a corner is 0.151 (tt_125, ugf) and the margin for a die between corners is 0.095, set by the narrowest window of 1.61 against the step of 12 to 9 fingers. The input nMOS finger stays at 1.7 um so that a quarter of it is still a legal width for the planted fault.

On SG13G2 the design is the one of the second attempt below: input L = 2 um for the nMOS and 0.5 um for the pMOS, Wn = 1 um, Wp = 3 um, degeneration L = 0.13 um and the ladder 3, 4, 5, 6, 7, 8, 10, 12 fingers. `make size` at commit 6c0ab9c predicts all nine corners met, with a least gain of 32.1 dB and margins of only 0.002 in current at ff_125 and 0.015 at tt_125. The margin between corners is -0.131, because the narrowest window (1.03 at ff_125) is narrower than every step of the ladder. The search in designs/invamp.tcl is narrowed around that design (input L 1 and 2 um for the nMOS, 0.13 to 0.7 um for the pMOS, ratios 2 to 4), which keeps `make` at about 40 s and chooses the same design.

## SG13G2: three attempts

The SG13G2 rows are the hardest of the amplifier. The supply is 1.2 V and the hot fast corner leaves a narrow window between the ugf and current rows. Three attempts were made. The first was judged on the predictions of the sizer, the second and third were simulated on the schematic netlist at every corner of signoff/invamp_sg13g2.toml (the nine locked corners and sf and fs at -40, 27 and 125 C).

| attempt | what changed | least ugf | most current | settling at 125 C | outcome |
|---|---|---|---|---|---|
| 1 (commit 44aa016) | joint search of input L (0.5, 1, 2 um, equal for both devices), pMOS ratio 2 to 4 and degeneration L | predicted -5.4 % at ff_125 | predicted -4.6 % over at ff_125 | not simulated | no candidate meets gain, ugf and current at ff_125 |
| 2 (commit 6c0ab9c) | tables with L = 0.7 um, unequal nMOS and pMOS input lengths, pMOS ratios from 1 to 4 | 27.03 MHz at ff_27 (+5.6 %) | 58.78 uA at ff_125 (+2.0 %) | 228 to 232 ns | every ac and mc row met at 15 corners; settling missed at 125 C; the current at ff 75 C misses by 0.8 % |
| 3 (schematic only) | gates of a disabled trim slice switched off IN and pulled to their rails (42 more devices) | 27.30 MHz at ff_27 (+6.6 %) | 58.74 uA at ff_125 (+2.1 %) | 175 to 378 ns | 1 % more ugf margin, settling worse at 125 C; not adopted |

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

These are the three records in a short form.

1. Joint search of input L, pMOS ratio and degeneration on the 36 first tables (commit 44aa016): no point meets gain, ugf and current at ff_125; Gm/I 8.3 to 9.1 S/A against the 8.9 to 12 S/A that the node needs; best window 1.02 with 27.7 dB of gain.
2. Wider search with L = 0.7 um, unequal input lengths and pMOS ratios from 1 (commit 6c0ab9c): every ac row met on the schematic at 15 corners (least ugf 27.03 MHz, most current 58.78 uA); settling at 125 C 228 to 232 ns against 150 ns; current at ff 75 C 60.47 uA against 60 uA.
3. Gates of disabled slices switched off IN (schematic, on top of 2): least ugf 27.30 MHz, settling at 125 C 175 to 378 ns; not adopted.

After the layout, the extracted netlist of design 2 (doc/invamp_sg13g2.md) keeps every ac row met, with a least ugf of 26.86 MHz at ff_27 and a most current of 58.62 uA at ff_125. The settling miss at 125 C (226.9 to 228.7 ns) turned out to be the leakage of the integrator's switches, not of the amplifier, and switches a quarter as wide meet the row at every corner (43 to 58 ns, doc/invamp_sg13g2.md). The current at ff 75 C (60.28 uA) still misses.

A narrower finger would give the ladder finer steps for the ff 75 C window. With the nMOS finger at 0.6 um (its quarter, 0.15 um, is still the least legal width) `make size` on a copy chose 4 to 12 fingers again (Wp 2.4 um), with a smallest margin at a corner of 0.010 (current at ff_125) and -0.060 between corners. The ladder's steps stay as wide as before, so this was not simulated and not adopted.

## Prediction check

`make prediction` runs `tclsh tools/prediction.tcl KIT` for both kits. At every corner it simulates the code that the sizer picked on the emitted netlist at its trip point (IN tied to OUT) and compares the predicted gm of the input devices, the supply current and the device capacitance on the node with the ngspice operating point, which must agree within 25 %. The operating point sums the same capacitances as the tables (cgg and cdd with their overlaps and junctions) over every input device, enabled or not. The load and the wiring allowance are left out on both sides, because they are the same number there: with 3.06 pF of them beside 0.17 to 0.31 pF of devices, a device capacitance at half or twice its value would move the whole node by less than 10 % and pass. The planted fault id_w_times_million multiplies every id_w value by 1e6 on reading, and the check fails on it, and on SG13G2 the check also catches the quarter-width input nMOS, which no row of the specification can (attempt 2 below). `make prediction` printed the SKY130 rows at commit c4836bb and again at 6c0ab9c, and the SG13G2 rows, for the design of attempt 2, at commit 6c0ab9c:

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

The device capacitance agrees within 5.1 % because the prediction and the operating point add up the same device capacitances, the prediction at the operating point that the tables give. The wiring allowance and the Miller effect of the gate-drain capacitance are judged only through the GBW error of the ac bench below, which compares the predicted unity-gain frequency with the simulated one on the extracted netlist at the code that the simulation chose. The ac bench printed these figures in `signoff run signoff/invamp_sky130.toml` at commit 2828232, and again at commits d7b6616 and c4836bb.

| corner | code chosen | code predicted | GBW error |
|---|---|---|---|
| tt_n40 | 7 | 7 | 6.677 % |
| tt_27 | 4 | 3 | 6.023 % |
| tt_125 | 1 | 0 | 4.657 % |
| ss_n40 | 7 | 7 | 9.574 % |
| ss_27 | 5 | 4 | 8.249 % |
| ss_125 | 1 | 1 | 6.664 % |
| ff_n40 | 7 | 7 | 4.33 % |
| ff_27 | 3 | 2 | 4.292 % |
| ff_125 | 0 | 0 | 1.014 % |

The prediction is high at every corner, by up to 9.6 % at ss_n40, and it picks one code lower than the simulation at four corners (tt_27, tt_125, ss_27, ff_27), where the simulated figures sit near the middle of a window between two codes. The prediction sizes the ladder, and the simulation picks the code.

### Error band

The prediction check also simulates the unity-gain frequency of the picked code with the loop-gain bench of the ac bench on the schematic, so that the sizer's two rows, ugf and current, each have an error against a simulation at every table corner. The largest error of each over the nine corners is the sizer's error band on the kit. `tclsh tools/prediction.tcl KIT --band` writes it into designs/invamp_band.tsv, and `make prediction` fails when a measured error exceeds the recorded band. tools/size.tcl reads the band and prints every corner whose predicted ugf or current margin lies inside it as AT RISK, because the simulation can then miss that row; a kit without a recorded band is reported as UNJUDGED. From the two runs of `tclsh tools/prediction.tcl KIT --band` that wrote designs/invamp_band.tsv, on the netlists that `make` emits at commit d404f94:

| kit | corner | code | ugf pred / sim (MHz) |
|---|---|---|---|
| sky130 | tt_n40 | 7 | 42.76 / 40.94 (+4.4 %) |
| sky130 | tt_27 | 3 | 39.84 / 38.59 (+3.2 %) |
| sky130 | tt_125 | 0 | 29.78 / 29.3 (+1.6 %) |
| sky130 | ff_n40 | 7 | 57.16 / 56.35 (+1.4 %) |
| sky130 | ff_27 | 2 | 39.26 / 38.8 (+1.2 %) |
| sky130 | ff_125 | 0 | 32.41 / 33.01 (-1.8 %) |
| sky130 | ss_n40 | 7 | 31.2 / 28.86 (+8.1 %) |
| sky130 | ss_27 | 4 | 44.18 / 41.76 (+5.8 %) |
| sky130 | ss_125 | 1 | 35.71 / 34.38 (+3.8 %) |
| ihp-sg13g2 | tt_n40 | 1 | 36.75 / 36.1 (+1.8 %) |
| ihp-sg13g2 | tt_27 | 1 | 30.2 / 30.08 (+0.4 %) |
| ihp-sg13g2 | tt_125 | 2 | 29.7 / 30.08 (-1.2 %) |
| ihp-sg13g2 | ff_n40 | 0 | 32.92 / 32.88 (+0.1 %) |
| ihp-sg13g2 | ff_27 | 0 | 26.73 / 27.03 (-1.1 %) |
| ihp-sg13g2 | ff_125 | 1 | 27.47 / 28.33 (-3.0 %) |
| ihp-sg13g2 | ss_n40 | 2 | 37.81 / 36.38 (+3.9 %) |
| ihp-sg13g2 | ss_27 | 2 | 31.54 / 30.89 (+2.1 %) |
| ihp-sg13g2 | ss_125 | 3 | 30.5 / 30.42 (+0.3 %) |

| kit | ugf band | current band |
|---|---|---|
| sky130 | 8.14 % (ss_n40) | 11.51 % (ss_n40) |
| ihp-sg13g2 | 3.92 % (ss_n40) | 11.95 % (ss_n40) |

With these bands the sizer marks no row at risk for the SKY130 specification, and on SG13G2 the current rows of tt_125, ff_n40, ff_125 and ss_125 (margins of +1.49, +9.94, +0.24 and +9.05 % against the band of 11.95 %). At the low-power specification of tests/cases/sizer/low_power.limits.toml on SKY130 it marks the current row of ff_125 (+2.02 %). The band takes the largest error whatever its sign, and the current is over-predicted at most corners, so a current row marked at risk may hold with room in the simulation: the mark says that the prediction alone cannot promise it. The ugf errors on the schematic are smaller than the GBW errors of the ac bench on the extracted netlist above, which carry the wiring. tests/prediction.test checks the band (the largest error in both orders of two corners, whatever its sign), the band file (a kit of its own line, a missing file or kit, a garbled or negative band, two lines for a kit, another kit's line kept on writing) and the risk (a margin just inside and just outside each band, in both orders of two corners, a negative margin and a loop gain without a crossing), and tests/sizer.test that the sizer's report marks exactly the rows whose printed margin lies inside the band, at the design's specification and at one of our own.

## One code per die

`tclsh tools/one_code_study.tcl build/signoff/invamp_sky130 signoff/invamp_sky130.limits.toml` takes the eight-code sweeps of a sign-off run (the table below is from the run at commit d7b6616) and picks one code for all three temperatures of each process corner, as if the die were trimmed once. It fails on SKY130 at every process, as expected, because at a fixed width the current rises 7.9- to 11.5-fold from -40 C to 125 C (the sizing sweep in doc/invamp.md).

| process | code | ugf margin | current margin | worst temperature |
|---|---|---|---|---|
| tt | 3 | -0.437 | -0.221 | tt_n40 |
| ss | 5 | -0.385 | -0.444 | ss_125 |
| ff | 2 | -0.300 | -0.224 | ff_n40 |
