# gm/ID characteriser

The characteriser sweeps the core transistors of each kit in ngspice and writes tables of gm/ID, intrinsic gain and capacitance per width for sizing by the gm/ID method. There is one table for each device at each of nine corners, 36 tables in all, and they are committed so that sizing never has to wait for a simulation. The amplifier's nMOS is narrower than the 5 um of these tables, so `make` also builds tables of it at the finger's own width into build/BUILD/tables (`tclsh tools/char.tcl KIT DEVICE CORNER OUTPUT FOLDER WIDTH`). They follow the design source and are not committed, which keeps the committed tables inside their size cap (doc/sizer.md, section Operating point).

## What the tables hold

The tables live in tests/cases/char/BUILD/DEVICE_CORNER.tsv, where BUILD is sky130 or sg13g2 and CORNER is the process (tt, ss, ff) with the temperature (n40, 27 or 125 for -40, 27 and 125 °C), for example tests/cases/char/sky130/nfet_01v8_tt_27.tsv.

| kit | build folder | devices | VDD | lengths (µm) |
|---|---|---|---|---|
| sky130 | sky130 | nfet_01v8, pfet_01v8 | 1.8 V | 0.15, 0.5, 1, 2 |
| ihp-sg13g2 | sg13g2 | sg13_lv_nmos, sg13_lv_pmos | 1.2 V | 0.13, 0.5, 0.7, 1, 2 |

Each table starts with comment lines that name the kit, device, model, corner and reference width, then has one tab-separated row per bias point. The device is 5 µm wide with one finger. The grid is set per kit in nantic/char.tcl. On sky130 VGS runs from 0 to VDD in steps of 25 mV (73 values). On SG13G2 it runs in steps of 25 mV up to VDD/2 and of 50 mV from there to VDD (37 values), where the current is smooth in ln(id_w). The simulation still sweeps every 25 mV and the table keeps only the grid's values, which paid for the 0.7 um length inside the size caps. VDS takes 0, 5, 10, 20, 35, 50 and 75 mV, then 15, 30, 50, 75 and 100 % of VDD rounded to 50 mV (0.25, 0.55, 0.9, 1.35 and 1.8 V on sky130, 0.2, 0.35, 0.6, 0.9 and 1.2 V on SG13G2). VSB is 0 or 0.2 V. A sky130 table has 7008 rows and an SG13G2 table 4440.

| column | unit | meaning |
|---|---|---|
| l | µm | drawn length |
| vgs, vds, vsb | V | bias, as magnitudes for the pMOS too |
| id_w | A/m (µA/µm) | drain current over width |
| gm_id | S/A | gm/ID |
| gm_ro | V/V | gm/gds, the intrinsic gain |
| cgg_w | F/m (fF/µm is 1e-9 F/m) | total gate capacitance over width |
| cdd_w | F/m | total drain capacitance over width |

Numbers have five significant digits and are written without a leading zero (.15 for 0.15) to keep a sky130 table under the limit of 409,600 bytes. At VDS = 0 we write id_w as exactly 0 and gm_id and gm_ro as nan, because the current there is zero by symmetry and what ngspice prints is solver noise. gm_id and gm_ro are also nan wherever the current or gds is not positive.

The largest table is sky130 pfet_01v8 ss_27 at 390,588 bytes, and the 36 tables take 11,305,585 bytes together, against a limit of 12,000,000 (`make -j4 char` at commit 6c0ab9c, which left the sky130 tables byte for byte as they were). The SG13G2 tables take 4,330,595 bytes, the largest of them 243,879, against 4,596,352 before the grid was set per kit (commit 021e5b8), with one length fewer. tests/char.test holds every table under 409,600 bytes and all of them under 12,000,000.

At the lowest currents the drain current settles on the drain junction current of the model, about 10 fA for the 5 µm device or 2e-9 A/m. The committed table sky130/pfet_01v8_tt_27.tsv (commit 37477ca) shows it at L = 0.5 µm and VDS = 0.9 V: id_w is 2.0033e-9 A/m at VGS = 0, 2.0074e-9 at 50 mV and 2.0373e-9 at 100 mV, and only leaves the floor above 150 mV. Below about 1e-8 A/m gm/ID therefore falls back towards zero, and gm_id and gm_ro there are small, negative or nan. This is worst in the sky130 pfet tables at -40 °C, where 15 to 17 % of the rows with VDS above 0 have a gm_ro that is nan or not positive. Size from the region above that floor.

## How they are made

