# Amplifier on SG13G2

The SG13G2 amplifier is the same sliced tri-state inverter as on SKY130 (doc/invamp.md), from the same design source, the same emitter and the same Magic generator, on sg13_lv_nmos and sg13_lv_pmos at 1.2 V. `signoff run signoff/invamp_sg13g2.toml` checks its layout with the kit's KLayout DRC deck, matches it in LVS, extracts it with resistance and capacitance and runs every bench on the extracted netlist. It ends in SIGNOFF OPEN, because our own current row at ff 75 C misses by 0.5 % and stands in signoff/pending (doc/sizer.md records the attempts). Every row of the specification is met at all 15 corners.

| device | kit device | W per finger (um) | L (um) |
|---|---|---|---|
| Mbp | sg13_lv_pmos | 3 | 0.13 |
| Mp | sg13_lv_pmos | 3 | 0.5 |
| Mn | sg13_lv_nmos | 1 | 2 |
| Mbn | sg13_lv_nmos | 1 | 0.13 |
| decoder nMOS | sg13_lv_nmos | 0.3 | 0.13 |
| decoder pMOS | sg13_lv_pmos | 0.6 | 0.13 |

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| fingers enabled | 3 | 4 | 5 | 6 | 7 | 8 | 10 | 12 |

The nMOS input is long (2 um) for gain and the pMOS input short (0.5 um) for less gate capacitance on the node.

## Layout

layout/invamp.tcl draws both kits. Every size that a design rule sets comes from the kit's table in layout/paint.tcl (contact and via sizes, enclosures, gate end caps, well enclosures, least metal areas), and the generator draws in its own layer names, which the table maps onto the kit. SG13G2 has no local interconnect, so its stack sits one metal higher than on SKY130:

| layer of the generator | SKY130 | SG13G2 | carries |
|---|---|---|---|
| local | li | Metal1 | contacts, gate straps, decoder wiring |
| wire1 | met1 | Metal2 | enable tracks, contact stubs, VDD and VSS |
| wire2 | met2 | Metal3 | IN, OUT and supply buses |
| wire3 | met3 | Metal4 | TRIM0 to TRIM2, base-slice ties |

Each strip places its degeneration gate next to the supply contact and its input gate next to the OUT contact. Where the input lengths differ (2 um nMOS, 0.5 um pMOS), the pMOS strip takes the 1.5 um difference in the diffusion between its two gates, where it loads only the floating source node and not OUT. The two input gates meet in the poly bus between the strips, which is 0.30 um wide on SG13G2 so that a contact fits with its 0.07 um enclosure, and the region between the strips grows to 1.02 um to keep the poly spacing from the ends of the degeneration gates. A via whose metal connects nothing else gets a pad of the kit's least metal area (0.09 um2 on Metal1, 0.144 um2 above). The decoder's pitch grows from 0.70 to 0.73 um, so that a via on an input poly keeps the Metal1 spacing from the output column beside it.

![SG13G2 layout](sg13g2_layout.png)

The picture shows the decoder at the left and the twelve fingers at the right, with the pMOS strip in its n-well at the top, and the enable tracks above and below. `make layout-png` draws it, and doc/sky130_layout.png for SKY130, with tools/layout_png.py in KLayout.

| | SKY130 | SG13G2 |
|---|---|---|
| size (um) | 54.47 by 17.95 | 68.59 by 16.02 |
| area (um2) | 979.9 | 1,098.8 |
| devices in LVS | 116 | 104 |
| wiring after extraction | 215 fF, 2,642 resistors | 319.4 fF, 511 resistors |

The SG13G2 block is wider because its twelve fingers carry 2 um input gates, and lower because its widest strip (3 um of pMOS) is narrower than SKY130's. Magic's own DRC of the generator and the kit's KLayout deck in sign-off find no violation. Antenna and density rules are not run. The SKY130 layout that the same generator draws is unchanged by the kit table: its .mag and LEF were compared before and after, and only Magic's time stamp differs.

## Rows after extraction

`signoff run signoff/invamp_sg13g2.toml` at commit 311e36c ended in SIGNOFF OPEN after 3 min 0 s on 8 cores and 18 CPU-minutes, with our own current row at ff 75 C as its only open item. DRC, LVS (104 devices and 7 ports), extraction, the LEF abstract, the three rebuilt views and both planted faults passed, and every row was judged on the extracted netlist at the nine corners of the limits file and the kit's sf and fs corners at -40, 27 and 125 C. doc/datasheet_sg13g2.md holds every table of that run. The ac rows, printed by `tclsh tools/corner_table.tcl build/signoff/invamp_sg13g2 signoff/invamp_sg13g2.limits.toml`:

