# Clock generator on SKY130

The clock generator feeds the modulator's integrators. A current-starved ring oscillator runs at 5.12 MHz, a flip-flop divides it by two into the 2.56 MHz frame, and a phase generator cuts the frame into the two non-overlapping halves phi12 and phi34 and the four quarters phi1 to phi4, after section 4.4 of *The Fully Differential Sigma Delta Modulator for Biomedical Audio Front-End Circuit*. A 5-bit trim sets the ring's frequency, and a calibration FSM in Verilog (rtl/cal_fsm.v) sets the trim against an ideal reference clock and then holds it. The layout comes in a later step. Everything here is on the schematic (build/sky130/clkgen.spice), written from designs/clkgen.tcl by nantic/clkgen.tcl after tools/size_clkgen.tcl has sized it.

## Ports

| port | direction | function |
|---|---|---|
| TRIM0 to TRIM4 | input | trim code, binary (TRIM4 is the MSB); a higher code runs faster |
| RST | input | high clears the divider and holds every phase low; CLK keeps running |
| CLK | output | the ring's clock, 5.12 MHz after calibration |
| PHI12, PHI34 | output | the two halves of the 2.56 MHz frame, non-overlapping |
| PHI1, PHI2 | output | the two quarters inside PHI12 |
| PHI3, PHI4 | output | the two quarters inside PHI34 |
| VDD, VSS | supply | 1.8 V and ground |

## The ring and its trim

The ring has nine stages. Each stage is an inverter (2/0.15 um nMOS, 4/0.15 um pMOS) between a pull-up starver and a pull-down starver (30/2 um and 10/2 um), and each ring node carries an nMOS capacitor to VSS and a pMOS capacitor to VDD of equal size, so that both edges see the same capacitance. We chose nine stages rather than five because the quarters of the frame are cut at both edges of CLK, so the duty cycle of the ring goes straight into the phase lengths. With five stages the slow node edges let the threshold of the CLK buffer move the duty cycle to 47.8 % at fs_27, which left phi1 at 87.4 ns, under the 88 ns phase of the settle bench. Nine stages make the edges nearly twice as steep, and the duty cycle stays between 48.7 and 51.1 % at all 15 corners.

The starvers mirror one trimmed current. A pMOS with its gate at VSS (4/2 um) is the reference, well above threshold so that its current moves little over the corners, and it feeds an nMOS diode. The always-on base leg and the five binary legs mirror that diode into the pMOS diode of the pull-up starvers, and a second mirror feeds the nMOS diode of the pull-down starvers. Each starver has the width of its diode, so the pull-up and pull-down currents are the same trimmed current. Code c adds c units to the base, so the frequency steps are nearly equal in hertz and the largest relative step sits at code 0.

The diode, the base leg and the legs are arrays of one unit device (0.42/2 um, with m in the netlist). The kit's narrow devices do not scale with width: an nMOS of 0.42 um carries 8 % less current per width than a wide one at ss_n40 and 4 % more at tt_27, so a 0.42 um LSB leg beside a wide base leg gave a trim span of 1.16 at ss_n40 and 1.30 at ff_125 where 1.24 was asked. With one unit device everywhere the ratios are whole numbers at every corner. Each bit has one nMOS switch at the source of its legs, 0.42 um wide times the bit's weight, so that every leg drops the same few mV. By our estimate a 0.42 um switch would drop about 12 mV under the MSB legs, which costs a leg in weak inversion about 30 % of its current.

| sized by the tool | value |
|---|---|
| base leg | 58 units |
| reference diode | 193 units (base over the ratio 0.3 of designs/clkgen.tcl) |
| load capacitors | 7.86/2 um, nMOS and pMOS on every node |
| predicted spread of code 0 over the nine corners | 1.1755 |
| trim span | 1.533 |

The bias draws about 64 uA at tt_27 and code 0 (39.5 uA in the reference and 12 uA in each of the two mirrors, from the ngspice operating point), and the ring's switching adds to it. No row of the specification limits it, but it is more than the amplifier's 60 uA, and a lower reference current is the first thing to try when the clock gets a power row.

