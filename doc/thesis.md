# Amplifier against the thesis

Our amplifier is the degenerated tri-state inverter of *The Fully Differential Sigma Delta Modulator for Biomedical Audio Front-End Circuit*, section 4.3 and figure 4-7. Both drive a 3 pF load and are auto-zeroed in a switched-capacitor integrator (section 4.2), so both work at their own trip point without a bias circuit. The thesis builds one fixed inverter per integrator, sized from equations 4.10 to 4.13 with square-law currents. We split the inverter into slices behind a 3-bit trim (doc/invamp.md), size it from gm/ID tables (doc/sizer.md) and pick the code at every corner. The thesis figures below are for comparison only and are never used as design inputs.

## Supply, process and corners

| | thesis | ours |
|---|---|---|
| supply | 1.2 V (table 4-3, sections 4.7 and 5.2) | 1.8 V |
| process | commercial 0.18 um CMOS (table 4-3) | SKY130 (sky130A PDK) |
| load at OUT | 3 pF (table 4-1) | 3 pF (designs/invamp.tcl) |
| process corners | TT, SF, FS, FF, SS | tt, ss, ff (the kit also ships sf and fs, which our configuration does not run yet) |
| temperatures | none stated | -40, 27 and 125 C, and 0 and 75 C in two extra rows |
| trim | none | 3-bit code chosen at every corner |
| netlist | post-layout for figure 4-11, not stated for table 4-1 | extracted with wire resistance |

The thesis states no temperature for any of its simulations. Tables 4-1 and 4-2 list process corners only. Temperature appears in section 2.2, as the T of the thermal noise, and in section 4.3, where the degeneration devices are said to hold the amplifier current steady against temperature. Our sign-off spans -40 to 125 C, and the hot corners are the ones that bind the trim ladder. The skewed corners SF and FS have no counterpart in our sign-off yet, whose corners are those of signoff/invamp_sky130.limits.toml.

Because the supplies differ, we compare currents rather than power. The thesis current below is its power divided by 1.2 V, and our power is the supply current times 1.8 V.

## Figures at the corners

Table 4-1 of the thesis (section 4.3), translated, all at a 3 pF load:

| corner | Gain (dB) | PM (deg) | PSRR+ (dB) | PSRR- (dB) | BW (kHz) | Gain BW (MHz) | Power (uW) | current at 1.2 V (uA) |
|---|---|---|---|---|---|---|---|---|
| TT | 43.20 | 87.67 | 49.22 | 49.23 | 196.11 | 28.53 | 35.13 | 29.3 |
| SF | 41.53 | 87.75 | 46.1 | 45.9 | 235.98 | 28.33 | 35.60 | 29.7 |
| FS | 42.02 | 87.75 | 47.18 | 47.94 | 226.41 | 28.75 | 34.83 | 29.0 |
| FF | 39.99 | 87.83 | 48.4 | 47.7 | 361.54 | 36.37 | 52.69 | 43.9 |
| SS | 43.88 | 87.72 | 49.82 | 49.99 | 135.77 | 21.33 | 22.55 | 18.8 |

Our loop-gain figures on the extracted netlist, from `signoff run signoff/invamp_sky130.toml` at commit 2828232 (doc/invamp.md, section "Sign-off"). The sign-off run at commit d7b6616 printed the same tt_27 row (build/signoff/invamp_sky130/spec/ac/tt_27/command.log).

| corner | code | gain (dB) | ugf (MHz) | pm (deg) | current (uA) | power at 1.8 V (uW) |
|---|---|---|---|---|---|---|
| tt_27 | 4 | 41.84 | 49.8 | 89.61 | 38.88 | 70.0 |
| ss_n40 | 7 | 43.5 | 28.48 | 89.15 | 13.48 | 24.3 |
| ss_27 | 5 | 42.39 | 45.78 | 89.53 | 33.5 | 60.3 |
| ss_125 | 1 | 39.86 | 33.48 | 90.05 | 41.78 | 75.2 |
| tt_n40 | 7 | 43.15 | 40.08 | 89.07 | 19.94 | 35.9 |
| tt_125 | 1 | 39.27 | 37.83 | 90.04 | 50.13 | 90.2 |
| ff_n40 | 7 | 42.71 | 54.78 | 88.99 | 28.95 | 52.1 |
| ff_27 | 3 | 41.26 | 45.04 | 89.8 | 37.5 | 67.5 |
| ff_125 | 0 | 38.66 | 32.08 | 90.21 | 45.62 | 82.1 |

The gains are alike, 40 to 44 dB in the thesis and 39 to 44 dB here. Without a trim, the thesis amplifier follows the process. From SS to FF its Gain BW rises from 21.33 to 36.37 MHz and its current from 18.8 to 43.9 uA. Our trim holds the unity-gain frequency between 28.5 and 54.8 MHz over process and temperature, and the current then follows temperature more than process, from 13.5 uA at ss_n40 to 50.1 uA at tt_125.

Note that the text of section 4.3 says the Gain BW exceeds ten times the 2.56 MHz sampling frequency, which the SS row of table 4-1 (21.33 MHz) does not meet. The PSRR quoted in the text for figure 4-12 (46.1 and 45.9 dB) is the SF row of the table, not the TT row.

The thesis does not say how its PSRR was simulated. Its 46 to 50 dB lie close to our self-biased rejection at tt_27 (psrr_selfbias_db = 47.1 dB) and far from the 5.2 dB of our open-loop input gain against the supply gain (psrr_1k_db), both from the same sign-off run at commit 2828232.

