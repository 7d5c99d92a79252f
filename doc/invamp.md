# Amplifier on SKY130

The amplifier is the degenerated tri-state inverter of *The Fully Differential Sigma Delta Modulator for Biomedical Audio Front-End Circuit*, section 4.3 and figure 4-7, split into parallel slices so that its degeneration becomes a 3-bit trim. In the integrator it is auto-zeroed, so it always works at its own trip point with IN tied to OUT, and it needs no bias circuit.

Every finger is a complete tri-state inverter of four devices: Mbp from VDD to the source of the input pMOS Mp, and Mbn from the source of the input nMOS Mn to VSS. The degeneration devices are also the enable switches. With the gate of Mbn at VDD and the gate of Mbp at VSS a finger conducts and is degenerated, and with the gates reversed it is off and only loads IN and OUT with its capacitance. Each finger has its own floating source nodes, so a disabled finger draws no current.

A slice is a group of fingers that share one enable pair. The base slice is always on. Seven trim slices are enabled by a thermometer decode of TRIM2..0, so code c enables the base and trim slices 1 to c, and every step adds exactly one slice. The decoder and the inverters that make the pMOS gate drives are static CMOS gates drawn inside the cell.

| port | direction | description |
|---|---|---|
| IN | input | inverter input, the virtual ground in the integrator |
| OUT | output | inverter output |
| TRIM0, TRIM1, TRIM2 | input | trim code, binary, TRIM2 is the MSB. The cell does not choose its code. The system sets the code for the die's temperature and supply and sets it again when either moves, since one code held over temperature misses the ugf row at -40 C and the current row at 125 C at every process (doc/sizer.md, One code per die). |
| VDD, VSS | supply | 1.8 V |

## Sizes

The sizer (doc/sizer.md) chooses the sizes from the gm/ID tables and the specification, and `make size` writes them into build/sky130/invamp_sizes.dict, together with the load, Cs and Cf of designs/invamp.tcl that it sized the trim for. designs/invamp.tcl holds the choices it searches and the fixed sizes. When the design source holds another load or capacitor than the sizes, the emitter, the layout generator and every bench of bench/run.tcl stop with a message that names the entry and asks for `make size` (tests/invamp_sizes.test). The emitter (nantic/emit.tcl) writes the netlist from the sized design and the Magic generator (layout/invamp.tcl with layout/decoder.tcl) draws the layout from the same dict of drawn sizes.

| device | kit device | W per finger (um) | L (um) |
|---|---|---|---|
| Mbp | pfet_01v8 | 5.1 | 0.15 |
| Mp | pfet_01v8 | 5.1 | 0.5 |
| Mn | nfet_01v8 | 1.7 | 0.5 |
| Mbn | nfet_01v8 | 1.7 | 0.15 |
| decoder nMOS | nfet_01v8 | 0.42 | 0.15 |
| decoder pMOS | pfet_01v8 | 0.84 | 0.15 |

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| fingers enabled | 3 | 4 | 5 | 6 | 8 | 9 | 12 | 15 |
| step to the next code | 1.33 | 1.25 | 1.20 | 1.33 | 1.13 | 1.33 | 1.25 | |

The pMOS is three times as wide as the nMOS. Until commit 810e996 it was 2.5 times (4.25 um), when the sizer read the narrow nMOS from 5 um tables and so saw it stronger than it is (doc/sizer.md). The input nMOS finger is 1.7 um wide so that the quarter-width fault still lands on a model bin of nfet_01v8 (0.42 um is the narrowest). Narrower fingers would make that fault crash ngspice rather than fail a row.

### First-cut sweep

Before the sizer existed, a schematic sweep (designs/sweep_invamp.tcl) set the first sizes, and it still serves as a cross-check of the windows. It scales one finger family (input L of 0.5 um, pMOS three times the nMOS, degeneration at the minimum length) in width, keeps the rest of a 25.5 um array present but disabled, and measures the loop gain with the same probe as the ac bench. Both the unity-gain frequency and the current scale with the enabled width, so two widths give each corner's window, the range of nMOS width that meets both 25.6 MHz and 60 uA. `tclsh designs/sweep_invamp.tcl sky130 build/sweep` printed the table below in 85 s.

