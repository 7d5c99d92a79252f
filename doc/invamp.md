# Amplifier on SKY130

The amplifier is the degenerated tri-state inverter of *The Fully Differential Sigma Delta Modulator for Biomedical Audio Front-End Circuit*, section 4.3 and figure 4-7, split into parallel slices so that its degeneration becomes a 3-bit trim. In the integrator it is auto-zeroed, so it always works at its own trip point with IN tied to OUT, and it needs no bias circuit.

Every finger is a complete tri-state inverter of four devices: Mbp from VDD to the source of the input pMOS Mp, and Mbn from the source of the input nMOS Mn to VSS. The degeneration devices are also the enable switches. With the gate of Mbn at VDD and the gate of Mbp at VSS a finger conducts and is degenerated, and with the gates reversed it is off and only loads IN and OUT with its capacitance. Each finger has its own floating source nodes, so a disabled finger draws no current.

A slice is a group of fingers that share one enable pair. The base slice is always on. Seven trim slices are enabled by a thermometer decode of TRIM2..0, so code c enables the base and trim slices 1 to c, and every step adds exactly one slice. The decoder and the inverters that make the pMOS gate drives are static CMOS gates drawn inside the cell.

| port | direction | description |
|---|---|---|
| IN | input | inverter input, the virtual ground in the integrator |
| OUT | output | inverter output |
| TRIM0, TRIM1, TRIM2 | input | trim code, binary, TRIM2 is the MSB |
| VDD, VSS | supply | 1.8 V |

## Sizes

The sizer (doc/sizer.md) chooses the sizes from the gm/ID tables and the specification, and `make size` writes them into build/sky130/invamp_sizes.dict. designs/invamp.tcl holds the choices it searches and the fixed sizes. The emitter (nantic/emit.tcl) writes the netlist from the sized design and the Magic generator (layout/invamp.tcl with layout/decoder.tcl) draws the layout from the same dict of drawn sizes.

| device | kit device | W per finger (um) | L (um) |
|---|---|---|---|
| Mbp | pfet_01v8 | 4.25 | 0.15 |
| Mp | pfet_01v8 | 4.25 | 0.5 |
| Mn | nfet_01v8 | 1.7 | 0.5 |
| Mbn | nfet_01v8 | 1.7 | 0.15 |
| decoder nMOS | nfet_01v8 | 0.42 | 0.15 |
| decoder pMOS | pfet_01v8 | 0.84 | 0.15 |

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| fingers enabled | 3 | 4 | 5 | 6 | 8 | 9 | 12 | 15 |
| step to the next code | 1.33 | 1.25 | 1.20 | 1.33 | 1.13 | 1.33 | 1.25 | |

The input nMOS finger is 1.7 um wide so that the quarter-width fault still lands on a model bin of nfet_01v8 (0.42 um is the narrowest). Narrower fingers would make that fault crash ngspice rather than fail a row.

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

The layout is 54.5 um by 18.0 um. The fingers stand in one row, with the pMOS strip above the nMOS strip and the input gate poly running through both, and neighbouring fingers are mirrored so that they share their supply and output contacts. The sizer orders the fingers along the row: the pairs of every slice stand mirrored about the centre, and the one odd finger of each odd slice sits in the middle block, the largest slices nearest the centre. The base slice is then exactly on the centre of the row, slices 6 and 7 within a third of a finger pitch, slice 4 exactly, and the single-finger slices 1, 2, 3 and 5 two or three finger pitches (2.6 to 3.9 um) away from it.

| position | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slice | 4 | 7 | 6 | 0 | 3 | 1 | 6 | 0 | 7 | 2 | 5 | 0 | 6 | 7 | 4 |

OUT is a metal2 bus fed by a metal1 strap down every output contact column, IN is a metal2 bus over a poly bus that joins all input gates and is contacted at every supply column. The enable gates are contacted above the pMOS strip and below the nMOS strip, and reach their slice's metal1 track through local interconnect. An n-tap strip under the VDD rail and a p-tap strip under the VSS rail run along the whole row, so every finger, and so every slice, has its own well and substrate ties. The decoder sits to the left between the two track bundles, as a row of NOR, NAND and inverter gates with its own tap strips. All ports are labelled on metal in the top cell.

## Sign-off

The figures below come from `signoff run signoff/invamp_sky130.toml` at commit 2828232, which ended in SIGNOFF PASS. DRC (Magic's full rules and the kit's KLayout deck), LVS (116 devices and 7 ports), extraction with wire resistance (215 fF and 2,642 resistors of wiring), the LEF abstract and the rebuilt views passed, and the three planted faults were caught. Every row is judged on the extracted netlist. The tables were printed by `tclsh tools/corner_table.tcl build/signoff/invamp_sky130 signoff/invamp_sky130.limits.toml` on that run's folder, and the code is the one that the ac bench chose by simulating all eight codes at the corner. A margin is the distance to the limit as a share of the limit.

