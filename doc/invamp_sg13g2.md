# Amplifier on SG13G2

The SG13G2 amplifier is the same sliced tri-state inverter as on SKY130 (doc/invamp.md), from the same design source, the same emitter and the same Magic generator, on sg13_lv_nmos and sg13_lv_pmos at 1.2 V. `signoff run signoff/invamp_sg13g2.toml` checks its layout with the kit's KLayout DRC deck, matches it in LVS, extracts it with resistance and capacitance and runs every bench on the extracted netlist. Every row of the specification is met at all 15 corners, and our own ugf and current rows at 0 C and 75 C are met too.

| device | kit device | W per finger (um) | L (um) |
|---|---|---|---|
| Mbp | sg13_lv_pmos | 2.4 | 0.13 |
| Mp | sg13_lv_pmos | 2.4 | 0.5 |
| Mn | sg13_lv_nmos | 0.6 | 2 |
| Mbn | sg13_lv_nmos | 0.6 | 0.13 |
| decoder nMOS | sg13_lv_nmos | 0.3 | 0.13 |
| decoder pMOS | sg13_lv_pmos | 0.6 | 0.13 |

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| fingers enabled | 5 | 6 | 7 | 8 | 9 | 11 | 13 | 15 |

The nMOS input is long (2 um) for gain and the pMOS input short (0.5 um) for less gate capacitance on the node. The nMOS finger is 0.6 um, the least width whose quarter is still legal for the planted fault, so that the ladder steps by a fifth and a sixth near its bottom. The window between the ugf and current rows at ff 75 C is only about 1.25 wide, and the first design, with 1 um fingers and the ladder 3, 4, 5, 6, 7, 8, 10, 12, had no whole finger in it there (60.28 uA at code 1 after extraction, 0.5 % over). doc/sizer.md, section "Records", has the attempts.

The cell does not choose its code. The system sets the code for the die's temperature and supply and sets it again when either moves, since the code that meets the rows moves with both. Code 0, chosen at ff 75 C, gives 24.7 MHz at ff_125, and code 1, chosen at ff_125, would draw 61.06 uA at ff 75 C (sign-off run at commit 810e996).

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

The picture shows the decoder at the left and the fingers at the right, with the pMOS strip in its n-well at the top, and the enable tracks above and below. `make layout-png` draws it, and doc/sky130_layout.png for SKY130, with tools/layout_png.py in KLayout.

| | SKY130 | SG13G2 |
|---|---|---|
| size (um) | 54.47 by 18.84 | 76.93 by 15.77 |
| area (um2) | 1,026.2 | 1,213.2 |
| devices in LVS | 123 | 123 |
| wiring after extraction | 333.4 fF, 2,977 resistors | 638.1 fF, 567 resistors |

These are the layouts of commit 810e996 (SKY130 with its 5.1 um pMOS, SG13G2 with its 0.6 um nMOS fingers), from the GDS and from the LVS and extraction of the sign-off runs at that commit; the wiring is the sum of the extracted capacitors. The SG13G2 block is wider because its fifteen fingers carry 2 um input gates, and lower because its widest strip (2.4 um of pMOS) is narrower than SKY130's. The picture is of the 1 um design, with twelve fingers. Magic's own DRC of the generator and the kit's KLayout deck in sign-off find no violation. Antenna and density rules are not run. The SKY130 layout that the same generator draws is unchanged by the kit table: its .mag and LEF were compared before and after, and only Magic's time stamp differs.

## Rows after extraction

`signoff run signoff/invamp_sg13g2.toml` at commit 810e996 ended in SIGNOFF PASS, with 668 s for the rows and 161 s for the faults while the SKY130 sign-off ran beside it on the same 8 cores. DRC, LVS (123 devices and 7 ports), extraction, the LEF abstract, the three rebuilt views and both planted faults passed, and every row was judged on the extracted netlist at the nine corners of the limits file and the kit's sf and fs corners at -40, 27 and 125 C. The ac rows, printed by `tclsh tools/corner_table.tcl build/signoff/invamp_sg13g2 signoff/invamp_sg13g2.limits.toml`:

| corner | code | ac.gain_db (dB) | margin | ac.ugf_mhz (MHz) | margin | ac.pm_deg (deg) | margin | ac.idd_ua (uA) | margin |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 1 | 34.58 | +15.3 % | 31 | +21.1 % | 90.36 | +50.6 % | 46.79 | +22.0 % |
| ss_n40 | 3 | 35.69 | +19.0 % | 39.23 | +53.2 % | 90.04 | +50.1 % | 43.93 | +26.8 % |
| ss_27 | 3 | 35.36 | +17.9 % | 33.52 | +30.9 % | 90.1 | +50.2 % | 43.94 | +26.8 % |
| ss_125 | 4 | 34.57 | +15.2 % | 31.18 | +21.8 % | 90.12 | +50.2 % | 51.14 | +14.8 % |
| tt_n40 | 1 | 34.91 | +16.4 % | 37.01 | +44.6 % | 90.3 | +50.5 % | 49.2 | +18.0 % |
| tt_125 | 2 | 33.7 | +12.3 % | 29.07 | +13.6 % | 90.38 | +50.6 % | 53.02 | +11.6 % |
| ff_n40 | 0 | 34.11 | +13.7 % | 37.63 | +47.0 % | 90.48 | +50.8 % | 58.22 | +3.0 % |
| ff_27 | 0 | 33.74 | +12.5 % | 31.09 | +21.4 % | 90.55 | +50.9 % | 53.29 | +11.2 % |
| ff_125 | 1 | 32.67 | +8.9 % | 29.45 | +15.0 % | 90.65 | +51.1 % | 59.19 | +1.3 % |
| sf_n40 | 1 | 34.88 | +16.3 % | 36.94 | +44.3 % | 90.3 | +50.5 % | 48.73 | +18.8 % |
| sf_27 | 1 | 34.55 | +15.2 % | 31.05 | +21.3 % | 90.37 | +50.6 % | 46.5 | +22.5 % |
| sf_125 | 2 | 33.62 | +12.1 % | 29.22 | +14.1 % | 90.4 | +50.7 % | 52.84 | +11.9 % |
| fs_n40 | 0 | 34.92 | +16.4 % | 31.18 | +21.8 % | 90.41 | +50.7 % | 41.52 | +30.8 % |
| fs_27 | 1 | 34.59 | +15.3 % | 31.05 | +21.3 % | 90.36 | +50.6 % | 47.17 | +21.4 % |
| fs_125 | 2 | 33.71 | +12.4 % | 29 | +13.3 % | 90.38 | +50.6 % | 53.27 | +11.2 % |

Every ac row holds at all 15 corners. The closest margins are the current at ff_125 (+1.3 %) and at ff_n40 (+3.0 %), and the ugf at fs_125 (+13.3 %). The 40 mismatch samples of mc_ugf at tt_27 all met every ac row at their chosen code, the least at 30.69 MHz. The sizer's predicted GBW lay 3.4 to 4.7 % under the extracted simulation at the nine tabulated corners (4.2 to 5.4 % under the schematic in the prediction check), and it predicted the chosen code at all nine.

At 0 C and 75 C, one corner per process (signoff/invamp_sg13g2.toml), after extraction:

| corner | code | ac.ugf_mhz (MHz) | margin | ac.idd_ua (uA) | margin |
|---|---|---|---|---|---|
| tt_27 temp=0 | 1 | 33.2 | +29.7 % | 47.6 | +20.7 % |
| tt_27 temp=75 | 2 | 32.19 | +25.7 % | 53.46 | +10.9 % |
| ss_27 temp=0 | 3 | 35.61 | +39.1 % | 43.82 | +27.0 % |
| ss_27 temp=75 | 4 | 34.07 | +33.1 % | 50.04 | +16.6 % |
| ff_27 temp=0 | 0 | 33.48 | +30.8 % | 55.05 | +8.3 % |
| ff_27 temp=75 | 0 | 27.54 | +7.6 % | 50.9 | +15.2 % |
| sf_27 temp=0 | 1 | 33.21 | +29.7 % | 47.26 | +21.2 % |
| sf_27 temp=75 | 2 | 32.3 | +26.2 % | 53.2 | +11.3 % |
| fs_27 temp=0 | 1 | 33.31 | +30.1 % | 48.06 | +19.9 % |
| fs_27 temp=75 | 2 | 32.17 | +25.7 % | 53.79 | +10.4 % |

At ff 75 C code 0 (5 fingers of 0.6 um, 3.0 um of nMOS) gives 27.54 MHz at 50.9 uA, and code 1 (3.6 um) would draw 61.06 uA, so the row that the 1 um design missed by 0.5 % now holds with 7.6 % of ugf and 15.2 % of current to spare. The most current at these points is 55.05 uA at ff 0 C.

With the 1 um design (ladder 3 to 12 fingers) the same run at commit 311e36c ended in SIGNOFF OPEN: every row of the specification held, with a least ugf of 26.86 MHz at ff_27 and a most current of 58.62 uA at ff_125, but at ff 75 C code 0 gave about 24 MHz and code 1 drew 60.28 uA.

CPU time of one bench at ff_125 on the extracted netlist, at commit 22d1ce0 (with the wide switches), from `signoff sim signoff/invamp_sg13g2.toml BENCH --corner ff_125 -j 1` less the 1.8 s of extraction: ac 5.3 s (17.6 s for the corner and its two mid-temperature runs), psrr 4.5 s, settle 33.7 s (28.4 s with the narrow switches at commit 311e36c) and one mc sample 4.9 s (11.6 s for two), inside the budgets of the SKY130 benches (10, 20, 60 and 10 s).

## Monte Carlo at the tightest corners

`tclsh tools/mc.tcl run` with 2 chunks of 50 samples at commit 9bbe823 (the design of 810e996) ran 100 mismatch samples on the extracted netlist at each of ff_27 (least ugf at code 0), ff_125 (most current) and tt_125, with the fixed seeds 1 and 2 of `make mc`. All 300 samples met every ac row at their chosen code, and every sample at a corner chose the same code:

| corner | code | ugf mean (MHz) | ugf sigma | ugf least | current mean (uA) | current sigma | current most | closest row |
|---|---|---|---|---|---|---|---|---|
| ff_27 | 0 | 31.08 | 0.0985 | 30.81 | 53.26 | 0.277 | 54.06 | current, 24.3 sigma |
| ff_125 | 1 | 29.45 | 0.0789 | 29.25 | 59.20 | 0.243 | 59.94 | current, 3.3 sigma |
| tt_125 | 2 | 29.07 | 0.0756 | 28.87 | 53.02 | 0.218 | 53.76 | ugf, 45.9 sigma |

The current at ff_125 is the weak point of this design under mismatch: its mean lies 3.3 sigma under the 60 uA row, and the highest of the 100 samples drew 59.94 uA. A die over the row there cannot step down a code, because code 0 gives 24.7 MHz at ff_125 (sign-off run at 810e996). At a normal distribution about one die in 2,000 would miss at this corner. No row of the specification judges mismatch at ff_125 (mc_ugf runs at tt_27), so the sign-off does not see it, and the 1 um design had 5.9 sigma there (500 samples at commit 311e36c: mean 58.62 uA, sigma 0.23 uA, most 59.33 uA). The worst sample of each corner settled in 50.2 ns (ff_27), 50.4 ns (ff_125) and 50.9 ns (tt_125).

At a fixed code the spread agrees with a hand estimate from the kit's mismatch model (mos_tt_mismatch of cornerMOSlv.lib), within 0.94 and 0.99 of it at ff_27 (doc/datasheet_sg13g2.md, section "Pelgrom check at ff_27"). On SKY130 the ugf spread at tt_27 on its re-sized design is 0.455 MHz (1.12 %), about three and a half times SG13G2's relative spread, and all of its samples chose code 3 there too, so the 25-fold difference between the kits seen before came mostly from the split of chosen codes on the SKY130 design of that time.

## Settling and supply rejection

The settle bench uses the integrator of SKY130 with SG13G2 transmission gates, 0.13 um long and a quarter of SKY130's width (2 and 4 um, 8 and 16 um at the output), whose ad and as the model computes. After extraction, in the sign-off run at commit 810e996:

| corner | code | settle.t_settle_ns (ns) | margin | psrr.psrr_1k_db (dB) | margin |
|---|---|---|---|---|---|
| tt_27 | 1 | 45.94 | +69.4 % | 3.672 | -90.8 % |
| ss_n40 | 3 | 49.43 | +67.0 % | 3.911 | -90.2 % |
| ss_27 | 3 | 46.15 | +69.2 % | 3.729 | -90.7 % |
| ss_125 | 4 | 47.39 | +68.4 % | 3.398 | -91.5 % |
| tt_n40 | 1 | 42.18 | +71.9 % | 3.894 | -90.3 % |
| tt_125 | 2 | 51.27 | +65.8 % | 3.316 | -91.7 % |
| ff_n40 | 0 | 38.98 | +74.0 % | 3.822 | -90.4 % |
| ff_27 | 0 | 50.53 | +66.3 % | 3.574 | -91.1 % |
| ff_125 | 1 | 50.71 | +66.2 % | 3.205 | -92.0 % |
| sf_n40 | 1 | 42.04 | +72.0 % | 3.828 | -90.4 % |
| sf_27 | 1 | 47.37 | +68.4 % | 3.611 | -91.0 % |
| sf_125 | 2 | 50.27 | +66.5 % | 3.261 | -91.8 % |
| fs_n40 | 0 | 50.3 | +66.5 % | 3.937 | -90.2 % |
| fs_27 | 1 | 47.07 | +68.6 % | 3.716 | -90.7 % |
| fs_125 | 2 | 53 | +64.7 % | 3.359 | -91.6 % |

Every corner settles in 39 to 53 ns against the 150 ns row (43 to 58 ns with the 1 um design at commit 311e36c). The drift study below was made on the 1 um design.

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

The supply rejection is 3.2 to 3.9 dB against the 40 dB stretch row (3.6 to 4.5 dB with the 1 um design), lower than on SKY130, as expected of a plain inverter on a 1.2 V supply.

## Crossings

`make -j8 crossings CROSSINGS_BUILD=sg13g2` at commit 8c56268 ran the crossings study on the extracted netlist of the sign-off run at commit 311e36c, the 1 um design, and it was not run again on the 0.6 um design, with the MIM capacitor corner of SG13G2 (0.9 and 1.1 from its cornerCAP.lib) and the supply 10 % down and up at the cold and hot corners, the code held from nominal supply:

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

The input nMOS at a quarter of its width is no fault that a row can see on SG13G2. In the fault run of the 1 um design (commit 311e36c) the trim search recovered it at every corner, with a least ugf of 28.99 MHz and a least gain of 33.2 dB, both better than the sized design, because the node loses three quarters of the nMOS gate capacitance. Its [[fault]] entry therefore runs the sizer's prediction check on the SG13G2 netlist, which finds the emitted devices outside 25 % of the sizes it predicted for, and the sign-off counts that as caught. On the 0.6 um design the quarter is 0.15 um, the least legal width, and the prediction check catches it the same way (sign-off at commit 810e996).