| corner | W for 25.6 MHz (um) | W for 60 uA (um) | window |
|---|---|---|---|
| tt_27 | 6.07 | 18.77 | 3.09 |
| tt_n40 | 14.28 | 69.35 | 4.86 |
| tt_125 | 4.00 | 7.30 | 1.83 |
| ss_n40 | 19.36 | 97.68 | 5.05 |
| ss_27 | 7.26 | 23.63 | 3.25 |
| ss_125 | 4.46 | 8.52 | 1.91 |
| ff_n40 | 10.71 | 49.81 | 4.65 |
| ff_27 | 5.13 | 15.05 | 2.93 |
| ff_125 | 3.66 | 6.33 | 1.73 |

The hot corners bind. Their windows are 1.7 to 1.9 wide and sit between 3.7 and 8.5 um, so the base slice of three fingers (5.1 um) falls inside the ff_125 and tt_125 windows, and the steps stay well below the narrowest window. The top of the ladder has to clear ss_n40. The gain is 39 to 44 dB at every corner, so the input length stays at 0.5 um rather than trading gain for gate capacitance.

## Layout

The layout is 54.5 um by 18.8 um. The fingers stand in one row, with the pMOS strip above the nMOS strip and the input gate poly running through both, and neighbouring fingers are mirrored so that they share their supply and output contacts. The sizer orders the fingers along the row: the pairs of every slice stand mirrored about the centre, and the one odd finger of each odd slice sits in the middle block, the largest slices nearest the centre. The base slice is then exactly on the centre of the row, slices 6 and 7 within a third of a finger pitch, slice 4 exactly, and the single-finger slices 1, 2, 3 and 5 two or three finger pitches (2.6 to 3.9 um) away from it.

Where the two devices of a strip differ in width, the wider one keeps its full width for 0.25 um past its gate (poly.7), and the gap between the series gates grows from 0.25 to 0.33 um so that the step also keeps its distance from the narrower gate. The signed-off design has equal widths in each strip, so only the quarter-width fault draws such a step.

| position | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slice | 4 | 7 | 6 | 0 | 3 | 1 | 6 | 0 | 7 | 2 | 5 | 0 | 6 | 7 | 4 |

OUT is a metal2 bus fed by a metal1 strap down every output contact column, IN is a metal2 bus over a poly bus that joins all input gates and is contacted at every supply column. The enable gates are contacted above the pMOS strip and below the nMOS strip, and reach their slice's metal1 track through local interconnect. An n-tap strip under the VDD rail and a p-tap strip under the VSS rail run along the whole row, so every finger, and so every slice, has its own well and substrate ties. The decoder sits to the left between the two track bundles, as a row of NOR, NAND and inverter gates with its own tap strips. All ports are labelled on metal in the top cell.

## Sign-off

The figures below come from `signoff run signoff/invamp_sky130.toml` at commit 810e996, the design re-sized on the finger tables, which ended in SIGNOFF PASS. DRC (Magic's full rules and the kit's KLayout deck), LVS (123 devices and 7 ports), extraction with wire resistance (333 fF and 2,977 resistors of wiring), the LEF abstract and the rebuilt views passed, and the three planted faults were caught. Every row is judged on the extracted netlist, at the nine corners of the limits file and at the kit's skewed corners sf and fs at -40, 27 and 125 C, which our configuration adds. The tables were printed by `tclsh tools/corner_table.tcl build/signoff/invamp_sky130 signoff/invamp_sky130.limits.toml` on that run's folder, and the code is the one that the ac bench chose by simulating all eight codes at the corner. A margin is the distance to the limit as a share of the limit.

