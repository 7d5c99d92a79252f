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

All sizes live in designs/invamp.tcl. The emitter (nantic/emit.tcl) writes the netlist from them and the Magic generator (layout/invamp.tcl with layout/decoder.tcl) draws the layout from the same dict of drawn sizes.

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
| fingers enabled | 3 | 4 | 5 | 6 | 7 | 9 | 11 | 15 |
| step to the next code | 1.33 | 1.25 | 1.20 | 1.17 | 1.29 | 1.22 | 1.36 | |

The input nMOS finger is 1.7 um wide so that the quarter-width fault still lands on a model bin of nfet_01v8 (0.42 um is the narrowest). Narrower fingers would make that fault crash ngspice rather than fail a row.

### How the sizes were found

The table-based sizer comes in a later step, so these sizes come from a schematic sweep, designs/sweep_invamp.tcl. It scales one finger family (input L of 0.5 um, pMOS three times the nMOS, degeneration at the minimum length) in width, keeps the rest of the 25.5 um array present but disabled, and measures the loop gain with the same probe as the ac bench. Both the unity-gain frequency and the current scale with the enabled width, so two widths give each corner's window, the range of nMOS width that meets both 25.6 MHz and 60 uA. `tclsh designs/sweep_invamp.tcl sky130 build/sweep` printed the table below in 85 s.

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

The hot corners bind. Their windows are 1.7 to 1.9 wide and sit between 3.7 and 8.5 um, so the base slice of three fingers (5.1 um) falls inside the ff_125 and tt_125 windows and the steps near the bottom of the ladder stay at 1.33 or below. A die between two simulated corners then still has a window wider than the step around it. The top of the ladder (25.5 um) has to clear ss_n40, which needs 19.4 um on this sweep. The emitted netlist of separate fingers reaches less than the sweep's single wide devices predict. With three fingers in slice 7 (14 in all) its schematic gave 28.7 MHz at ss_n40, 12 % of margin, so slice 7 got a fourth finger. We have not traced the difference to a cause; the wide devices of the sweep may fall in other model bins.

The gain is 39 to 44 dB at every corner, so we kept the input length at 0.5 um rather than trading gain for gate capacitance.

## Layout

The layout is 54.5 um by 18.8 um. The fingers stand in one row, with the pMOS strip above the nMOS strip and the input gate poly running through both, and neighbouring fingers are mirrored so that they share their supply and output contacts. The order of the fingers along the row puts every slice with an even finger count, and the base slice, on a common centroid at the centre of the row. The four single-finger slices sit in the middle four places, at most two finger pitches (2.6 um) from the centre.

| position | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slice | 5 | 7 | 0 | 6 | 7 | 1 | 2 | 0 | 3 | 4 | 7 | 6 | 0 | 7 | 5 |

OUT is a metal2 bus fed by a metal1 strap down every output contact column, IN is a metal2 bus over a poly bus that joins all input gates and is contacted at every supply column. The enable gates are contacted above the pMOS strip and below the nMOS strip, and reach their slice's metal1 track through local interconnect. An n-tap strip under the VDD rail and a p-tap strip under the VSS rail run along the whole row, so every finger, and so every slice, has its own well and substrate ties. The decoder sits to the left between the two track bundles, as a row of NOR, NAND and inverter gates with its own tap strips. All ports are labelled on metal in the top cell.

## Sign-off

The figures below come from `signoff run signoff/invamp_sky130.toml` at commit ba54a11, which ended in SIGNOFF OPEN. DRC (Magic's full rules and the kit's KLayout deck), LVS (116 devices and 7 ports) and extraction with wire resistance (219 fF and 2,629 resistors of wiring) passed, and both planted faults were caught. Every row is judged on the extracted netlist. The tables were printed by `tclsh tools/corner_table.tcl build/signoff/invamp_sky130 signoff/invamp_sky130.limits.toml` on that run's folder, and the code is the one that the ac bench chose by simulating all eight codes at the corner. A margin is the distance to the limit as a share of the limit.