## Sizing

The sizer solves the bias chain node by node with the gm/ID tables: the reference into its diode, the legs into the pull-up diode, the mirror into the pull-down diode. For the ring it integrates the node voltages in time. Each stage pulls up through its inner pMOS and its starver in series and down likewise, taking the smaller current of each series pair, and each node has the capacitance C(V) of its load capacitors, the gates of the next stage, the drains of its own stage and 5 fF of wiring, all from the tables. The stage delays of the last period give the frequency: a period is one rising and one falling delay for every stage. tests/ring.test checks the integration on an ideal ring of 1 uA starvers and 1 pF nodes, which must run at 1 / (10 x 0.9 us).

The trim is sized for span. The base count makes the span the nine-corner spread of code 0 times 1.1, times an allowance on each side, and the load width then centres the span on 5.12 MHz in log frequency with the allowances set aside. Two things lie outside the nine table corners. The tables hold no sf or fs, and in the schematic sweep fs_n40 runs code 0 at 6.5 % above ff_n40 while sf_n40 runs code 31 at 3.5 % under ss_n40. The model also runs 4 to 10 % slow against the schematic (table below), which has no wiring yet. So designs/clkgen.tcl gives the fast side an allowance of 1.14 and the slow side 1.04. With 1.1 alone, the first sizing left code 0 of ff_n40 at 5.24 MHz and of fs_n40 at 5.58 MHz, above the target, so those corners had no code under it.

The prediction check, `make clock-prediction` (tools/ring_prediction.tcl), simulates at each table corner the code that the sizer predicts nearest 5.12 MHz and holds the predicted frequency within 25 % of ngspice. At the commit below:

| corner | code | predicted (MHz) | simulated (MHz) | error |
|---|---|---|---|---|
| tt_n40 | 14 | 5.137 | 5.283 | -2.8 % |
| tt_27 | 17 | 5.104 | 5.536 | -7.8 % |
| tt_125 | 23 | 5.148 | 5.736 | -10.2 % |
| ff_n40 | 12 | 5.136 | 5.459 | -5.9 % |
| ff_27 | 16 | 5.101 | 5.595 | -8.8 % |
| ff_125 | 23 | 5.142 | 5.754 | -10.6 % |
| ss_n40 | 17 | 5.102 | 5.047 | +1.1 % |
| ss_27 | 19 | 5.130 | 5.447 | -5.8 % |
| ss_125 | 23 | 5.124 | 5.676 | -9.7 % |

The bias currents agree with the ngspice operating point within 2.3 %, and the node slopes within a few percent, so most of the error sits in how soon a stage starts to switch. We tried the internal nodes between starver and inner device as states of their own (their charge helps the next edge), and inner devices of the table's 5 um width; neither made the errors smaller. The 5 fF of wiring make 3 % of it, since the schematic has none. The planted fault tests/faults/ring_stage_count_half.patch counts half the stages in the period; the sizer then sizes the ring for twice the frequency it predicts, and the check fails at all nine corners with errors of +83 to +113 % (the [[fault]] entry of signoff/clkgen_sky130.toml).

## Divider and phase generator

The divider is the six-NAND edge-triggered flip-flop with clear, toggling on ckd, which is the buffered ring clock two inverters later. The delay puts every change of phi12 and phi34 after the quarter that ends with it, and the last of the two inverters is a driver: with a slow falling ckd the flip-flop toggled on the falling edge at ff_n40. NOR latches with delay chains of two long inverters (0.42/2 um) give the non-overlapping pairs phi12 and phi34 from the divider and a and b from CLK. phi1 to phi4 are NAND products of a or b with the PHI12 or PHI34 output itself, so a quarter cannot start before its half has risen, and a quarter ends on the edge of a or b, which comes two gate delays before its half falls. Every output has a driver (1.68/3.36 um), and the benches load each phase with 200 fF.

## Calibration