| corner | code | ac.gain_db (dB) | margin | ac.ugf_mhz (MHz) | margin | ac.pm_deg (deg) | margin | ac.idd_ua (uA) | margin |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 3 | 41.92 | +39.7 % | 40.47 | +58.1 % | 89.72 | +49.5 % | 31.51 | +47.5 % |
| ss_n40 | 7 | 43.57 | +45.2 % | 29.97 | +17.1 % | 89 | +48.3 % | 14.32 | +76.1 % |
| ss_27 | 4 | 42.47 | +41.6 % | 43.94 | +71.6 % | 89.52 | +49.2 % | 32.2 | +46.3 % |
| ss_125 | 1 | 39.92 | +33.1 % | 36.29 | +41.7 % | 89.97 | +50.0 % | 45.56 | +24.1 % |
| tt_n40 | 7 | 43.24 | +44.1 % | 42.26 | +65.1 % | 88.91 | +48.2 % | 21.17 | +64.7 % |
| tt_125 | 0 | 39.31 | +31.0 % | 30.88 | +20.6 % | 90.07 | +50.1 % | 41.07 | +31.6 % |
| ff_n40 | 7 | 42.81 | +42.7 % | 57.91 | +126.2 % | 88.8 | +48.0 % | 30.75 | +48.8 % |
| ff_27 | 2 | 41.33 | +37.8 % | 40.69 | +58.9 % | 89.82 | +49.7 % | 33.84 | +43.6 % |
| ff_125 | 0 | 38.7 | +29.0 % | 34.75 | +35.8 % | 90.11 | +50.2 % | 49.62 | +17.3 % |
| sf_n40 | 7 | 43.18 | +43.9 % | 36.84 | +43.9 % | 88.96 | +48.3 % | 18.02 | +70.0 % |
| sf_27 | 4 | 41.93 | +39.8 % | 49.88 | +94.8 % | 89.51 | +49.2 % | 37.89 | +36.8 % |
| sf_125 | 1 | 39.34 | +31.1 % | 39.57 | +54.6 % | 89.99 | +50.0 % | 51.22 | +14.6 % |
| fs_n40 | 7 | 43.27 | +44.2 % | 48.09 | +87.9 % | 88.85 | +48.1 % | 24.71 | +58.8 % |
| fs_27 | 3 | 41.89 | +39.6 % | 43.19 | +68.7 % | 89.7 | +49.5 % | 34.75 | +42.1 % |
| fs_125 | 0 | 39.25 | +30.8 % | 31.91 | +24.6 % | 90.07 | +50.1 % | 44.04 | +26.6 % |

The rows that the trim steers are closest at the ends of the ladder: ss_n40 keeps 17.1 % in ugf at the top code, ff_125 keeps 17.3 % in current at code 0 and tt_125 20.6 % in ugf. The phase margin stays near 90 degrees, because the 3 pF load sets the only pole below the unity-gain frequency. The sizer's predicted GBW lies within 0.03 to 1.1 % of the simulated one at the nine tabulated corners and it predicts the chosen code at all nine (doc/sizer.md), against 1.0 to 9.6 % and four codes one too low with the 5 um tables. The design before the finger tables (Wp = 4.25 um, sign-off at commit e1a4f09) met every row too, with 11.2 % of ugf at ss_n40 and 16.4 % of current at tt_125.

At the skewed corners the least margins are 24.6 % in ugf at fs_125 (code 0) and 14.6 % in current at sf_125 (code 1). The tables hold no sf or fs corner, so the ac bench prints no prediction there and the sign-off notes gbw_prediction as not measured at those six corners. The ladder is placed on the nine tabulated corners and judged at the skewed ones by this run. It holds because at every code the ugf and the current of sf and fs lie between those of ss and ff at the same temperature, so the window of a skewed corner lies inside the span that the locked corners already need.

Dies between the simulated temperatures are covered by two rows of our own configuration, which run the ac bench at 0 C and 75 C at one corner of every process, because the corners of a process differ only in temperature there (`tclsh tools/corner_table.tcl -where "*temp=*" build/signoff/invamp_sky130 signoff/invamp_sky130.toml ugf_mid_temperature supply_current_mid_temperature`). The sizer scores these points too (doc/sizer.md).

