# Nantic

Nantic is a gm/ID and equation sizing tool written in Tcl. We use it to design the amplifier and the clock of an inverter-amplifier switched-capacitor delta-sigma modulator for audio-band biomedical front ends (20 kHz band, 2.56 MHz sampling). One Tcl design source writes the netlists, testbenches and Magic layouts for SKY130 at 1.8 V and for IHP SG13G2 at 1.2 V.

The first block is the sliced tri-state inverter amplifier on SKY130, signed off with SIGNOFF PASS. doc/invamp.md describes it, doc/datasheet_sky130.md gives its figures at every corner, and doc/design_review.rst lists the review cases and what covers them.

## Setting up

    make          # sizes, netlists and layouts in build/
    make test     # the tcltest suite, the table and prediction checks, then the sign-off of every block
    make -j8 char # rebuild the 36 gm/ID tables in tests/cases/char

`make test` runs `tclsh tests/all.tcl`, which closes with a line `N passed, M failed`, then `make char-check`, which rebuilds one gm/ID table per kit and compares it with the committed copy, `make prediction`, which holds the sizer's predictions to the ngspice operating point of the emitted netlists, and then `signoff run` on each configuration in signoff/. doc/characteriser.md describes the tables and doc/sizer.md the sizer. A failing test case that stays in is listed in tests/misses with its reason. `.ci/run` installs what it needs, runs `make test` and prints signoff/pending.

## Tools

The project needs these tools on PATH: tclsh 8.6 with tcllib, ngspice, Magic, Netgen, KLayout and `signoff`, with the process kits under PDK_ROOT (default /opt/pdk). `signoff` is the project's sign-off. It builds nothing and judges what the project built, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which holds every figure not met yet and every part not built yet, each with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| nantic/ | the Tcl package: kits, characteriser and table reader, sizer, trim choice, netlist emitter, bench measurements |
| designs/ | the design source of each block, and the first-cut sizing sweep |
| bench/ | the command benches, run as `tclsh bench/run.tcl NAME` |
| layout/ | Magic Tcl layout generators |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | tcltest files, tests/cases (own inputs and the gm/ID tables), tests/faults (planted faults) |
| tools/ | command-line drivers: emitter, characteriser, table comparison, plots, reports |
| views/KIT/ | hand-over views: LEF, xschem symbol, Verilog-A model |
| doc/ | design notes, datasheets and the design review table |