The calibration FSM sets the trim by successive approximation, MSB first, and then holds it. Each decision counts cycles of a 256 MHz reference over a whole number of ring periods (reciprocal counting), after one ring edge that lets the ring settle at the trial code. A count at or above the target of 400 means the ring runs at or under 5.12 MHz, so the trial bit is kept. After the LSB, one last window measures the neighbour of the chosen code, and the FSM holds whichever of the two has the smaller frequency error, which it compares as (n_low - 400) n_high against (400 - n_high) n_low from the two counts. An exact tie keeps the lower code. A search ending at code 31 needs no last window.

| port | direction | function |
|---|---|---|
| ref_clk | input | reference clock, 256 MHz |
| ring | input | the ring's CLK |
| rst | input | synchronous to ref_clk, high restarts the search |
| trim[4:0] | output | trial code during the search, then the held code |
| done | output | high once the code is held |
| windows[3:0] | output | measurements made, 6 (5 when the search ends at code 31) |

We count reference cycles over ring periods rather than ring cycles in a reference window, because the resolution is then set by the reference and not by the window length. 400 counts resolve 0.25 % in 8 ring periods (1.6 us), where counting ring cycles in a window of a 1 MHz reference needs about 40 us for 0.5 %. The MSB only needs a coarse count, so the windows grow from 2 periods for the MSB to 8 for bit 2 and below, and a count of a short window is scaled up to the 8-period window before the comparison. A whole search takes 44 ring periods, about 8.6 us. In the schematic at tt_27 the ring settles within the period in which the code changes (its next period is within 0.05 % of the later ones), so one edge is skipped before each count. A window that sees too few ring edges within twice its nominal length ends as a slow ring, so a stopped ring drives the code to 31 and the search still ends. Every one of these numbers is set in designs/clkgen.tcl, and tools/build_fsm.tcl passes them to the Verilog as parameters.

`tests/fsm.test` runs the stand-alone test rtl/cal_fsm_tb.v in Icarus Verilog with a behavioural ring whose period follows the code: the nearest code of a ring with 1.5 % steps, codes at both ends of the range, targets just under and just over the midpoint of two codes and an exact tie, with counts made free of quantisation by ring periods on the reference grid, a stopped ring, rings that ignore the trim on either side of the target, a reset in the third window, and a code exactly at the target. With the FSM's sense swapped, 11 of its 13 cases fail.

In the cal bench the FSM runs inside ngspice through d_cosim, as a Verilator model that `make fsm` builds with ngspice's vlnggen script (build/rtl/cal_fsm.so). The reference is a d_osc, bridges turn CLK into the FSM's ring input and the FSM's outputs into the TRIM levels, and the clock generator's RST is the inverse of done, so the divider and phases start once the code is held. The transient pauses when done rises and goes on for 4 more ring periods after the second CLK edge, over which the bench measures the frequency. It prints freq_err_pct, final_code, windows, held and held_us, and a run whose code is never held, or whose CLK stops after the hold, prints freq_err_pct = -100, which fails the row. The node names of the digital side carry a prefix of their own, because ngspice folds the case of node names and a digital trim4 beside the analog TRIM4 is one node.

Two things of ngspice 45 set the deck. The XSPICE bridges cut the transient's trtol to 1, so the deck sets xtrtol=7, the value of every other clock bench, which gives the same frequency after the hold within 0.02 % at tt_27 in 27 % less CPU time. And the first pause of a run with XSPICE devices is reported as "Too many iterations without convergence" (a pause at a time gives the same line). The run resumes from there, and its frequency after the hold agrees with a run without the pause within 0.04 % at tt_27.

The planted fault tests/faults/cal_fsm_sense_swapped.patch keeps a trial bit when the ring runs faster than the target. Our own row cal_freq_tt holds the 5 % limit at tt_27 alone, so that the fault costs one calibration transient. Under the fault the search runs to code 31, 28.7 % over 5.12 MHz.

## Benches