| corner | code | ac.ugf_mhz (MHz) | margin | ac.idd_ua (uA) | margin |
|---|---|---|---|---|---|
| tt_27 temp=0 | 5 | 47.12 | +84.0 % | 30.83 | +48.6 % |
| tt_27 temp=75 | 1 | 35.32 | +38.0 % | 36.51 | +39.1 % |
| ss_27 temp=0 | 6 | 48.67 | +90.1 % | 30.16 | +49.7 % |
| ss_27 temp=75 | 2 | 37.89 | +48.0 % | 36.84 | +38.6 % |
| ff_27 temp=0 | 4 | 52.52 | +105.1 % | 36.71 | +38.8 % |
| ff_27 temp=75 | 1 | 40.59 | +58.6 % | 44.86 | +25.2 % |
| sf_27 temp=0 | 5 | 42.98 | +67.9 % | 27.27 | +54.6 % |
| sf_27 temp=75 | 2 | 41.91 | +63.7 % | 42.16 | +29.7 % |
| fs_27 temp=0 | 4 | 45.82 | +79.0 % | 30.82 | +48.6 % |
| fs_27 temp=75 | 1 | 36.9 | +44.1 % | 39.39 | +34.3 % |

The mc bench repeats the ac bench at 40 mismatch samples at tt_27, each with its own eight-code search. Every sample met every ac row at its chosen code (all 40 chose code 3), and the unity-gain frequency ranged from 39.44 to 41.63 MHz. A sample whose chosen code missed the gain, phase margin or current row would print ugf_mhz = 0 and fail mc_ugf. `make mc` runs 500 samples at each of the tightest corners. doc/datasheet_sky130.md gives a run of 100 samples a corner on this design (`tclsh tools/mc.tcl run` with 2 chunks of 50 at commit 9bbe823), in which every sample met every ac row and all samples of a corner chose the same code, and its Pelgrom check at tt_27.

| fault | planted in | caught by |
|---|---|---|
| input nMOS at a quarter of its width | nantic/emit.tcl, after the sizes are read, so netlist and layout both get it | spec:ugf, 13.59 MHz at ss_n40 at code 7 (commit 810e996) |
| OUT shorted to IN by a metal2 strap | layout/invamp.tcl | lvs, the ports IN and OUT are shorted |
| every id_w value multiplied by 1e6 on reading | nantic/table.tcl | the sizer's prediction check (`make prediction`) |

## Bench cost

The benches were made cheaper before the skewed corners were added. Three changes did it, and none of them moves a figure of the rows. ngspice solves with KLU (`.options klu` in every bench deck), which is several times faster than its default solver on the extracted RC netlist. The eight-code sweep sets the trim sources with `alter` instead of `alterparam` and `reset`, which parsed the 4,000-line netlist again for every code. And the sweep measures its crossing in a band from 1 MHz to 1 GHz on the same frequency points as the full measurement (40 a decade), with the low end of the loop checked at 1 and 10 Hz on the voltage injection alone, since every ac analysis costs an operating point. A loop gain still above 0 dB at the top of the band is a crossing above the band, and one that is above 0 dB at 10 Hz but below it at 1 MHz is a crossing below the band. Both are printed as `ugf above` or `ugf below` with the bound, never as no crossing. Only the chosen code is measured over the whole range, from 1 Hz.

CPU time of one bench at one corner on the extracted netlist of the sign-off run at commit d7b6616, three corners at a time on this 8-core machine, before (commit d7b6616) and after (commit e1a4f09); the mc figure is one sample at tt_27.

| bench | budget | tt_27 before | tt_27 after | ss_n40 before | ss_n40 after | ff_125 before | ff_125 after |
|---|---|---|---|---|---|---|---|
| ac | 10 s | 31.4 s | 6.4 s | 31.7 s | 6.4 s | 31.0 s | 6.2 s |
| settle | 60 s | 254.4 s | 44.5 s | 243.0 s | 42.8 s | 237.5 s | 42.9 s |
| psrr | 20 s | 34.2 s | 7.3 s | 33.5 s | 7.1 s | 33.6 s | 6.9 s |
| mc, one sample | 10 s | 30.7 s | 6.8 s | | | | |

The slowest ac bench is at ff_n40, 7.9 s after, where the operating point takes about three times the iterations of tt_27. The whole sign-off took 11 min 45 s and 76 CPU-minutes at nine corners before (commit d7b6616), and 4 min 31 s and 24 CPU-minutes at fifteen corners after.