`make -j8 char` rebuilds all 36 tables, one make job and one single-threaded ngspice process per table. Each job runs `tclsh tools/char.tcl KIT DEVICE CORNER OUTPUT_TSV RUN_FOLDER`, which calls `nantic::char::table` and keeps the deck, data and log in build/char/BUILD/DEVICE_CORNER/. On our 8-core machine the full rebuild took 15.6 s and 18.3 s of wall time in two runs, and both runs reproduced every committed table byte for byte. The rules are in char.mk, which the Makefile includes.

For every length, VSB and VDS the deck runs five DC sweeps of VGS. gm is the central difference of the terminal drain current with VGS moved 2 mV each way, and gds is the same with VDS moved 2 mV each way. We do not take the operating-point gm and gds of the model. In the sky130 BSIM4 cards they belong to the transistor inside the source and drain resistances, and against the difference of the terminal current they read 3 % high at L = 0.15 µm, VGS = VDS = 0.9 V and 19 % high at VGS = 1.8 V, VDS = 50 mV.

The capacitances are operating-point values summed to what the terminal sees. On sky130 cgg_w is cgg + cgso + cgdo + cgbo and cdd_w is cdd + cgdo + capbd. On SG13G2 cgg_w is cgg + cgsol + cgdol and cdd_w is cdd + cgdol + cjd. ngspice runs with gmin lowered to 1e-18 S, so that gmin does not swamp the subthreshold current at the cold corners.

### Agreement with an AC measurement

We compared the tt_27 tables with `nantic::char::point`, which runs an operating point and an AC analysis at 1 MHz at one bias. The comparison took 24 points per device, every length at VGS = VDD/2 and VDD and VDS = 50 mV, VDD/2 and VDD, all at VSB = 0. The table below gives, for each column, the largest difference of the table from the AC value, as `tclsh tools/char_agreement.tcl tt_27 FOLDER` printed it on the committed tables at commit 37477ca; a run at commit c4836bb printed the same figures.

| device | id_w | gm_id | gm_ro | cgg_w | cdd_w |
|---|---|---|---|---|---|
| nfet_01v8 | +0.05 % | +0.21 % | +0.72 % | +1.6 % | +14.9 % |
| pfet_01v8 | -0.08 % | +0.11 % | +1.0 % | +3.9 % | +10.9 % |
| sg13_lv_nmos | -0.02 % | +0.26 % | +0.28 % | below 0.01 % | -6.0 % |
| sg13_lv_pmos | -0.06 % | +0.43 % | +0.72 % | -0.05 % | -0.14 % |

gm_id agrees with the AC run within 0.5 % and gm_ro within 1.1 %. The largest gm_ro differences, 0.6 to 1.0 %, are in saturation at L = 0.5 µm and longer, where gds is smallest, and there the table reads high because its gds is low.

On SG13G2 cgg_w agrees within 0.05 %. On sky130 it reads high in strong inversion and more so at short length, up to 1.6 % for the nfet and 3.9 % for the pfet at L = 0.15 µm, VGS = VDS = 1.8 V.

cdd_w is the least accurate column. On sky130 it reads high in triode, and the error falls with length. At VGS = 1.8 V, VDS = 50 mV the nfet is 14.9, 4.6, 2.2 and 1.1 % high at L = 0.15, 0.5, 1 and 2 µm, and the pfet is 10.9 % high at L = 0.15 µm. At VDS = VDD/2 and VDD the sky130 values agree within 1.3 %. For the SG13G2 nMOS at L = 0.13 µm cdd_w reads low in saturation, by 5.3 to 6.0 % at VGS = 1.2 V and by 1.6 to 1.9 % at VGS = 0.6 V, and elsewhere it agrees within 0.9 %. Treat cdd_w as an estimate for short devices in triode on sky130 and for the shortest SG13G2 nMOS in saturation.

## Reading and interpolation

nantic/table.tcl reads a table and refuses a missing, empty, garbled or oversized file, a wrong header or unit and an incomplete grid, and it refuses any point outside the grid. Between grid points it interpolates multilinearly in L, VDS and VSB. Along VGS it interpolates id_w linearly in ln(id_w), which is exact for the exponential weak-inversion current, and the other columns linearly. The inverse lookups (the VGS for a given gm/ID or ID/W) bisect from the gm/ID peak upwards, because below the peak the junction floor makes both columns non-monotonic, and they skip the VDS = 0 row.

tests/char.test compares one off-grid point per kit with a direct operating point of the device (`nantic::char::point`), and fails above 3 %. The tables were accepted at commit 37477ca, and `tclsh tests/char.test -verbose bpe` printed these errors there and again at commit c4836bb. At commit 6c0ab9c the SG13G2 point lies on the new 0.7 um length, and its errors fell to -0.45 % in id_w, +0.08 % in gm_id and +0.25 % in cgg_w.

