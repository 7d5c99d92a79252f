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

Where the two devices of a strip differ in width, the wider one keeps its full width for 0.25 um past its gate (poly.7), and the gap between the series gates grows from 0.25 to 0.33 um so that the step also keeps its distance from the narrower gate. The signed-off design has equal widths in each strip, so only the quarter-width fault draws such a step.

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
| every id_w value multiplied by 1e6 on reading | nantic/table.tcl | the sizer's prediction check (`make prediction`) |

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