Every figure of the ac, psrr and mc benches is the same to the printed digits at tt_27, ss_n40 and ff_125, and every ac figure and chosen code is the same at all nine locked corners. t_settle_ns moved by at most 0.0011 % and step_v by 0.0006 %. The one figure that moved by more than 1 % is err_nominal_ppm where it is below 1 ppm: 0.0647 to 0.0636 ppm at tt_27 (-1.6 %) and 0.927 to 0.950 ppm at ss_n40 (+2.5 %), while ff_125 moved from 58.16 to 58.19 ppm (+0.07 %). Those two are 23 nV and 330 nV on the output, below the bench's vntol of 1 uV, so they are the solver's noise and KLU draws them differently. No row judges err_nominal_ppm.

| corner | code before | code after | ugf before (MHz) | ugf after (MHz) | t_settle before (ns) | t_settle after (ns) |
|---|---|---|---|---|---|---|
| tt_27 | 4 | 4 | 49.8034 | 49.8034 | 35.9465 | 35.9467 |
| ss_n40 | 7 | 7 | 28.4785 | 28.4785 | 44.9014 | 44.9009 |
| ff_125 | 0 | 0 | 32.0845 | 32.0845 | 55.6754 | 55.6754 |

## Crossings

The crossings study gates nothing. It runs the ac and settle benches on the extracted netlist of the sign-off run at commit e1a4f09, at the code that the ac bench chose at nominal supply, under two kinds of crossing (`make crossings CROSSINGS_RUN=...`, tools/crossings.tcl, commit e1a4f09). The amplifier netlist holds only transistors and its wiring is plain capacitance, so the res and cap model settings alone change nothing. The study scales the load, Cs and Cf instead, by the MIM capacitor corner of the kit (0.89 and 1.115 on sky130, from the 2 fF/um2 area capacitance of its low and high cap corner files), kept in designs/invamp.tcl: slow transistors with low capacitors, and fast transistors with high capacitors. Then it moves the supply by -10 % and +10 % at the cold and hot corners with the code held.

| condition | code | ac.gain_db (dB) | margin | ac.ugf_mhz (MHz) | margin | ac.pm_deg (deg) | margin | ac.idd_ua (uA) | margin | settle.t_settle_ns (ns) | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss n40 cap low | 7 | 43.5 | +45.0 % | 31.68 | +23.7 % | 89.02 | +48.4 % | 13.48 | +77.5 % | 40.37 | +73.1 % |
| ss 27 cap low | 5 | 42.39 | +41.3 % | 51.02 | +99.3 % | 89.43 | +49.0 % | 33.5 | +44.2 % | 35.27 | +76.5 % |
| ss 125 cap low | 1 | 39.86 | +32.9 % | 37.37 | +46.0 % | 89.99 | +50.0 % | 41.78 | +30.4 % | 47.09 | +68.6 % |
| ff n40 cap high | 7 | 42.71 | +42.4 % | 49.55 | +93.5 % | 89.13 | +48.5 % | 28.95 | +51.8 % | 32.43 | +78.4 % |
| ff 27 cap high | 3 | 41.26 | +37.5 % | 40.64 | +58.7 % | 89.87 | +49.8 % | 37.5 | +37.5 % | 43.66 | +70.9 % |
| ff 125 cap high | 0 | 38.66 | +28.9 % | 28.92 | +13.0 % | 90.27 | +50.4 % | 45.62 | +24.0 % | 61.15 | +59.2 % |
| ss n40 vdd 0.9 | 7 | 42.99 | +43.3 % | 3.981 | -84.4 % | 89.59 | +49.3 % | 1.662 | +97.2 % | failed | |
| ss n40 vdd 1.1 | 7 | 43.03 | +43.4 % | 102.4 | +300.1 % | 88.67 | +47.8 % | 71.08 | -18.5 % | 16.12 | +89.3 % |
| tt n40 vdd 0.9 | 7 | 42.77 | +42.6 % | 6.077 | -76.3 % | 89.53 | +49.2 % | 2.566 | +95.7 % | 233.9 | -55.9 % |
| tt n40 vdd 1.1 | 7 | 42.44 | +41.5 % | 124 | +384.2 % | 88.59 | +47.7 % | 93.74 | -56.2 % | 13.93 | +90.7 % |
| ff n40 vdd 0.9 | 7 | 42.52 | +41.7 % | 9.238 | -63.9 % | 89.46 | +49.1 % | 3.952 | +93.4 % | 160 | -6.7 % |
| ff n40 vdd 1.1 | 7 | 41.83 | +39.4 % | 147 | +474.4 % | 88.51 | +47.5 % | 121.2 | -102.0 % | 12.02 | +92.0 % |
| ss 125 vdd 0.9 | 1 | 40.97 | +36.6 % | 19.51 | -23.8 % | 90.05 | +50.1 % | 17.78 | +70.4 % | 89.12 | +40.6 % |
| ss 125 vdd 1.1 | 1 | 38.53 | +28.4 % | 46.03 | +79.8 % | 90.09 | +50.2 % | 78.2 | -30.3 % | 37.52 | +75.0 % |
| tt 125 vdd 0.9 | 1 | 40.43 | +34.8 % | 23.19 | -9.4 % | 90.04 | +50.1 % | 22.42 | +62.6 % | 75.85 | +49.4 % |
| tt 125 vdd 1.1 | 1 | 37.95 | +26.5 % | 50.61 | +97.7 % | 90.09 | +50.1 % | 90.66 | -51.1 % | 33.66 | +77.6 % |
| ff 125 vdd 0.9 | 0 | 39.85 | +32.8 % | 20.59 | -19.6 % | 90.24 | +50.4 % | 21.59 | +64.0 % | 87.5 | +41.7 % |
| ff 125 vdd 1.1 | 0 | 37.37 | +24.6 % | 41.9 | +63.7 % | 90.25 | +50.4 % | 79.6 | -32.7 % | 41.57 | +72.3 % |