| corner | code | ac.gain_db (dB) | margin | ac.ugf_mhz (MHz) | margin | ac.pm_deg (deg) | margin | ac.idd_ua (uA) | margin |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 1 | 34.18 | +13.9 % | 29.87 | +16.7 % | 90.42 | +50.7 % | 46.63 | +22.3 % |
| ss_n40 | 2 | 35.16 | +17.2 % | 36.14 | +41.2 % | 90.16 | +50.3 % | 42.04 | +29.9 % |
| ss_27 | 2 | 34.85 | +16.2 % | 30.71 | +19.9 % | 90.22 | +50.4 % | 41.73 | +30.4 % |
| ss_125 | 3 | 34.12 | +13.7 % | 30.26 | +18.2 % | 90.17 | +50.3 % | 51.67 | +13.9 % |
| tt_n40 | 1 | 34.5 | +15.0 % | 35.82 | +39.9 % | 90.35 | +50.6 % | 49.19 | +18.0 % |
| tt_125 | 2 | 33.35 | +11.2 % | 29.9 | +16.8 % | 90.38 | +50.6 % | 56.74 | +5.4 % |
| ff_n40 | 0 | 33.79 | +12.6 % | 32.64 | +27.5 % | 90.59 | +51.0 % | 51.71 | +13.8 % |
| ff_27 | 0 | 33.44 | +11.5 % | 26.86 | +4.9 % | 90.65 | +51.1 % | 47.3 | +21.2 % |
| ff_125 | 1 | 32.44 | +8.1 % | 28.16 | +10.0 % | 90.7 | +51.2 % | 58.62 | +2.3 % |
| sf_n40 | 1 | 34.47 | +14.9 % | 35.93 | +40.3 % | 90.36 | +50.6 % | 49.2 | +18.0 % |
| sf_27 | 1 | 34.15 | +13.8 % | 30.05 | +17.4 % | 90.42 | +50.7 % | 46.74 | +22.1 % |
| sf_125 | 2 | 33.29 | +11.0 % | 30.18 | +17.9 % | 90.39 | +50.7 % | 56.94 | +5.1 % |
| fs_n40 | 1 | 34.5 | +15.0 % | 35.87 | +40.1 % | 90.35 | +50.6 % | 49.33 | +17.8 % |
| fs_27 | 1 | 34.18 | +13.9 % | 29.79 | +16.4 % | 90.41 | +50.7 % | 46.62 | +22.3 % |
| fs_125 | 2 | 33.35 | +11.2 % | 29.72 | +16.1 % | 90.37 | +50.6 % | 56.61 | +5.7 % |

Every ac row holds at all 15 corners, at the same codes as on the schematic. Extraction lowers the ugf by 0.5 to 0.8 % (ff_27 from 27.03 to 26.86 MHz) and the current by up to 0.3 %, because the 319 fF of wiring is spread over many nets and adds little beside the 3 pF load at OUT. The closest margins are the current at ff_125 (+2.3 %) and the ugf at ff_27 (+4.9 %). The 40 mismatch samples of mc_ugf at tt_27 all met every ac row at their chosen code, the least at 29.63 MHz. The sizer's predicted GBW lay within 4.7 % of the extracted simulation at the nine tabulated corners, and it predicted the chosen code at all nine.

At 0 C and 75 C, one corner per process (signoff/invamp_sg13g2.toml), after extraction:

| corner | code | ac.ugf_mhz (MHz) | margin | ac.idd_ua (uA) | margin |
|---|---|---|---|---|---|
| tt_27 temp=0 | 1 | 32.05 | +25.2 % | 47.48 | +20.9 % |
| tt_27 temp=75 | 2 | 33.13 | +29.4 % | 57.12 | +4.8 % |
| ss_27 temp=0 | 2 | 32.69 | +27.7 % | 41.72 | +30.5 % |
| ss_27 temp=75 | 3 | 33.13 | +29.4 % | 50.59 | +15.7 % |
| ff_27 temp=0 | 0 | 28.97 | +13.2 % | 48.84 | +18.6 % |
| ff_27 temp=75 | 1 | 31.43 | +22.8 % | 60.28 | -0.5 % |
| sf_27 temp=0 | 1 | 32.21 | +25.8 % | 47.56 | +20.7 % |
| sf_27 temp=75 | 1 | 26.88 | +5.0 % | 45.84 | +23.6 % |
| fs_27 temp=0 | 1 | 32.01 | +25.0 % | 47.51 | +20.8 % |
| fs_27 temp=75 | 2 | 32.99 | +28.9 % | 57.03 | +4.9 % |

