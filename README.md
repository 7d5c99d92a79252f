# Nantic

Nantic is a gm/ID and equation sizing tool written in Tcl. We use it to design the amplifier and the clock of an inverter-amplifier switched-capacitor delta-sigma modulator for audio-band biomedical front ends (20 kHz band, 2.56 MHz sampling). One Tcl design source writes the netlists, testbenches and Magic layouts for SKY130 at 1.8 V and for IHP SG13G2 at 1.2 V.

The first block is the sliced tri-state inverter amplifier. On SKY130 `signoff run signoff/invamp_sky130.toml` ends in SIGNOFF PASS (at commit 2828232, on clean clones in CI since d7b6616, and at commit 810e996 for the design re-sized on gm/ID tables made at the nMOS finger's own width). On SG13G2 the same generator draws its layout, and `signoff run signoff/invamp_sg13g2.toml` ends in SIGNOFF PASS at commit 810e996: DRC, LVS, extraction, the views and the faults pass, and every row of the specification and our own ugf and current rows at 0 C and 75 C hold at every corner after extraction, with 0.6 um nMOS fingers whose finer trim steps hold the narrow window at ff 75 C. The second block, the clock generator (a trimmed ring oscillator with its divider, four-phase generator and calibration FSM), is built on SKY130 as a schematic. On the working tree that became commit 3ac384b, `signoff run signoff/clkgen_sky130.toml` meets every row of the specification and every one of our own rows on the schematic at 15 corners (frequency span, monotonic trim, calibration, phase gaps, start-up, and a supply current of at most 40 uA, 39.8 uA at ff_125), and misses the stretch rows phase_gap_wide at every corner and cal_freq_fine at ff_n40. Every row stands in signoff/pending until the layout is built, so the run ends in SIGNOFF OPEN (doc/clkgen.md). doc/invamp.md and doc/invamp_sg13g2.md describe the two amplifiers, doc/datasheet_sky130.md and doc/datasheet_sg13g2.md give their figures at every corner, doc/thesis.md compares the amplifier with the one of the thesis it follows, and doc/design_review.rst lists the review cases and what covers them.

## Setting up

    make          # sizes, netlists, layout and views in build/
    make test     # the tcltest suite, the table and prediction checks, then the sign-off of every block
    make -j8 char # rebuild the 36 gm/ID tables in tests/cases/char

`make` works with PDK_ROOT unset, which then defaults to /opt/pdk. Besides the 36 committed tables at 5 um, `make` builds tables of the amplifier's nMOS at its finger width into build/KIT/tables (18 tables, about 2 CPU-minutes), because the kits give a narrow nMOS much less current per width (doc/sizer.md). On 8 cores `make -j8` takes about four minutes from a clean tree, most of it sizing the ring of the clock generator (3.0 and 3.7 minutes in two runs of tools/size_clkgen.tcl on this design). `.ci/run` on a clean clone at commit 0359d38 took 2,827 s on this 8-core machine and 235 CPU-minutes (231.1 user and 3.9 system), with the three sign-offs running side by side and ending in SIGNOFF PASS for both amplifiers and SIGNOFF OPEN for the clock. That is over both budgets, 30 minutes and 120 CPU-minutes. The wall times of the sign-off groups were: invamp_sky130 spec 1,358 s and faults 504 s, invamp_sg13g2 spec 900 s and faults 317 s, clkgen_sky130 spec 1,370 s and faults 592 s. At commit f51dd17, before the SG13G2 amplifier grew to 15 fingers and the finger tables were built, the same run took 2,593 s and 219 CPU-minutes. CI does not print CPU time per configuration; by the bench times of doc/clkgen.md, section "Benches", the clock configuration takes about 60 CPU-minutes with its faults (our estimate, not measured), against its budget of 30, and its phases, start-up, freq and cal benches are each over their budgets a corner. The same run took 2,204 s and 205.6 CPU-minutes at c2aa9d7, and 1,620 s and 149 CPU-minutes at bb13f3d, when the machine ran about 1.4 times faster. The benches must get cheaper before more configurations come. `make test` runs `tclsh tests/all.tcl`, which closes with a line `N passed, M failed`, then `make char-check`, which rebuilds one gm/ID table per kit and compares it with the committed copy, `make prediction`, which holds the sizer's predictions to the ngspice operating point of the emitted netlists and its ugf and current errors within the error band recorded in designs/invamp_band.tsv (doc/sizer.md), `make clock-prediction`, the same for the ring's frequency, and then `signoff run` on each configuration in signoff/. doc/characteriser.md describes the tables and doc/sizer.md the sizer. A failing test case that stays in is listed in tests/misses with its reason. `.ci/run` installs what it needs, runs `make test` and prints signoff/pending, the sign-off's notes on stretch rows, the wall time, the CPU time and the verdict of every sign-off configuration. `make netlist` also evaluates the trim decoder of each emitted netlist at switch level (tools/decoder_check.tcl) and removes a netlist whose enables do not follow the thermometer code.

Two studies gate nothing and run on demand. `make mc` draws 500 fixed-seed mismatch samples on the extracted netlist at each of tt_27, ss_n40 and tt_125 with `signoff sim` (about 33 minutes on 8 cores at commit cb6ffc5; the datasheets now hold runs of 100 samples a corner, 2 chunks of 50 with `tclsh tools/mc.tcl run`, about 19 minutes for SKY130 on 8 cores) and writes their summary and histograms for the datasheet, and `make mc MC_BUILD=sg13g2` does the same on SG13G2 at ff_27, ff_125 and tt_125 (20 minutes on 8 cores). `make pelgrom` then reads the samples at tt_27 at the code most of them chose, and compares the spread of the current and the ugf there with a hand estimate from the kit's own mismatch parameters (`make pelgrom PELGROM_BUILD=sg13g2 PELGROM_CORNER=ff_27` for SG13G2, whose make mc holds no tt_27). `make crossings` runs the capacitor and supply crossings on the extracted netlist of a finished sign-off run (about 6 minutes). doc/invamp.md and doc/invamp_sg13g2.md give the results.

The clock generator has targets of its own: `make clock` sizes it and writes build/sky130/clkgen.spice, `make fsm` builds the Verilator model of the calibration FSM (rtl/cal_fsm.v) that the cal bench runs inside ngspice, `make clock-prediction` holds the ring model's predicted frequency within 25 % of ngspice at every table corner, `tclsh tools/clock_table.tcl` prints the frequency, phase and calibration tables of a sign-off run, `tclsh tools/bias_check.tcl sky130 tt_27 0` holds the ring model's bias chain to an ngspice operating point, `tclsh tools/phases_at_code.tcl` simulates the phases at a given code for the comparison with the phases bench's code above, and `tclsh tools/time_clock.tcl sky130 tt_27 128` times a long transient.

To size for another specification, give the sizer a limits file and a folder of its own, and emit from the same folder:

    tclsh tools/size.tcl sky130 build/mine my.limits.toml
    tclsh tools/emit.tcl sky130 build/mine

## Results

`signoff run` writes into build/signoff/NAME/: report.json holds the verdict, the figures and every check with its items, and spec/table.md and spec/values.csv hold every row at every corner. Each bench run keeps its deck and log in spec/BENCH/CORNER/. `tclsh tools/corner_table.tcl build/signoff/invamp_sky130 signoff/invamp_sky130.limits.toml` prints the rows with their trim codes and margins.

One bench at one corner runs without the rest of the sign-off, on the extracted netlist or on the schematic:

    signoff sim signoff/invamp_sky130.toml settle --corner ss_125
    signoff sim signoff/invamp_sky130.toml ac --corner tt_27 --schematic

The plots are PNG files beside the documents: doc/char/ for the gm/ID tables (`make char-plots`) and doc/sky130_*.png and doc/sg13g2_*.png for the datasheets (`make datasheet` and `make datasheet DATASHEET_BUILD=sg13g2`, after a sign-off run and `make mc` of that build), and doc/sky130_layout.png and doc/sg13g2_layout.png, pictures of the two layouts (`make layout-png`, with KLayout). The plot targets need gnuplot (`apt-get install gnuplot-nox`), and nothing in `make test` uses it.

## Tools

The project needs these tools on PATH: tclsh 8.6 (tcltest comes with it), GNU make and patch, ngspice, Magic, Netgen, KLayout, xschem (tests/symbol.test netlists the symbol), OpenVAF (tests/veriloga.test compiles the Verilog-A view), Icarus Verilog (tests/fsm.test runs the FSM's stand-alone test), Verilator and g++ (ngspice's vlnggen script compiles the FSM for d_cosim) and `signoff`, with the process kits under PDK_ROOT (default /opt/pdk). gnuplot is needed only for the plots. `signoff` is the project's sign-off. It builds nothing and judges what the project built, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which holds every figure not met yet and every part not built yet, each with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| nantic/ | the Tcl package: kits, characteriser and table reader, sizer, trim choice, netlist emitter, bench measurements |
| designs/ | the design source of each block (design choices, the integrator's capacitors and the load, the ring's sizes and the phase generator's gates), and the first-cut sizing sweep |
| bench/ | the command benches, run as `tclsh bench/run.tcl NAME LIMITS` (amplifier) and `tclsh bench/clock.tcl NAME LIMITS` (clock generator) |
| layout/ | Magic Tcl layout generators |
| rtl/ | the calibration FSM and its Icarus testbench |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | tcltest files, tests/cases (own inputs and the gm/ID tables), tests/faults (planted faults) |
| tools/ | command-line drivers: sizer, emitter, characteriser, table comparison, plots, reports |
| views/KIT/ | hand-over views: LEF, xschem symbol, Verilog-A model |
| doc/ | design notes, datasheets and the design review table |