Every row holds under the capacitor crossings. The closest is the one that matters most, fast hot transistors against high capacitors: ff_125 with 1.115 times the load, Cs and Cf keeps 28.92 MHz (+13.0 %) and settles in 61.2 ns.

The supply crossings miss, and badly, because the self-biased inverter's current follows its supply steeply while the code is held. At -40 C the current nearly doubles for +10 % of supply (ss_n40 from 13.5 to 71.1 uA, ff_n40 to 121 uA) and the ugf falls by a factor of 3 to 7 for -10 % (tt_n40 6.1 MHz, ss_n40 4.0 MHz, where the settle bench fails its charge balance because the integrator no longer completes its step). At 125 C the misses are smaller but still every one: the ugf falls to 19.5 to 23.2 MHz at -10 % and the current rises to 78 to 91 uA at +10 %. So a code chosen at one supply does not carry over to a supply 10 % away. The trim must be chosen at the supply the modulator runs at (for example at power-up, and again whenever the temperature or the supply has moved), or the supply held well inside 10 % by its regulator. At -40 C the ladder is already at its top code, so 10 % under 1.8 V no code meets the ugf row (3.98 MHz at ss_n40 and 6.08 MHz at tt_n40 with code 7). The rows are met at 1.8 V only, and no supply tolerance is claimed. These misses are findings of the study, not rows of the specification, which holds its corners at 1.8 V.

## Benches

Every bench is a command bench of signoff, `tclsh bench/run.tcl NAME LIMITS`, and starts with the same eight-code sweep at its corner or mismatch sample on the netlist that signoff hands it, picks the code with the trim procedure (nantic/trim.tcl) against the ugf and current rows of LIMITS and simulates that code again. The kit comes from LIMITS too, and the load, Cs and Cf from designs/invamp.tcl. A code whose loop gain never reaches 0 dB is printed as `no crossing` in the sweep and ranks below every code that crosses.