At ff 75 C the current misses by 0.5 % (0.8 % on the schematic). There code 0 gives about 24 MHz and code 1 draws 60.28 uA, so the window between the two rows lies between 3.2 and 4.0 enabled fingers and holds no whole finger. The ladder's steps (4 to 3 fingers is 1.33) are wider than the narrowest window (about 1.03 in the sizer's prediction at ff_125), which the sizer reports as a negative margin between corners. A finer finger would give the ladder finer steps, but a 0.6 um finger did not give the sizer finer steps either (doc/sizer.md). At tt 75 C the extracted netlist needs code 2 where the schematic took code 1 (26.85 MHz there).

CPU time of one bench at ff_125 on the extracted netlist, at commit 22d1ce0 (with the wide switches), from `signoff sim signoff/invamp_sg13g2.toml BENCH --corner ff_125 -j 1` less the 1.8 s of extraction: ac 5.3 s (17.6 s for the corner and its two mid-temperature runs), psrr 4.5 s, settle 33.7 s (28.4 s with the narrow switches at commit 311e36c) and one mc sample 4.9 s (11.6 s for two), inside the budgets of the SKY130 benches (10, 20, 60 and 10 s).

## Monte Carlo at the tightest corners

`make mc MC_BUILD=sg13g2` at commit 311e36c ran 500 mismatch samples on the extracted netlist at each of ff_27 (least ugf), ff_125 (most current) and tt_125 (the next current), ten fixed seeds of 50 each, in 20 minutes on 8 cores (133 CPU-minutes). All 1,500 samples met every ac row at their chosen code, and every sample at a corner chose the same code:

| corner | code | ugf mean (MHz) | ugf sigma | ugf least | current mean (uA) | current sigma | current most | closest row |
|---|---|---|---|---|---|---|---|---|
| ff_27 | 0 | 26.86 | 0.083 | 26.63 | 47.31 | 0.25 | 48.09 | ugf, 15.2 sigma |
| ff_125 | 1 | 28.16 | 0.069 | 27.99 | 58.62 | 0.23 | 59.33 | current, 5.9 sigma |
| tt_125 | 2 | 29.90 | 0.071 | 29.72 | 56.74 | 0.22 | 57.37 | current, 15.1 sigma |

The spread is about 25 times smaller than on SKY130 (ugf sigma 2.09 MHz at tt_27 there). Both come from the kits' own mismatch sections (mos_tt_mismatch of cornerMOSlv.lib here), and we did not check the SG13G2 figure against a Pelgrom estimate. The worst sample of each corner settled in 59.0 ns (ff_27), 52.8 ns (ff_125) and 49.9 ns (tt_125). The run at commit fe0e502, with the wide switches, drew the same ac figures for every sample. The histograms are in doc/datasheet_sg13g2.md.

## Settling and supply rejection

The settle bench uses the integrator of SKY130 with SG13G2 transmission gates, 0.13 um long and a quarter of SKY130's width (2 and 4 um, 8 and 16 um at the output), whose ad and as the model computes. After extraction, at commit 311e36c (doc/datasheet_sg13g2.md):

| corner | code | settle.t_settle_ns (ns) | margin | psrr.psrr_1k_db (dB) | margin |
|---|---|---|---|---|---|
| tt_27 | 1 | 47.6 | +68.3 % | 4.148 | -89.6 % |
| ss_n40 | 2 | 53.36 | +64.4 % | 4.419 | -89.0 % |
| ss_27 | 2 | 50.25 | +66.5 % | 4.187 | -89.5 % |
| ss_125 | 3 | 48.56 | +67.6 % | 3.801 | -90.5 % |
| tt_n40 | 1 | 43.69 | +70.9 % | 4.423 | -88.9 % |
| tt_125 | 2 | 50.11 | +66.6 % | 3.733 | -90.7 % |
| ff_n40 | 0 | 45.23 | +69.8 % | 4.365 | -89.1 % |
| ff_27 | 0 | 58.36 | +61.1 % | 4.061 | -89.8 % |
| ff_125 | 1 | 53.23 | +64.5 % | 3.63 | -90.9 % |
| sf_n40 | 1 | 43.25 | +71.2 % | 4.35 | -89.1 % |
| sf_27 | 1 | 48.42 | +67.7 % | 4.08 | -89.8 % |
| sf_125 | 2 | 48.75 | +67.5 % | 3.67 | -90.8 % |
| fs_n40 | 1 | 44.06 | +70.6 % | 4.47 | -88.8 % |
| fs_27 | 1 | 49.32 | +67.1 % | 4.197 | -89.5 % |
| fs_125 | 2 | 51.94 | +65.4 % | 3.782 | -90.5 % |