## What GBW means in each

The thesis quotes the DC gain times the -3 dB bandwidth of the open-loop response, with the input driven. At TT, 43.20 dB is a gain of 144.5, and 144.5 x 196.11 kHz = 28.35 MHz against the 28.53 MHz of the table. Every row agrees within 0.8 %.

| corner | gain | gain x BW (MHz) | Gain BW in table 4-1 (MHz) | table over product |
|---|---|---|---|---|
| TT | 144.5 | 28.35 | 28.53 | +0.65 % |
| SF | 119.3 | 28.14 | 28.33 | +0.66 % |
| FS | 126.2 | 28.57 | 28.75 | +0.63 % |
| FF | 99.9 | 36.11 | 36.37 | +0.71 % |
| SS | 156.3 | 21.22 | 21.33 | +0.50 % |

Our ugf is a different figure. The ac bench closes the amplifier in unity feedback at its trip point and breaks the loop at OUT with a double-injection (Tian) probe, so ugf is where the loop gain crosses 0 dB. In that loop IN and OUT are one node. The input capacitance of every slice, enabled or not, sits on that node beside the 3 pF load and the drain capacitance, and that makes our ugf lower than an open-loop GBW of the same amplifier.

## Open loop against loop gain at tt_27

To put our amplifier on the thesis's footing, tools/open_loop.tcl biases it at its own trip point and drives its input. A 1 GH inductor from OUT to IN closes the loop at DC only, and a 1 GF capacitor from the AC source holds IN on the source at every frequency of the sweep. The load at OUT comes from designs/invamp.tcl. The tool prints the DC gain, the -3 dB (half-power) bandwidth, their product and the 0 dB crossing. On a single-pole transconductor with an input capacitance as large as the load, tests/open_loop.test gets all four within 2 % of gm rout, 1/(2 pi rout C), their product and gm/(2 pi C).

The run at tt_27 and code 4, the code the sign-off chose there, used the header that signoff wrote for that corner and the extracted netlist of the sign-off run at commit d7b6616:

```
tclsh tools/open_loop.tcl build/signoff/invamp_sky130/spec/ac/tt_27/header.spice \
    build/signoff/invamp_sky130/netlists/invamp.spice 4 FOLDER
```

It took 4 s. The loop-gain column is the ac bench of the same run.

| figure | open loop, input driven | loop gain, unity feedback |
|---|---|---|
| DC gain (dB) | 41.84 | 41.84 |
| -3 dB bandwidth (kHz) | 422.1 | |
| gain x bandwidth (MHz) | 52.20 | |
| 0 dB crossing (MHz) | 52.21 | 49.80 |
| phase margin (deg) | | 89.61 |
| supply current (uA) | 38.88 | 38.88 |

Both measurements sit at the same operating point, with the same current and DC gain, so the difference of the crossings comes from the capacitance on OUT alone. The open-loop crossing is 4.8 % higher.

The Verilog-A view (views/sky130/invamp.va, written by tools/veriloga.tcl from the schematic netlist at tt_27) gives the capacitances of code 4: 154.1 fF from IN to ground (cin), 13.1 fF from OUT to ground (cout) and 10.7 fF from IN to OUT (cio). In unity feedback the node carries the load, cin and cout, and cio carries no current because both its ends are on the node. With the input driven, cin hangs on the source and leaves the node, while cio now loads OUT fully. The ratio (3 pF + 154.1 fF + 13.1 fF) / (3 pF + 13.1 fF + 10.7 fF) = 1.047 matches the measured 52.21 / 49.80 = 1.048. The rougher ratio C_node / 3 pF of the sizer's node capacitance, 3.2604 / 3 = 1.087, overstates the difference, because the drain and gate-drain capacitance and the wiring of OUT stay on the node.

First-order estimates Gm / (2 pi C) against the simulated crossings at tt_27, code 4. Gm and C_node are from the sizer's prediction table build/sky130/invamp_pred.tsv, the 60 fF wiring allowance from designs/invamp.tcl, and the model gm and the drain-side capacitance (cout + cio = 23.8 fF) from views/sky130/invamp.va.

| estimate | Gm (uS) | C (pF) | Gm / (2 pi C) (MHz) | simulated (MHz) | estimate over simulated |
|---|---|---|---|---|---|
| loop gain, sizer | 1081.7 | 3.2604 (C_node) | 52.80 | 49.80 | +6.0 % |
| open loop, sizer Gm | 1081.7 | 3.0838 (3 pF + wiring + drain side) | 55.83 | 52.21 | +6.9 % |
| open loop, model gm | 1016.9 | 3.0838 | 52.48 | 52.21 | +0.5 % |

With 3 pF plus the drain-side capacitance, the open-loop estimate is within 0.5 % of the simulation once the simulated gm is used. The sizer's Gm is 6.4 % above the model gm at this code, which accounts for the 6.0 % GBW prediction error that the ac bench reported at tt_27 (gbw_pred_err_pct).

On this common footing our tt_27 amplifier reaches 52.2 MHz of GBW at 38.9 uA, against the 28.53 MHz at 29.3 uA of the thesis at TT, which is 1.34 against 0.97 MHz per uA into the same 3 pF. Its -3 dB bandwidth is 422 kHz against 196 kHz, at a DC gain 1.4 dB lower.