| bench | what it does | figures |
|---|---|---|
| ac | loop gain in unity feedback at the trip point, broken by a double-injection probe, the load at OUT | gain_db, ugf_mhz, pm_deg, idd_ua, trim_code, trim_code_pred, gbw_pred_err_pct |
| mc | ac at one mismatch sample; ugf_mhz is printed as 0 when the chosen code misses the gain, phase margin or current row | ugf_mhz, trim_code, gain_db, pm_deg, idd_ua |
| psrr | open-loop gain from VDD and from VSS to OUT against the open-loop input gain at 1 kHz, the worse of the two, and the same input gain against the supply gain of the self-biased amplifier | psrr_1k_db, psrr_selfbias_db |
| settle | the integrator of the thesis, section 4.2, around the amplifier, driven by four ideal non-overlapping phases | t_settle_ns, err_nominal_ppm |

The settle bench draws both halves of the integrator with the shared amplifier (Cs = 0.6 pF, Cf = 3 pF, 3 pF at OUT), with kit transmission gates as switches. In the reset phase a switch ties IN to OUT, so the amplifier is auto-zeroed while Cs samples the input and Cf holds its charge, and in the integrating phase Cs moves to VDD/2 and Cf closes the loop. Two frames charge Cf, then a step of 0.5 VDD is applied and the integrating phase is held for 400 ns. The settling time runs from the 50 % point of the integrating edge to the last exit from a band of 0.1 % of the output step, taken from the reset level to the value at the end of the held phase. The measure was checked on an RC network, where it gave 69.08 ns against tau ln 1000 = 69.08 ns for tau = 10 ns and twice that for a doubled tau (tests/settle.test).

In the same run as the tables above:

| corner | code | t_settle_ns | err_nominal_ppm | psrr_1k_db | psrr_selfbias_db |
|---|---|---|---|---|---|
| tt_n40 | 7 | 37.9 | 0.493 | 5.44 | 48.6 |
| tt_27 | 4 | 35.9 | 0.0647 | 5.20 | 47.1 |
| tt_125 | 1 | 45.8 | 94.7 | 5.26 | 44.6 |
| ss_n40 | 7 | 44.9 | 0.927 | 5.45 | 49.0 |
| ss_27 | 5 | 38.9 | 0.277 | 5.23 | 47.7 |
| ss_125 | 1 | 52.0 | 271 | 5.28 | 45.2 |
| ff_n40 | 7 | 29.6 | 0.564 | 5.41 | 48.2 |
| ff_27 | 3 | 39.8 | 19 | 5.17 | 46.5 |
| ff_125 | 0 | 55.7 | 58.2 | 5.23 | 44.0 |

Settling takes 30 to 56 ns against the 150 ns row. A first estimate with the transconductance that puts 25.6 MHz on a bare 3 pF node (483 uS), beta = 0.75 and 3.75 pF gives 72 ns, and the trimmed amplifier has more than that at most corners. The supply rejection of the plain inverter is 5.2 to 5.4 dB, far from the 40 dB stretch row, as expected when the supply drives the pMOS source directly, and against the self-biased supply gain it is 44 to 49 dB. In the modulator the supply rejection comes from auto-zeroing, which a later integrator study measures.

### The settling band

The band is 0.1 % of the output step from the reset level to the value at the end of the held phase, 0.351 V at ss_n40. In reset OUT sits at the trip point, so at the integrating edge it must carry the stored state as well, and the state increment of a frame (0.5 VDD x Cs/Cf = 0.18 V) is only about half of that step. A band of 0.1 % of the increment would take ln 1950 = 7.6 time constants instead of 6.9, about 4 ns more at ss_n40.

### Hand calculation at ss_n40

We compared the bench at ss_n40, code 7, with a single-pole estimate of the same integrator. The amplifier figures come from ngspice operating-point and ac runs of the extracted netlist of the sign-off run at commit d7b6616, at the trip point of that corner and code.

| quantity | value |
|---|---|
| Cin (gate capacitance at IN) | 239 fF |
| Cout (drain capacitance at OUT) | 57 fF |
| node capacitance of the ac bench | 3.193 pF |
| Gm = 2 pi x 28.48 MHz x 3.193 pF | 571 uS |
| beta = Cf / (Cf + Cs + Cin) | 0.782 |
| CL + Cf (Cs + Cin) / (Cf + Cs + Cin) | 3.71 pF |
| tau | 8.3 ns |
| 6.91 tau | 57 ns |