| bench | what it does | figures | CPU a corner |
|---|---|---|---|
| freq | the 32 codes in one ngspice run, RST held, each from the ring's initial condition to the second rising edge of CLK | code N: f, f_low_mhz, f_high_mhz, low_margin_pct, high_margin_pct, code_nearest, err_nearest_pct, step_bottom_pct, step_top_pct, step_max_pct, monotonic, and at a table corner code_nearest_pred and f_pred_err_pct | 27.4 s at tt_27, 41.0 s at ff_n40 (budget 60 s) |
| cal | the FSM's search through d_cosim with RST held, then 4 periods after the hold with RST released, 1 ns step | freq_err_pct, final_code, windows, held, held_us, f_mhz, tail_periods | 29.4 s at tt_27, 43.7 s at ff_n40 (budget 60 s, extracted) |
| phases | successive approximation for the code nearest 5.12 MHz (five trial codes and the nearer of the last two), then 1,150 ns with RST released and a 0.1 ns step, measured from 300 ns on (nantic/phases.tcl) | gap_min_ns and every gap, cover_ok, cover_short_ns, phase_short_ns, phi1_ns to phi4_ns, duty_pct, period_ns, frame_ns, trim_code, f_mhz | 19.6 s at tt_27, 24.9 s at ff_n40 (budget 30 s) |

The CPU times of freq and phases are `/usr/bin/time` of `tclsh bench/clock.tcl` on the schematic at commit f7de7e9, one at a time, and those of cal the user time of `signoff sim signoff/clkgen_sky130.toml cal --corner CORNER --schematic`, one at a time, on the working tree that became commit COMMIT_CAL. gap_min_ns is the least of the six gaps of phi1 to phi4 and the gap of phi12 and phi34. When a cover fails or a phase is shorter than the 88 ns of the settle bench, it is the negative of the larger shortfall instead, so the binding 1 ns row fails on either fault. tests/phases.test checks the measure on synthetic waveforms (overlaps of phi12 and phi34 in both orders, a failed cover at each end, a short phase at each end of the list, cases 0.01 ns past each limit, and missing, garbled and too short waveforms).

Cheaper benches, shown before and after:

- freq: the first version ran each code for 700 ns and took the mean period from the second rising edge on. Ending at the second edge (500 ns) gives the same 32 frequencies at ff_n40 within 0.52 % (mean 0.17 %), which is the scatter of one period against the next in the longer run (up to 0.5 %), and cut the CPU time from 56.2 s to 38.4 s. A 2 ns step instead of 1 ns moved code 19 by 1.07 % and was not taken.
- phases: against a 0.05 ns step, the 0.1 ns step gives every gap within 0.9 % and every phase within 0.5 % at tt_27. With a 0.5 ns step the flip-flop toggled twice on one edge in the simulation and the cover failed, and 0.2 ns moved one gap by 2 %.

## Corners on the schematic

`signoff run signoff/clkgen_sky130.toml` on the working tree that became commit COMMIT_CAL ends in SIGNOFF OPEN. Every binding row is met on the schematic at all 15 corners, and the rows stand in signoff/pending only because there is no layout yet. Both planted faults are caught. The freq and phase tables are the same to the last digit as those of the run at commit f7de7e9. Tables by `tclsh tools/clock_table.tcl`, which also writes every code at every corner, predicted and simulated, to doc/clkgen_sky130_freq.tsv.

