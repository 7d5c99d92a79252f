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

The figures below come from `signoff run signoff/invamp_sky130.toml` on the sized design, the run that the closing commit of the sizer step records, which ended in SIGNOFF OPEN with the settle bench as its only open item. DRC (Magic's full rules and the kit's KLayout deck), LVS (116 devices and 7 ports) and extraction with wire resistance (215 fF and 2,642 resistors of wiring) passed, and the planted faults were caught. Every row is judged on the extracted netlist. The tables were printed by `tclsh tools/corner_table.tcl build/signoff/invamp_sky130 signoff/invamp_sky130.limits.toml` on that run's folder, and the code is the one that the ac bench chose by simulating all eight codes at the corner. A margin is the distance to the limit as a share of the limit.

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

## Open items

The settling row has no settle bench yet and stands in signoff/pending. The psrr row is a stretch row and is printed as not measured, because the psrr bench comes in a later step. No LEF, symbol, Verilog-A model or datasheet is handed over yet.