The bench gives 44.9 ns, 28 % less, and the tail of its waveform has a time constant of 6.6 ns (6.91 tau = 45.6 ns). The difference is the feedback switch. At ss_n40 it has 2.7 kOhm at the final output level of 1.044 V, which partly separates Cf from OUT and makes the loop second order, with its slow pole near 6.7 ns. A small step on the frozen integrating phase gives a time constant of 6.5 ns with the kit switches and 7.9 ns with 1 Ohm switches, within 5 % of the 8.3 ns of the estimate.

### Creep at the hot corners

At the hot corners with the lowest codes the output still moves by 60 to 270 ppm of the step between 88 ns after the edge and the end of the held phase, which sets err_nominal_ppm there. The cause is the disabled fingers of the amplifier. The source node of the input pMOS of a disabled finger floats between the input device and its off degeneration device. At the integrating edge IN drops by about 0.3 V, and at 125 C the disabled input pMOS conducts enough to pull that node down by about 0.1 V into OUT. The node then recharges from VDD with a time constant of about 130 ns, and as it rises it returns charge to IN through the gate capacitance of the input device, which the loop moves onto Cf.

We found this by running the settle decks of the sign-off run at commit d7b6616 in ngspice with a 0 V source in series with the gate of every input finger and with every switch terminal on IN, and by integrating those currents from 88 ns after the edge to the end of the held phase. The charge from the disabled fingers, divided by Cf, accounts for the creep:

| corner | code | creep of OUT (uV) | charge from disabled fingers / Cf (uV) | charge through open switches on IN / Cf (uV) |
|---|---|---|---|---|
| ss_125 | 1 | 96.4 | 97.9 | 5.2 |
| tt_125 | 1 | 33.9 | 29.3 | 5.4 |
| ff_125 | 0 | 20.8 | 18.5 | 5.4 |
| ff_27 | 3 | 6.9 | 6.9 | 0.0 |

At ss_125 the disabled fingers deliver 0.294 fC, 0.94 nA on average. Variants of the same deck agree. With every switch replaced by an ideal one the creep is 96.8 uV, with the 11 disabled fingers removed from the netlist it is 3.2 uV, with reltol = 1e-6 and a 0.05 ns step it is 96.4 uV, and at 27 C OUT moves less than 1 uV after 160 ns. So the creep is the circuit, not the bench.

In the modulator the integrating phase ends about 90 ns after its edge, and the rest of that charge arrives in the reset phase, where the auto-zero loop absorbs it. The state is left about 96 uV off at ss_125 for a 0.5 VDD input step, which is 270 ppm of the output step, 0.27 of the 0.1 % band and 0.48 mV referred to the input. That is 7 times smaller than the finite-gain leak (Cs/Cf)/A of 0.2 % at that corner and code. The error does not scale with the step (47 uV for a 0.25 VDD step, where a linear error would give 72 uV), so it acts as distortion rather than as a gain error, and it belongs in the distortion budget of the modulator study. Switch leakage costs the idle half's Cf about 5 uV per frame.

## Hand-over views

| view | file | made by | checked by |
|---|---|---|---|
| LEF abstract | views/sky130/invamp.lef | layout/invamp.tcl (Magic `lef write -hide`) | signoff lef and rebuilt |
| xschem symbol | views/sky130/invamp.sym | tools/symbol.tcl | tests/symbol.test (xschem writes the pins in the subcircuit's order), signoff rebuilt |
| Verilog-A model | views/sky130/invamp.va | tools/veriloga.tcl, from the netlist at tt_27 | tests/veriloga.test (OpenVAF compiles it; at code 4 its loop gain matches the netlist within 0.01 % in ugf), signoff rebuilt |
| datasheet | doc/datasheet_sky130.md | tools/datasheet.tcl, from the sign-off run | |

The Verilog-A model is small-signal only. It holds gm, output resistance, input, output and feedthrough capacitance, trip voltage and supply current for each code at tt_27, and it has no clipping and no supply rejection.

## Open items

The psrr row is a stretch row and stays unmet, because a plain inverter rejects its supply by only about 5 dB. The SG13G2 amplifier is not in sign-off yet, so it has no views or datasheet.