| corner | code | ac.gain_db (dB) | margin | ac.ugf_mhz (MHz) | margin | ac.pm_deg (deg) | margin | ac.idd_ua (uA) | margin |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 4 | 41.92 | +39.7 % | 46.95 | +83.4 % | 89.6 | +49.3 % | 36.72 | +38.8 % |
| ss_n40 | 7 | 43.57 | +45.2 % | 29.97 | +17.1 % | 89 | +48.3 % | 14.32 | +76.1 % |
| ss_27 | 5 | 42.47 | +41.6 % | 49.19 | +92.2 % | 89.41 | +49.0 % | 36.2 | +39.7 % |
| ss_125 | 1 | 39.92 | +33.1 % | 36.29 | +41.8 % | 89.97 | +50.0 % | 45.56 | +24.1 % |
| tt_n40 | 7 | 43.24 | +44.1 % | 42.26 | +65.1 % | 88.91 | +48.2 % | 21.17 | +64.7 % |
| tt_125 | 0 | 39.31 | +31.0 % | 30.88 | +20.6 % | 90.07 | +50.1 % | 41.07 | +31.6 % |
| ff_n40 | 7 | 42.81 | +42.7 % | 57.91 | +126.2 % | 88.8 | +48.0 % | 30.75 | +48.8 % |
| ff_27 | 2 | 41.34 | +37.8 % | 40.57 | +58.5 % | 89.82 | +49.7 % | 33.78 | +43.7 % |
| ff_125 | 0 | 38.7 | +29.0 % | 34.76 | +35.8 % | 90.11 | +50.2 % | 49.62 | +17.3 % |

The hot corners are closest in ugf and current, as the sweep predicted: tt_125 keeps 20.6 % in ugf at code 0, ff_125 keeps 17.3 % in current, and ss_n40 keeps 17.1 % in ugf at the top code. The phase margin stays near 90 degrees, because the 3 pF load sets the only pole below the unity-gain frequency.

Dies between the simulated temperatures are covered by two rows of our own configuration, which run the ac bench at 0 C and 75 C at every process corner (`tclsh tools/corner_table.tcl -where "*_27 temp=*" build/signoff/invamp_sky130 signoff/invamp_sky130.toml ugf_mid_temperature supply_current_mid_temperature`).

| corner | code | ac.ugf_mhz (MHz) | margin | ac.idd_ua (uA) | margin |
|---|---|---|---|---|---|
| tt_27 temp=0 | 5 | 47.12 | +84.1 % | 30.83 | +48.6 % |
| tt_27 temp=75 | 1 | 35.32 | +38.0 % | 36.51 | +39.1 % |
| ss_27 temp=0 | 6 | 44.78 | +74.9 % | 27.66 | +53.9 % |
| ss_27 temp=75 | 2 | 37.79 | +47.6 % | 36.78 | +38.7 % |
| ff_27 temp=0 | 4 | 46.05 | +79.9 % | 32.09 | +46.5 % |
| ff_27 temp=75 | 1 | 40.59 | +58.6 % | 44.86 | +25.2 % |

The mc bench repeats the ac bench at 40 mismatch samples at tt_27, each with its own eight-code search. Every sample met every ac row at its chosen code (36 chose code 4 and 4 chose code 3), and the unity-gain frequency ranged from 40.96 to 47.63 MHz. A sample whose chosen code missed the gain, phase margin or current row would print ugf_mhz = 0 and fail mc_ugf.

| fault | planted in | caught by |
|---|---|---|
| input nMOS at a quarter of its width | nantic/emit.tcl, after the sizes are read, so netlist and layout both get it | spec:ugf, 13.6 MHz at ss_n40 at code 7 |
| OUT shorted to IN by a metal2 strap | layout/invamp.tcl | lvs, the ports IN and OUT are shorted |

## Open items

The settling row has no settle bench yet and stands in signoff/pending. The psrr and gbw_prediction rows are stretch rows and are printed as not measured, because the psrr bench and the sizer's GBW prediction come in later steps. The sizes are not from the table-based sizer yet, and the ac bench prints no predicted code. No LEF, symbol, Verilog-A model or datasheet is handed over yet.