| corner | code 0 (MHz) | code 31 (MHz) | under (%) | over (%) | nearest code | predicted nearest | error (%) | largest step (%) | prediction error at nearest (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 4.254 | 6.591 | 20.3 | 28.7 | 12 | 17 | +0.63 | 2.10 | -7.7 |
| ss_n40 | 3.971 | 5.922 | 28.9 | 15.7 | 18 | 17 | +0.12 | 1.95 | 0.8 |
| ss_27 | 4.102 | 6.269 | 24.8 | 22.4 | 14 | 19 | -0.50 | 2.28 | -6.1 |
| ss_125 | 3.986 | 6.274 | 28.5 | 22.5 | 15 | 23 | -0.59 | 2.09 | -9.8 |
| tt_n40 | 4.285 | 6.493 | 19.5 | 26.8 | 12 | 14 | +0.43 | 1.81 | -2.9 |
| tt_125 | 4.001 | 6.365 | 28.0 | 24.3 | 15 | 23 | +0.34 | 2.16 | -10.4 |
| ff_n40 | 4.502 | 6.940 | 13.7 | 35.5 | 8 | 12 | +0.31 | 1.88 | -5.9 |
| ff_27 | 4.311 | 6.800 | 18.8 | 32.8 | 10 | 16 | -0.24 | 2.05 | -8.7 |
| ff_125 | 3.997 | 6.380 | 28.1 | 24.6 | 15 | 23 | +0.32 | 2.08 | -10.5 |
| sf_n40 | 3.781 | 5.738 | 35.4 | 12.1 | 21 | none | -0.16 | 1.92 |  |
| sf_27 | 3.826 | 5.971 | 33.8 | 16.6 | 19 | none | +0.47 | 2.14 |  |
| sf_125 | 3.693 | 5.883 | 38.6 | 14.9 | 20 | none | -0.42 | 2.09 |  |
| fs_n40 | 4.799 | 7.272 | 6.7 | 42.0 | 4 | none | +0.09 | 1.83 |  |
| fs_27 | 4.669 | 7.258 | 9.7 | 41.8 | 6 | none | +0.79 | 1.89 |  |
| fs_125 | 4.314 | 6.866 | 18.7 | 34.1 | 10 | none | +0.16 | 1.88 |  |

"under" is how far 5.12 MHz lies above code 0 and "over" how far code 31 lies above 5.12 MHz; our own rows span_under and span_over ask for 3 % each, and trim_monotonic for a frequency that rises with every code, which it does at every corner. The nearest code misses 5.12 MHz by 0.79 % at most.

| corner | code | f (MHz) | gap_min_ns | cover | phi1-phi2 (ns) | phi2-phi3 (ns) | phi4-phi1 (ns) | phi12-phi34 (ns) | shortest phase (ns) | duty (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 12 | 5.162 | 3.41 | 1 | 3.61 | 4.27 | 4.17 | 3.41 | 92.26 | 49.78 |
| ss_n40 | 18 | 5.123 | 3.53 | 1 | 3.79 | 4.65 | 4.49 | 3.53 | 92.98 | 49.97 |
| ss_27 | 14 | 5.105 | 3.95 | 1 | 4.20 | 5.07 | 4.90 | 3.95 | 92.21 | 49.57 |
| ss_125 | 15 | 5.083 | 4.35 | 1 | 4.59 | 5.44 | 5.31 | 4.35 | 91.36 | 49.27 |
| tt_n40 | 12 | 5.165 | 3.09 | 1 | 3.35 | 4.07 | 3.94 | 3.09 | 93.15 | 50.10 |
| tt_125 | 15 | 5.149 | 3.66 | 1 | 3.84 | 4.55 | 4.46 | 3.66 | 91.83 | 49.58 |
| ff_n40 | 8 | 5.121 | 2.77 | 1 | 2.95 | 3.52 | 3.44 | 2.77 | 93.87 | 50.13 |
| ff_27 | 10 | 5.085 | 3.00 | 1 | 3.13 | 3.74 | 3.66 | 3.00 | 94.05 | 49.94 |
| ff_125 | 15 | 5.144 | 3.17 | 1 | 3.31 | 3.92 | 3.87 | 3.17 | 92.98 | 49.85 |
| sf_n40 | 21 | 5.140 | 3.44 | 1 | 3.70 | 4.41 | 4.23 | 3.44 | 91.44 | 51.13 |
| sf_27 | 19 | 5.130 | 3.72 | 1 | 3.92 | 4.58 | 4.47 | 3.72 | 91.71 | 50.80 |
| sf_125 | 20 | 5.104 | 3.92 | 1 | 4.11 | 4.80 | 4.70 | 3.92 | 92.81 | 50.52 |
| fs_n40 | 4 | 5.113 | 2.84 | 1 | 3.06 | 3.81 | 3.64 | 2.84 | 92.00 | 49.12 |
| fs_27 | 6 | 5.152 | 3.15 | 1 | 3.33 | 4.10 | 3.98 | 3.15 | 90.54 | 48.82 |
| fs_125 | 10 | 5.125 | 3.43 | 1 | 3.63 | 4.34 | 4.26 | 3.43 | 90.32 | 48.67 |

The calibration holds the nearest code at 14 of the 15 corners. At fs_27 codes 5 and 6 miss 5.12 MHz by -0.83 % and +0.79 %, closer than the count's resolution of 0.25 %, and the FSM holds code 5. The worst error after the hold is -0.83 % there, inside the binding 5 % of cal_freq and the 1 % of the stretch row cal_freq_fine at every corner. The frequency after the hold is measured with RST released and the freq bench's with RST held, so the two simulations of the held code agree within 0.17 %.

| corner | held code | nearest code (freq) | f after hold (MHz) | error (%) | freq bench at held code (MHz) | difference (%) | windows | held at (us) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 12 | 12 | 5.1560 | +0.70 | 5.1525 | +0.07 | 6 | 9.75 |
| ss_n40 | 18 | 18 | 5.1205 | +0.01 | 5.1261 | -0.11 | 6 | 9.56 |
| ss_27 | 14 | 14 | 5.0992 | -0.41 | 5.0945 | +0.09 | 6 | 9.85 |
| ss_125 | 15 | 15 | 5.0927 | -0.53 | 5.0899 | +0.05 | 6 | 9.95 |
| tt_n40 | 12 | 12 | 5.1486 | +0.56 | 5.1422 | +0.12 | 6 | 9.75 |
| tt_125 | 15 | 15 | 5.1349 | +0.29 | 5.1376 | -0.05 | 6 | 9.93 |
| ff_n40 | 8 | 8 | 5.1347 | +0.29 | 5.1356 | -0.02 | 6 | 9.80 |
| ff_27 | 10 | 10 | 5.1069 | -0.25 | 5.1078 | -0.02 | 6 | 9.60 |
| ff_125 | 15 | 15 | 5.1354 | +0.30 | 5.1365 | -0.02 | 6 | 9.94 |
| sf_n40 | 21 | 21 | 5.1130 | -0.14 | 5.1119 | +0.02 | 6 | 9.68 |
| sf_27 | 19 | 19 | 5.1351 | +0.29 | 5.1439 | -0.17 | 6 | 9.64 |
| sf_125 | 20 | 20 | 5.0969 | -0.45 | 5.0987 | -0.04 | 6 | 9.63 |
| fs_n40 | 4 | 4 | 5.1230 | +0.06 | 5.1244 | -0.03 | 6 | 9.41 |
| fs_27 | 5 | 6 | 5.0774 | -0.83 | 5.0763 | +0.02 | 6 | 9.57 |
| fs_125 | 10 | 10 | 5.1369 | +0.33 | 5.1284 | +0.17 | 6 | 9.61 |

The binding row phase_gap (at least 1 ns) holds with 2.77 ns at ff_n40. The stretch row phase_gap_wide (5 ns) is missed at every corner: a quarter is 97.66 ns, so wider gaps would take the shortest phase, 90.32 ns at fs_125, toward the 88 ns of the settle bench, and we kept the phase length. The phi2-phi3 and phi4-phi1 gaps exceed phi1-phi2 because the divider and the phi12 latch add their delays there.

## The calibration transient

Before the FSM existed, `tclsh tools/time_clock.tcl sky130 tt_27 128` ran the clock generator for 128 us at code 16 on the schematic with the divider and phases working: 227.4 s of CPU, about 1.8 s a microsecond, so a calibration that counted ring cycles in 40 us windows would have cost four times the 60 s budget. With reciprocal counting the search ends after 9.4 to 10.0 us at the 15 corners, and the whole transient with its tail takes 29.4 s of CPU at tt_27 and 43.7 s at ff_n40 on the schematic. ff_n40 is the slowest corner here, as it is for the freq bench. The extracted netlist has not been timed, since the layout does not exist yet.

## Not done yet

- The layout, its sign-off after extraction and the views.
- The clock generator on SG13G2, and the crossings study of the clock.