| corner | code | ac.gain_db (dB) | margin | ac.ugf_mhz (MHz) | margin | ac.pm_deg (deg) | margin | ac.idd_ua (uA) | margin |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 4 | 41.84 | +39.5 % | 49.8 | +94.5 % | 89.61 | +49.3 % | 38.88 | +35.2 % |
| ss_n40 | 7 | 43.5 | +45.0 % | 28.48 | +11.2 % | 89.15 | +48.6 % | 13.48 | +77.5 % |
| ss_27 | 5 | 42.39 | +41.3 % | 45.78 | +78.8 % | 89.53 | +49.2 % | 33.5 | +44.2 % |
| ss_125 | 1 | 39.86 | +32.9 % | 33.48 | +30.8 % | 90.05 | +50.1 % | 41.78 | +30.4 % |
| tt_n40 | 7 | 43.15 | +43.8 % | 40.08 | +56.6 % | 89.07 | +48.5 % | 19.94 | +66.8 % |
| tt_125 | 1 | 39.27 | +30.9 % | 37.83 | +47.8 % | 90.04 | +50.1 % | 50.13 | +16.4 % |
| ff_n40 | 7 | 42.71 | +42.4 % | 54.78 | +114.0 % | 88.99 | +48.3 % | 28.95 | +51.8 % |
| ff_27 | 3 | 41.26 | +37.5 % | 45.04 | +75.9 % | 89.8 | +49.7 % | 37.5 | +37.5 % |
| ff_125 | 0 | 38.66 | +28.9 % | 32.08 | +25.3 % | 90.21 | +50.3 % | 45.62 | +24.0 % |

The rows that the trim steers are closest at the ends of the ladder: ss_n40 keeps 11.2 % in ugf at the top code, tt_125 keeps 16.4 % in current and ff_125 24.0 %. The phase margin stays near 90 degrees, because the 3 pF load sets the only pole below the unity-gain frequency. The sizer's predicted GBW lies 1.0 to 9.6 % above the simulated one (doc/sizer.md), within the 15 % of the gbw_prediction stretch row.

Dies between the simulated temperatures are covered by two rows of our own configuration, which run the ac bench at 0 C and 75 C at every process corner (`tclsh tools/corner_table.tcl -where "*_27 temp=*" build/signoff/invamp_sky130 signoff/invamp_sky130.toml ugf_mid_temperature supply_current_mid_temperature`; the other corners of a process give the same figures).

| corner | code | ac.ugf_mhz (MHz) | margin | ac.idd_ua (uA) | margin |
|---|---|---|---|---|---|
| tt_27 temp=0 | 5 | 44.04 | +72.0 % | 28.69 | +52.2 % |
| tt_27 temp=75 | 2 | 40.68 | +58.9 % | 41.96 | +30.1 % |
| ss_27 temp=0 | 6 | 45.58 | +78.1 % | 28.07 | +53.2 % |
| ss_27 temp=75 | 3 | 41.81 | +63.3 % | 40.59 | +32.3 % |
| ff_27 temp=0 | 4 | 49.01 | +91.4 % | 34.15 | +43.1 % |
| ff_27 temp=75 | 1 | 37.53 | +46.6 % | 41.28 | +31.2 % |

The mc bench repeats the ac bench at 40 mismatch samples at tt_27, each with its own eight-code search. Every sample met every ac row at its chosen code (38 chose code 4 and 2 chose code 3), and the unity-gain frequency ranged from 38.43 to 50.56 MHz. A sample whose chosen code missed the gain, phase margin or current row would print ugf_mhz = 0 and fail mc_ugf.

| fault | planted in | caught by |
|---|---|---|
| input nMOS at a quarter of its width | nantic/emit.tcl, after the sizes are read, so netlist and layout both get it | spec:ugf, 13.0 MHz at ss_n40 at code 7 |
| OUT shorted to IN by a metal2 strap | layout/invamp.tcl | lvs, the ports IN and OUT are shorted |
| id_w read a million times too large | nantic/table.tcl | the sizer's prediction check (`make prediction`) |

## Benches

Every bench is a command bench of signoff, `tclsh bench/run.tcl NAME`, and starts with the same eight-code sweep at its corner or mismatch sample on the netlist that signoff hands it, picks the code with the trim procedure (nantic/trim.tcl) and simulates that code again.

| bench | what it does | figures |
|---|---|---|
| ac | loop gain in unity feedback at the trip point, broken by a double-injection probe, 3 pF at OUT | gain_db, ugf_mhz, pm_deg, idd_ua, trim_code, trim_code_pred, gbw_pred_err_pct |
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

Settling takes 30 to 56 ns against the 150 ns row, faster than the 72 ns of the plan's estimate, because the trimmed amplifier has more than the least transconductance at most corners. At the hot corners with the lowest codes the output still creeps by 60 to 270 ppm during the held phase, which sets err_nominal_ppm there because that figure is taken against the value at the end of the held phase. We have not found the cause of that creep yet. The supply rejection of the plain inverter is 5.2 to 5.4 dB, far from the 40 dB stretch row, as the plan expected, and against the self-biased supply gain it is 44 to 49 dB. In the modulator the supply rejection comes from auto-zeroing, which a later integrator study measures.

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