| point, tt_27, VSB = 0 | id_w | gm_id | cgg_w |
|---|---|---|---|
| sky130 nfet_01v8, L = 0.7 um, VGS = 0.6125 V, VDS = 0.7 V | -1.66 % | +0.05 % | -0.03 % |
| sg13_lv_nmos, L = 0.7 um, VGS = 0.5125 V, VDS = 0.5 V | +2.55 % | +1.78 % | +0.27 % |

Most of the SG13G2 error comes from the linear step in L between 0.5 and 1 um, since the same point at L = 0.5 um is off by only 0.5 %. The L grid is too coarse for the sky130 pfet: at tt_27, L = 0.7 um, VGS = 0.8 V and VDS = 0.9 V the interpolated id_w is 51 % above ngspice (case char-second-simulation-pfet-between-lengths of tests/char.test at commit c4836bb, a listed miss), while on the grid at L = 0.5 um it was within 0.2 %. Until the grid has more lengths, size at the tabulated lengths, as the sizer does.

A second SG13G2 point lies between lengths and between the coarse VGS steps: sg13_lv_pmos at tt_27, L = 0.85 um, VGS = 0.925 V, VDS = 0.6 V. There id_w is 2.4 % high and cgg_w within 0.1 %, but gm_id is 3.5 % low (case char-second-simulation-sg13g2-coarse, a listed miss). The cause is the tabulated point at VGS = 0.95 V, which is 8 % low in gm_id, the same as on the 25 mV grid before. In the run folder its finite differences are disturbed (the gm and gds from the runs 2 mV either side fall out of line with their neighbours), while gm_id agrees within 0.3 % at the neighbouring points 0.9 and 1.0 V. Isolated points like this one are a weakness of the difference method that we have not traced further.

## What CI checks

`make char-check` rebuilds one table per kit, sky130 nfet_01v8 tt_27 and sg13g2 sg13_lv_nmos tt_27, into build/char-check/ and compares each with its committed copy through tools/char_compare.tcl. The comparison is byte for byte. It prints one line when the files are equal, and otherwise fails with the number of the first differing line and that line from both files. A missing file fails too. The check took 8 s run serially. It catches a change of ngspice, of a model card or of the deck, but the other 34 tables are only checked by a full `make -j8 char` and a `git diff` of tests/cases/char.

## Plots

The plots below were made by `make char-plots`, which runs `tclsh tools/char_plots.tcl tests/cases/char build/char-plots doc/char` on the committed tables. The script writes the data files and the gnuplot script into build/char-plots/ and the PNG files into doc/char/ with gnuplot 6.0 and its pngcairo terminal. Every plot is at L = 0.5 µm, VDS = VDD/2 and VSB = 0, and shows tt at 27 °C with ss at -40 °C and ff at 125 °C.

gm/ID against ID/W shows how much transconductance each ampere buys at a given current density, from weak inversion on the left to strong inversion on the right. The plateau on the left is the weak-inversion limit, and its height changes with temperature by more than the curves differ in strong inversion. Where a curve turns down on the far left, the current has reached the junction floor. The shoulder of the sky130 pfet near 0.1 A/m spans many 25 mV steps, so it comes from the model rather than the sweep, and it also puts a small loop into its gm·ro curve.

gm·ro against gm/ID shows the intrinsic gain available at each inversion level. We plot it only from the gm/ID peak upwards in VGS, since below the peak the junction floor would fold the curve back on itself.

| device | gm/ID against ID/W | gm·ro against gm/ID |
|---|---|---|
| sky130 nfet_01v8 | ![nfet_01v8 gm/ID](char/nfet_01v8_gm_id.png) | ![nfet_01v8 gm ro](char/nfet_01v8_gm_ro.png) |
| sky130 pfet_01v8 | ![pfet_01v8 gm/ID](char/pfet_01v8_gm_id.png) | ![pfet_01v8 gm ro](char/pfet_01v8_gm_ro.png) |
| SG13G2 sg13_lv_nmos | ![sg13_lv_nmos gm/ID](char/sg13_lv_nmos_gm_id.png) | ![sg13_lv_nmos gm ro](char/sg13_lv_nmos_gm_ro.png) |
| SG13G2 sg13_lv_pmos | ![sg13_lv_pmos gm/ID](char/sg13_lv_pmos_gm_id.png) | ![sg13_lv_pmos gm ro](char/sg13_lv_pmos_gm_ro.png) |