Every corner settles in 43 to 58 ns against the 150 ns row. The closest is ff_27 at code 0, the smallest enabled width.

### The drift at 125 C

With switches as wide as on SKY130 (8 and 16 um, 32 and 64 um at the output), the settling row missed at all five 125 C corners with 227 to 232 ns. At 125 C the output still fell by about 0.18 % of the step (err_nominal_ppm 1,770 to 1,880) between 88 ns after the edge and the end of the 400 ns hold, so it left the 0.1 % band around the value at the end of the hold late. At tt_125 the output fell by 450 uV over the last 312 ns of the hold, almost linearly. We first ran the settle deck of tt_125 (code 2, schematic, commit 6c0ab9c) in ngspice with changes one at a time, and none of them removed that fall:

| change to the tt_125 deck | fall of OUT over the last 312 ns of the hold |
|---|---|
| none | 450 uV |
| the seven disabled fingers removed from the netlist | 447 uV |
| every switch 0.26 um long | 447 uV |
| every switch 0.5 um long | 450 uV |
| the gate current of the model switched off (swigate = 0 in a copy of the model cards) | 461 uV |

Then 0 V sources in series with every switch terminal on IN and OUT, in the extracted tt_125 deck of commit 22d1ce0, showed where the charge goes. During the hold the closed feedback switch draws 0.54 uA at its OUT terminal 100 ns into the hold and 0.23 uA at its end (almost all in the 64 um pMOS), while its two terminals differ by only 1 uV, so that current leaves the device through its gate or well. The switches on the virtual ground (the closed serve switch, the open reset and serve switches of the other half) carry 1 to 20 nA each in the same way, and the amplifier's input takes only -1 to -0.3 nA. We did not split these currents between gate and well. They discharge the virtual-ground node, whose charge sets the output through Cf, at about 4 nA, which is the 0.14 mV per 100 ns seen on 3 pF. The fall did not change with the switch length and went away with a quarter of the width (below), so this leakage goes with the width of the switches.

A quarter of the width brought tt_125 from 227.9 to 50.1 ns in a `signoff sim` of the settle bench, and the full sign-off then met the row at every corner. The narrower switches add on-resistance, but the settling at the cold corners did not suffer (ss_n40 53.4 ns, against 35.0 ns with the wide switches). At 27 C a smaller fall was also seen with the wide switches (263 uV at tt_27 on the schematic), and there it came from the disabled fingers: the third attempt of doc/sizer.md, which switches the gates of disabled slices off IN, brought err_nominal_ppm at tt_27 from 1,054 to 7.9. With the narrow switches tt_27 settles in 47.6 ns without that attempt.

The supply rejection is 3.6 to 4.5 dB against the 40 dB stretch row, lower than on SKY130, as expected of a plain inverter on a 1.2 V supply.

## Crossings

`make -j8 crossings CROSSINGS_BUILD=sg13g2` at commit 8c56268 ran the crossings study on the extracted netlist of the sign-off run at commit 311e36c, with the MIM capacitor corner of SG13G2 (0.9 and 1.1 from its cornerCAP.lib) and the supply 10 % down and up at the cold and hot corners, the code held from nominal supply:

| condition | code | ac.gain_db (dB) | margin | ac.ugf_mhz (MHz) | margin | ac.pm_deg (deg) | margin | ac.idd_ua (uA) | margin | settle.t_settle_ns (ns) | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss n40 cap low | 2 | 35.16 | +17.2 % | 39.87 | +55.7 % | 90.07 | +50.1 % | 42.04 | +29.9 % | 47.62 | +68.3 % |
| ss 27 cap low | 2 | 34.85 | +16.2 % | 33.88 | +32.3 % | 90.13 | +50.2 % | 41.73 | +30.4 % | 45.04 | +70.0 % |
| ss 125 cap low | 3 | 34.12 | +13.7 % | 33.37 | +30.4 % | 90.07 | +50.1 % | 51.67 | +13.9 % | 43.19 | +71.2 % |
| ff n40 cap high | 0 | 33.79 | +12.6 % | 29.81 | +16.4 % | 90.64 | +51.1 % | 51.71 | +13.8 % | 49.79 | +66.8 % |
| ff 27 cap high | 0 | 33.44 | +11.5 % | 24.54 | -4.2 % | 90.7 | +51.2 % | 47.3 | +21.2 % | 64.64 | +56.9 % |
| ff 125 cap high | 1 | 32.44 | +8.1 % | 25.74 | +0.6 % | 90.77 | +51.3 % | 58.62 | +2.3 % | 58.36 | +61.1 % |
| ss n40 vdd 0.9 | 2 | 35.33 | +17.8 % | 26.1 | +2.0 % | 90.2 | +50.3 % | 23.25 | +61.2 % | 154 | -2.7 % |
| ss n40 vdd 1.1 | 2 | 35.05 | +16.8 % | 46.04 | +79.8 % | 90.12 | +50.2 % | 66.89 | -11.5 % | 34.89 | +76.7 % |
| tt n40 vdd 0.9 | 1 | 34.63 | +15.4 % | 27.56 | +7.7 % | 90.38 | +50.6 % | 30.02 | +50.0 % | 61.76 | +58.8 % |
| tt n40 vdd 1.1 | 1 | 34.39 | +14.6 % | 43.79 | +71.1 % | 90.33 | +50.6 % | 73.26 | -22.1 % | 34.96 | +76.7 % |
| ff n40 vdd 0.9 | 0 | 33.9 | +13.0 % | 26.28 | +2.7 % | 90.6 | +51.0 % | 33.94 | +43.4 % | 57.59 | +61.6 % |
| ff n40 vdd 1.1 | 0 | 33.68 | +12.3 % | 38.66 | +51.0 % | 90.58 | +51.0 % | 73.16 | -21.9 % | 37.03 | +75.3 % |
| ss 125 vdd 0.9 | 3 | 34.15 | +13.8 % | 24.48 | -4.4 % | 90.22 | +50.4 % | 35.59 | +40.7 % | 59.97 | +60.0 % |
| ss 125 vdd 1.1 | 3 | 34.07 | +13.6 % | 36.02 | +40.7 % | 90.14 | +50.2 % | 71.07 | -18.5 % | 41.41 | +72.4 % |
| tt 125 vdd 0.9 | 2 | 33.4 | +11.3 % | 24.9 | -2.7 % | 90.41 | +50.7 % | 40.74 | +32.1 % | 60.42 | +59.7 % |
| tt 125 vdd 1.1 | 2 | 33.28 | +10.9 % | 34.83 | +36.0 % | 90.36 | +50.6 % | 75.55 | -25.9 % | 42.93 | +71.4 % |
| ff 125 vdd 0.9 | 1 | 32.49 | +8.3 % | 24 | -6.3 % | 90.74 | +51.2 % | 43.57 | +27.4 % | 62.08 | +58.6 % |
| ff 125 vdd 1.1 | 1 | 32.36 | +7.9 % | 32.22 | +25.9 % | 90.67 | +51.1 % | 75.94 | -26.6 % | 46.96 | +68.7 % |

The capacitor crossing that matters, fast transistors against high capacitors, misses on SG13G2. ff_27 with 1.1 times the load, Cs and Cf gives 24.54 MHz (-4.2 %), and ff_125 keeps only 25.74 MHz (+0.6 %). The supply crossings move the current by 25 to 35 % for +10 % of supply, less than on SKY130 because the devices sit in moderate rather than weak inversion, but still past the current row at every corner with the code held, and the ugf falls under 25.6 MHz at 125 C for -10 %. With the narrow switches the settling holds in every crossing but ss_n40 at 1.08 V, where the switches' on-resistance brings it to 154 ns (-2.7 %). These are findings of the study, which gates nothing. An earlier run on the schematic with the wide switches (commit 6c0ab9c) gave the same ac figures within 1 % and settling of 209 to 352 ns at 125 C and at ss_n40 1.08 V.

## Planted faults

| fault | planted in | caught by |
|---|---|---|
| input nMOS at a quarter of its width | nantic/emit.tcl, so netlist and layout both get it | the prediction check, devices outside 25 % |
| OUT shorted to IN by a wire2 (Metal3) strap | layout/invamp.tcl, the same patch as on SKY130 | lvs, the ports IN and OUT are shorted |

The input nMOS at a quarter of its width is no fault that a row can see on SG13G2. In the fault run the trim search recovered it at every corner, with a least ugf of 28.99 MHz and a least gain of 33.2 dB, both better than the sized design, because the node loses three quarters of the nMOS gate capacitance. Its [[fault]] entry therefore runs the sizer's prediction check on the SG13G2 netlist, which finds the emitted devices outside 25 % of the sizes it predicted for, and the sign-off counts that as caught.
