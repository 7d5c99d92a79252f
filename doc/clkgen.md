# Clock generator on SKY130

The clock generator feeds the modulator's integrators. A current-starved ring oscillator runs at 5.12 MHz, a flip-flop divides it by two into the 2.56 MHz frame, and a phase generator cuts the frame into the two non-overlapping halves phi12 and phi34 and the four quarters phi1 to phi4, after section 4.4 of *The Fully Differential Sigma Delta Modulator for Biomedical Audio Front-End Circuit*. A 5-bit trim sets the ring's frequency, and a calibration FSM in Verilog (rtl/cal_fsm.v) sets the trim against an ideal reference clock and then holds it. The layout comes in a later step. Everything here is on the schematic (build/sky130/clkgen.spice), written from designs/clkgen.tcl by nantic/clkgen.tcl after tools/size_clkgen.tcl has sized it.

## Ports

| port | direction | function |
|---|---|---|
| TRIM0 to TRIM4 | input | trim code, binary (TRIM4 is the MSB); a higher code runs faster. The count follows bits in designs/clkgen.tcl, and the emitter and every bench take the port list from it |
| RST | input | high clears the divider and holds every phase low; CLK keeps running |
| CLK | output | the ring's clock, 5.12 MHz after calibration |
| PHI12, PHI34 | output | the two halves of the 2.56 MHz frame, non-overlapping |
| PHI1, PHI2 | output | the two quarters inside PHI12 |
| PHI3, PHI4 | output | the two quarters inside PHI34 |
| VDD, VSS | supply | 1.8 V and ground |

## The ring and its trim

The ring has nine stages. Each stage is an inverter (2/0.15 um nMOS, 4/0.15 um pMOS) between a pull-up starver and a pull-down starver (30/2 um and 10/2 um), and each ring node carries an nMOS capacitor to VSS and a pMOS capacitor to VDD of equal size, so that both edges see the same capacitance. We chose nine stages rather than five because the quarters of the frame are cut at both edges of CLK, so the duty cycle of the ring goes straight into the phase lengths. With five stages the slow node edges let the threshold of the CLK buffer pull the duty cycle far enough at fs_27 to leave phi1 under the 88 ns phase of the settle bench, in a run made while choosing the stage count that was not kept. Nine stages make the edges nearly twice as steep, and the duty cycle stays between 48.7 and 51.1 % at all 15 corners.

The starvers mirror one trimmed current. A pMOS with its gate at VSS (4/2 um) is the reference, well above threshold so that its current moves little over the corners, and it feeds an nMOS diode. The always-on base leg and the five binary legs mirror that diode into the pMOS diode of the pull-up starvers, and a second mirror feeds the nMOS diode of the pull-down starvers. Each starver has the width of its diode, so the pull-up and pull-down currents are the same trimmed current. Code c adds c units to the base, so the frequency steps are nearly equal in hertz and the largest relative step sits at code 0.

The diode, the base leg and the legs are arrays of one unit device (0.42/2 um, with m in the netlist). The kit's narrow devices do not scale with width: an nMOS of 0.42 um carries 8 % less current per width than a wide one at ss_n40 and 4 % more at tt_27, so a 0.42 um LSB leg beside a wide base leg gave a trim span of 1.16 at ss_n40 and 1.30 at ff_125 where 1.24 was asked. With one unit device everywhere the ratios are whole numbers at every corner. Each bit has one nMOS switch at the source of its legs, 0.42 um wide times the bit's weight, so that every leg drops the same few mV. By our estimate a 0.42 um switch would drop about 12 mV under the MSB legs, which costs a leg in weak inversion about 30 % of its current.

| sized by the tool | value |
|---|---|
| base leg | 58 units |
| reference diode | 193 units (base over the ratio 0.3 of designs/clkgen.tcl) |
| load capacitors | 7.86/2 um, nMOS and pMOS on every node |
| predicted spread of code 0 over the nine corners | 1.1755 |
| trim span | 1.533 |

`tclsh tools/bias_check.tcl sky130 tt_27 0` compares the ring model's bias chain with an ngspice operating point of the emitted netlist. At tt_27 and code 0 the reference carries 39.47 uA and the trimmed current is 11.85 uA in ngspice, against 38.85 and 11.69 uA in the model (-1.6 % and -1.4 %), and at ss_n40 and code 31 the trimmed current is 16.28 uA in the model against 15.73 uA (+3.5 %). With the pull-down mirror the bias takes about 63 uA at tt_27, and the whole clock draws 93.4 uA with the divider running (section "Supply current"), more than the amplifier's 60 uA.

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

The bias currents agree with the ngspice operating point within 3.5 % (tools/bias_check.tcl, above), so most of the error sits in the ring's edges. The sizer stops with an error when its rounds have not settled, that is when the base leg still moves or the margins are out of balance while the centring still moves the load, and tools/size_clkgen.tcl exits 1 when code 0 of any corner runs above 5.12 MHz or code 31 under it. We tried the internal nodes between starver and inner device as states of their own (their charge helps the next edge), and inner devices of the table's 5 um width; neither made the errors smaller. The planted fault tests/faults/ring_stage_count_half.patch counts half the stages in the period; the sizer then sizes the ring for twice the frequency it predicts, and the check fails at all nine corners with errors of +83 to +113 % (the [[fault]] entry of signoff/clkgen_sky130.toml).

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

## Planted faults

| fault | planted in | must fail | seen |
|---|---|---|---|
| ring_stage_count_half | the ring model (nantic/ring.tcl) | `make clock-prediction` | errors of +83 to +113 % at the nine table corners |
| cal_fsm_sense_swapped | the FSM (rtl/cal_fsm.v) | cal_freq_tt | code 31, +28.7 % at tt_27 |
| divider_falling_edge | the divider's clock in designs/clkgen.tcl, from ckb | phase_gap_tt | order_ok 0, gap_min_ns -193.35 ns at tt_27 (-190.43 ns in the sign-off run) |
| phi12_latch_undelayed | the phi12 latch in designs/clkgen.tcl, fed from p34 | phase_gap_tt | gap of phi12 and phi34 0.31 ns at tt_27 |

Our own rows cal_freq_tt and phase_gap_tt hold the binding limits at tt_27 alone, so that each fault costs one run of its bench. The divider and latch faults change no size, so their build emits the netlist again from the sizes already made, instead of running the sizer. The figures in the last column come from `signoff sim` at tt_27 on patched copies of the working tree before the fault entries were written, and the sign-off run below caught all four.

## Benches

| bench | what it does | figures | CPU a corner |
|---|---|---|---|
| freq | every code in one ngspice run with RST held, stepped by a counter clocked by CLK every two periods (one to settle, one measured); the period of a code is the mean of the ring's laps that end in the later half of its measured period | code N: f and scatter, f_low_mhz, f_high_mhz, low_margin_pct, high_margin_pct, code_nearest, err_nearest_pct, step_bottom_pct, step_top_pct, step_max_pct, step_max_code, step_min_pct, step_min_code, scatter_pct, scatter_code, monotonic, and at a table corner code_nearest_pred and f_pred_err_pct | 37.3 to 37.6 s at tt_27, 63.4 to 76.1 s at ff_n40 in a slow session where the previous bench took 45.4 to 52.5 s and 76.1 to 79.1 s (budget 40 s) |
| cal | the FSM's search through d_cosim with RST held, then 4 periods after the hold with RST released, 1 ns step | freq_err_pct, final_code, windows, held, held_us, f_mhz, tail_periods | 29.4 s at tt_27, 43.7 s at ff_n40 (budget 60 s, extracted) |
| phases | successive approximation for the code nearest 5.12 MHz (five trial codes, then the nearer of the last two and the code above, each over 3 periods after the first), then 1,150 ns with RST released and a 0.1 ns step, measured from 300 ns on (nantic/phases.tcl) | gap_min_ns and every gap, cover_ok, cover_short_ns, phase_short_ns, order_ok, frame_ok, frame_error_pct, phi1_ns to phi4_ns, the same at the code above (phi1_above_ns to phi4_above_ns, phase_short_above_ns), duty_pct, period_ns, frame_ns, idd_ua, trim_code, f_mhz, above_code, above_mhz | 36.5 to 40.2 s at tt_27, 46.1 s at ff_n40 (budget 30 s) |
| startup | at codes 0 and 31: 1 us from a state forced into one edge, 2.9 us from a state forced into three edges, and a VDD ramp of 1 us with nothing forced, RST held | f_one_mhz_C, f_three_mhz_C (after 2 us), three_err_pct_C, ramp_edges_C, start_ok | 126 s for the four corners, about 31.5 s a corner (budget 20 s) |

The CPU times of freq are the user time of `signoff sim signoff/clkgen_sky130.toml freq --corner CORNER --schematic` at commit 4da1953, one at a time (section "Frequency of every code"). Those of phases are `/usr/bin/time` of `tclsh bench/clock.tcl` on the schematic at commit f7de7e9, one at a time, and those of cal the user time of `signoff sim signoff/clkgen_sky130.toml cal --corner CORNER --schematic`, one at a time, on the working tree that became commit 9e23606. Those of the phases bench after its change and of the start-up bench are the user time of `signoff sim` on the working tree that became e2ad5fa, when the machine's CPU time varied by a third from run to run: the phases bench before its change took 31.6 to 41.7 s at tt_27 the same way. gap_min_ns is the least of the six gaps of phi1 to phi4 and the gap of phi12 and phi34. When a cover fails or a phase is shorter than the 88 ns of the settle bench, it is the negative of the larger shortfall instead, so the binding 1 ns row fails on either fault. The order and the frame fold in the same way. Every complete phi12 pulse must hold exactly one phi1 followed by exactly one phi2, and every phi34 pulse one phi3 followed by one phi4, else gap_min_ns is minus the length of the worst such half (at least 1 ns), and the frame must be twice the mean CLK period within 1 %, else gap_min_ns is minus the frame's error in ns. The phases are also judged at the code above the bench's own, because the calibration can hold it when its count leaves it one step high. They are computed rather than simulated, as the measured phase less the period's change T (1 - f / f_above), shared between the two halves of CLK by the measured duty cycle (phi1 and phi3 sit in the high half), and a phase under 88 ns there folds into gap_min_ns too. The phases bench's code and the cal bench's held code agree at 13 of 15 corners in the run below. At tt_27 the cal bench holds code 12, which is the phases bench's code above, and at fs_27 it holds code 5, one under the phases bench's, whose phases are longer. The supply current idd_ua is the mean over the whole frames after 300 ns, from one rise of phi12 to the last. tests/phases.test checks the measure on synthetic waveforms (overlaps of phi12 and phi34 in both orders, a failed cover at each end, a short phase at each end of the list, cases 0.01 ns past each limit, and missing, garbled and too short waveforms).

Cheaper benches, shown before and after:

- freq: the first version ran each code for 700 ns and took the mean period from the second rising edge on. Ending at the second edge (500 ns) gave the same 32 frequencies at ff_n40 within 0.52 % (mean 0.17 %) and cut the CPU time from 56.2 s to 38.4 s, but left each code with the first period of CLK, whose error is the scatter described in section "Frequency of every code". The walk over every code in one run replaced those 32 runs. Its frequencies agree with the 500 ns version within 0.36 % at tt_27 and 0.29 % at ff_n40, which is that version's own error against the long runs, and its CPU time is given in that section. A 2 ns step instead of 1 ns moved code 19 of the 500 ns version by 1.07 %, and lengthens the ring's period by 0.35 to 0.78 %, so the walk keeps 1 ns. Two other ways of stepping the code in one run were tried earlier in scratch decks at tt_27 and not taken: pauses on CLK's edges to alter the code (112 s of CPU for 32 codes, since every pause restarts the time step), and a fixed schedule of windows (about 25 us of transient, by estimate 37 s at tt_27 and 58 s at ff_n40).
- phases: against a 0.05 ns step, the 0.1 ns step gives every gap within 0.9 % and every phase within 0.5 % at tt_27. With a 0.5 ns step the flip-flop toggled twice on one edge in the simulation and the cover failed, and 0.2 ns moved one gap by 2 %.

## Frequency of every code

The freq bench walks through every trim code in one transient with RST held (the walk). A ripple counter of XSPICE toggle flip-flops, clocked by CLK through an adc_bridge, drives TRIM0 to TRIM4 through a dac_bridge. It starts counting at the second rising edge of CLK, and its lowest stage divides by two, so every code is held for two periods of CLK. The first lets the bias and the ring settle after the change, and the second is measured. One more stage above the trim bits rises after code 31, and the run pauses there (`stop when`), so the transient lasts as long as the ring needs at that corner, about 12 us at tt_27. A ring that is stopped or far too slow runs into a time-out of twice the walk's length at 5.12 MHz, and the bench then fails because CLK has too few rising edges. The deck sets xtrtol=7, as the cal bench does, and saves only the vectors it writes, which takes 8 % off the CPU time at tt_27.

The period is not taken from CLK. CLK switches within one 1 ns step, so its crossing is interpolated between two samples on either side of the edge and lands near the middle of the step, and a period of CLK is off by up to 1 ns in 150 to 270 ns. The ring nodes swing over several steps, so we time the ring by their crossings at VDD/2. A lap is the time from one crossing of a ring node to its next crossing in the same direction, which is one period of the ring. The period of a code is the mean of the laps that end in the later half of its measured period, about nine of the eighteen a period, so that every lap starts at least half a period after the code changed. The scatter of a code is the largest relative difference between two of those laps, and scatter_pct is the largest scatter over the codes (scatter_code is that code). step_min_pct is the smallest step between neighbouring codes, negative for a falling step, and step_min_code is the lower code of that pair. monotonic is 1 when step_min_pct exceeds twice scatter_pct, because two neighbouring codes whose errors lie on opposite sides can each move the step between them by the scatter.

The figures below come from scratch decks outside the repository, on the netlist of commit c2aa9d7: the 500 ns freq bench's own deck with longer runs and every ring node written. At tt_27 each of codes 0, 10 and 31 ran for 4 us:

| code | CLK, periods after the first: spread | ring node r0, periods after the first: spread | first period of r0 against the later ones |
|---|---|---|---|
| 0 | 0.68 % | 0.005 % | -0.44 % |
| 10 | 0.39 % | 0.005 % | -0.46 % |
| 31 | 0.81 % | 0.015 % | -0.48 % |

The spread is the difference between the longest and shortest period over the mean. The first period of r0 starts from its initial condition, and the 500 ns bench took its frequency from the first period of CLK, which carries both errors. The step was checked on codes 0 and 31 at tt_27 over 2 us against a 0.1 ns step: the ring's mean period is 0.12 and 0.16 % longer with 1 ns and 0.35 and 0.78 % longer with 2 ns, and a 4 ns step scatters the laps by 0.3 to 0.8 %.

For the long runs, all 32 codes ran for 1,300 ns each with the bench's 1 ns step at tt_27 and at ff_n40, and the reference period of a code is the mean of every lap after the first at all nine nodes (63 to 126 laps a code, spread within a code at most 0.030 % at tt_27 and 0.070 % at ff_n40). Against them:

| corner | bench | worst error | mean error | smallest step | scatter_pct |
|---|---|---|---|---|---|
| tt_27 | 500 ns runs from the initial condition, at c2aa9d7 | 0.36 % | 0.12 % | 1.05 % (codes 30 to 31) | not measured |
| tt_27 | walk, at 4da1953 | 0.066 % (code 16) | 0.008 % | 1.14 % (codes 30 to 31) | 0.036 % (code 16) |
| ff_n40 | 500 ns runs from the initial condition, at c2aa9d7 | 0.28 % | 0.10 % | 0.77 % (codes 30 to 31) | not measured |
| ff_n40 | walk, at 4da1953 | 0.056 % (code 16) | 0.007 % | 1.15 % (codes 30 to 31) | 0.031 % (code 16) |

The 500 ns bench read the step from code 30 to 31 at ff_n40 as 0.77 %, where the long run gives 1.15 %. The walk's scatter stays under a tenth of the smallest step, where a quarter was asked. Its largest scatter and error are at code 16, where every trim bit switches: the laps after that change still drift by about 0.03 % in the later half of the measured period, and the frequency lands 0.06 % above the long run's. A lap that starts right after a change is off by up to 0.2 %, so the laps of the first half are left out.

The CPU time was measured before and after in one session, as the user time of `signoff sim signoff/clkgen_sky130.toml freq --corner CORNER --schematic`, one run at a time and alternating between the 500 ns bench (bench/clock.tcl, nantic/clock.tcl and nantic/freqs.tcl checked out from c2aa9d7) and the walk (4da1953):

| corner | 500 ns bench, two runs | walk, two runs |
|---|---|---|
| tt_27 | 45.4 s, 52.5 s | 37.6 s, 37.3 s |
| ff_n40 | 76.1 s, 79.1 s | 63.4 s, 76.1 s |

The machine ran far slower in this session than when the 500 ns bench took 27.4 s at tt_27 and 41.0 s at ff_n40 (commit f7de7e9), and the times of one deck varied by a fifth from run to run, so only the pairs compare. The count of work does not depend on the machine. At tt_27 the walk takes 12,685 time points and 49,582 Newton iterations against 16,575 and 64,530 for the 32 runs of the 500 ns bench (ngspice's `rusage`), 23 % fewer, and at ff_n40 12,974 and 79,273 against 17,738 and 102,121, 22 % fewer iterations. The time an iteration takes varied with the machine's state more than between the two decks. The 40 s budget a corner is not met at ff_n40 in this session. Scaled by the pairs above from the 41.0 s of the 500 ns bench, the walk would take about 34 to 39 s there, which is an estimate and was not measured.

The walk at all 15 corners, from `signoff sim signoff/clkgen_sky130.toml freq --corner CORNER --schematic` at commit 4da1953, one corner at a time:

| corner | code 0 (MHz) | code 31 (MHz) | step_min_pct (lower code) | scatter_pct (code) | monotonic |
|---|---|---|---|---|---|
| tt_27 | 4.240 | 6.592 | 1.14 (30) | 0.036 (16) | 1 |
| ss_n40 | 3.968 | 5.928 | 1.04 (30) | 0.033 (16) | 1 |
| ss_27 | 4.106 | 6.274 | 1.08 (30) | 0.034 (16) | 1 |
| ss_125 | 3.989 | 6.269 | 1.18 (30) | 0.048 (16) | 1 |
| tt_n40 | 4.278 | 6.496 | 1.08 (30) | 0.031 (16) | 1 |
| tt_125 | 4.005 | 6.361 | 1.22 (30) | 0.048 (16) | 1 |
| ff_n40 | 4.498 | 6.960 | 1.15 (30) | 0.031 (16) | 1 |
| ff_27 | 4.311 | 6.792 | 1.19 (30) | 0.042 (16) | 1 |
| ff_125 | 3.986 | 6.380 | 1.25 (30) | 0.042 (16) | 1 |
| sf_n40 | 3.784 | 5.735 | 1.08 (30) | 0.026 (28) | 1 |
| sf_27 | 3.835 | 5.956 | 1.14 (30) | 0.034 (16) | 1 |
| sf_125 | 3.700 | 5.872 | 1.21 (29) | 0.053 (16) | 1 |
| fs_n40 | 4.793 | 7.288 | 1.09 (29) | 0.041 (26) | 1 |
| fs_27 | 4.657 | 7.246 | 1.15 (28) | 0.045 (16) | 1 |
| fs_125 | 4.319 | 6.864 | 1.23 (30) | 0.046 (16) | 1 |

trim_monotonic holds at every corner. The smallest step is 1.04 % (ss_n40, codes 30 to 31) and the largest scatter 0.053 % (sf_125, code 16), and at every corner the smallest step is more than eleven times twice the scatter. The smallest step lies between codes 28 and 31 at every corner, as the trim's equal steps in hertz make it, and the largest scatter is at code 16 at 13 of the 15 corners.

## Corners on the schematic

The calibration table is from `signoff run signoff/clkgen_sky130.toml` on the working tree that became commit 9e23606, and the other tables from the same command on the working tree that became commit e2ad5fa. That run caught all four planted faults and ended in SIGNOFF FAIL, because its start-up runs forced into one edge were too short for three rising edges at the slow corners and our two new rows were not in signoff/pending yet. Both are mended, and the start-up table comes from `signoff sim signoff/clkgen_sky130.toml startup --schematic` after the mend. The frequency, calibration and phase rows are met on the schematic at all 15 corners. The freq table is the same to the last digit as that of the run at commit f7de7e9, and the cal table the same as at 9e23606. The phase table differs at tt_27, where the bench's longer trials now pick code 11, and in f (MHz), which is now measured over three periods after the first. Tables by `tclsh tools/clock_table.tcl`, which also writes every code at every corner, predicted and simulated, to doc/clkgen_sky130_freq.tsv.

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

"under" is how far 5.12 MHz lies above code 0 and "over" how far code 31 lies above 5.12 MHz; our own rows span_under and span_over ask for 3 % each, and trim_monotonic for a frequency that rises with every code. The table comes from the 500 ns version of the freq bench. The walk that replaced it moves these frequencies by at most 0.36 % (section "Frequency of every code", which also gives its steps and scatter at all 15 corners). The nearest code misses 5.12 MHz by 0.79 % at most.

| corner | code | f (MHz) | gap_min_ns | cover | phi1-phi2 (ns) | phi2-phi3 (ns) | phi4-phi1 (ns) | phi12-phi34 (ns) | shortest phase (ns) | shortest at the code above (ns) | duty (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 11 | 5.080 | 3.41 | 1 | 3.59 | 4.29 | 4.18 | 3.41 | 93.68 | 92.18 | 49.76 |
| ss_n40 | 18 | 5.122 | 3.53 | 1 | 3.79 | 4.65 | 4.49 | 3.53 | 92.98 | 91.92 | 49.97 |
| ss_27 | 14 | 5.096 | 3.95 | 1 | 4.20 | 5.07 | 4.90 | 3.95 | 92.21 | 90.81 | 49.57 |
| ss_125 | 15 | 5.096 | 4.35 | 1 | 4.59 | 5.44 | 5.31 | 4.35 | 91.36 | 90.13 | 49.27 |
| tt_n40 | 12 | 5.143 | 3.09 | 1 | 3.35 | 4.07 | 3.94 | 3.09 | 93.15 | 91.86 | 50.10 |
| tt_125 | 15 | 5.137 | 3.66 | 1 | 3.84 | 4.55 | 4.46 | 3.66 | 91.83 | 90.33 | 49.58 |
| ff_n40 | 8 | 5.138 | 2.77 | 1 | 2.95 | 3.52 | 3.44 | 2.77 | 93.87 | 92.46 | 50.13 |
| ff_27 | 10 | 5.109 | 3.00 | 1 | 3.13 | 3.74 | 3.66 | 3.00 | 94.05 | 92.48 | 49.94 |
| ff_125 | 15 | 5.129 | 3.17 | 1 | 3.31 | 3.92 | 3.87 | 3.17 | 92.98 | 91.52 | 49.85 |
| sf_n40 | 21 | 5.108 | 3.44 | 1 | 3.70 | 4.41 | 4.23 | 3.44 | 91.44 | 90.15 | 51.13 |
| sf_27 | 19 | 5.145 | 3.72 | 1 | 3.92 | 4.58 | 4.47 | 3.72 | 91.71 | 90.57 | 50.80 |
| sf_125 | 20 | 5.093 | 3.92 | 1 | 4.11 | 4.80 | 4.70 | 3.92 | 92.81 | 91.39 | 50.52 |
| fs_n40 | 4 | 5.122 | 2.84 | 1 | 3.06 | 3.81 | 3.64 | 2.84 | 92.00 | 90.47 | 49.12 |
| fs_27 | 6 | 5.159 | 3.15 | 1 | 3.33 | 4.10 | 3.98 | 3.15 | 90.54 | 88.99 | 48.82 |
| fs_125 | 10 | 5.131 | 3.43 | 1 | 3.63 | 4.34 | 4.26 | 3.43 | 90.32 | 88.90 | 48.67 |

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

The binding row phase_gap (at least 1 ns) holds with 2.77 ns at ff_n40. The stretch row phase_gap_wide (5 ns) is missed at every corner: a quarter is 97.66 ns, so wider gaps would take the shortest phase, 90.32 ns at fs_125 and 88.90 ns at the code above there, toward the 88 ns of the settle bench, and we kept the phase length. The phi2-phi3 and phi4-phi1 gaps exceed phi1-phi2 because the divider and the phi12 latch add their delays there.

## Start-up

Every other bench starts the ring from an initial state with VDD already up, so the start-up bench makes the two runs that such a state hides, at codes 0 and 31. In the first, VDD ramps from 0 in 1 us with nothing forced, and the ring must give at least two rising edges of CLK in the 0.6 us after the ramp. In the second, VDD is up and the nine ring nodes are forced through switches for the first nanosecond into a state with three travelling edges (the levels 0 1 0 0 1 0 0 1 0, three pairs of equal neighbours), and from 2 us on CLK must run within 1 % of the frequency of a third run forced into one edge. A state with three edges runs at about three times the frequency and does not show in a ramp from a symmetric state, because the one-edge mode grows fastest there. start_ok is 1 only when both runs pass at both codes, and our own row start_ok asks for it at ss_n40, ff_125, sf_n40 and fs_125. tests/startup.test checks the judgement on synthetic waveforms (a ring back to one edge, one that keeps three edges at three times the frequency, 0.98 % and 1.02 % off on either side, a ramp after which the ring gives one edge, a three-edge run that stops).

| corner | code 0: one edge (MHz) | after 2 us (MHz) | error (%) | ramp edges | code 31: one edge (MHz) | after 2 us (MHz) | error (%) | ramp edges | start_ok |
|---|---|---|---|---|---|---|---|---|---|
| ss_n40 | 3.968 | 3.967 | -0.01 | 6 | 5.933 | 5.929 | -0.07 | 10 | 1 |
| ff_125 | 3.988 | 12.017 | +201.30 | 2 | 6.378 | 6.382 | +0.05 | 4 | 0 |
| sf_n40 | 3.787 | 3.788 | +0.00 | 6 | 5.737 | 5.740 | +0.05 | 8 | 1 |
| fs_125 | 4.320 | 8.565 | +98.25 | 2 | 6.864 | 6.860 | -0.06 | 4 | 0 |

The ring starts from the ramp at every corner and code, but at code 0 of ff_125 and fs_125 it still runs three edges at 2 us. In a longer run at fs_125 and code 0 (8 us, the bench's deck with a later stop, run outside the repository) the three edges merge into one at about 2.3 us. In a ramp run at tt_27 and code 0 from an earlier draft of the bench deck, the ring also started in the three-edge mode and fell back to one edge at about 2.0 us. The row is unmet and stands in signoff/pending. The ring needs mode suppression in the design. A weak inverting path from node k - 3 to node k, which agrees with the one-edge mode and opposes the three-edge one, or seven stages instead of nine, which leaves 2.3 stages between three edges, are the candidates, and each changes the ring's frequency, duty cycle and sizing, so they belong with the redesign for the supply current.

## Supply current

The phases bench takes the clock's current with RST released, the divider running and the six 200 fF phase loads on, as the mean over whole frames at its code. Our own row asks for at most 40 uA at every corner, less than the amplifier's 60 uA.

| corner | code | idd_ua (uA) |
|---|---|---|
| tt_27 | 11 | 93.4 |
| ss_n40 | 18 | 85.6 |
| ss_27 | 14 | 89.6 |
| ss_125 | 15 | 99.2 |
| tt_n40 | 12 | 88.4 |
| tt_125 | 15 | 105.7 |
| ff_n40 | 8 | 92.3 |
| ff_27 | 10 | 99.3 |
| ff_125 | 15 | 116.3 |
| sf_n40 | 21 | 83.3 |
| sf_27 | 19 | 89.3 |
| sf_125 | 20 | 100.3 |
| fs_n40 | 4 | 93.4 |
| fs_27 | 6 | 99.3 |
| fs_125 | 10 | 111.6 |

The row is missed by a factor of two to three at every corner. At tt_27 and code 12 a scratch run of the phases bench's circuit with RST held, outside the repository, drew 87.4 uA against 94.2 uA with RST released, so the divider, the phases and their loads take 6.8 uA. The bias takes about 68 uA of it (the reference and the two mirrors at code 12, scaled from the operating point at code 0 above), and the ring with its clock buffer about 19 uA. The current must come from a reference of a few microamperes, diodes that carry a fraction of the starver current, and load capacitors resized for the lower current. Two attempts were made on copies of the design, with the sizer and the schematic, and neither was taken:

1. A reference of 0.42/2 um (5.7 uA at tt_27), the leg ratio 0.6, and starvers of 6/2 and 2/2 um. The sizer settled at a load of 1.06 um, but the schematic ran 1.6 to 1.7 times faster than the model (tt_27, code 0: 6.33 MHz against 3.86 MHz predicted). The kit's pMOS of 0.42 um carries 40 % more current per width than the tables, which are wide devices (ngspice against the tables at l = 2 um: +40 % at 0.42 um, +15 % at 1 um, +6 % at 2 um, +1.6 % at 4 um), and the model's node capacitance is too large by about 20 fF, which does not matter on 215 fF nodes and does at 60 fF.
2. A reference of six 4/2 um pMOS in series, each with its body at its source, 7.05 uA in the model against 7.29 uA in ngspice at tt_27 (the model solves the stack device by device), pull-up and pull-down diodes a quarter of the starver width, and the leg ratio 0.3. The sizer settled at 61 base units and a load of 5.51 um, the prediction error grew to -16 to -19 % (inside the 25 % of the check), and the current at code 16 with RST released came to 38.9 uA at tt_27 and 50.6 uA at ff_125 (with RST held at code 12, 42.3 uA at ff_125). The row would still be missed at the hot fast corners.

A third attempt has to lower the starver current further, where the model's capacitance error takes the prediction past its 25 %, so the model's node capacitance must be mended first. Until then the row stands in signoff/pending with these figures.

## The calibration transient

Before the FSM existed, `tclsh tools/time_clock.tcl sky130 tt_27 128` ran the clock generator for 128 us at code 16 on the schematic with the divider and phases working: 227.4 s of CPU, about 1.8 s a microsecond, so a calibration that counted ring cycles in 40 us windows would have cost four times the 60 s budget. With reciprocal counting the search ends after 9.4 to 10.0 us at the 15 corners, and the whole transient with its tail takes 29.4 s of CPU at tt_27 and 43.7 s at ff_n40 on the schematic. ff_n40 is the slowest corner here, as it is for the freq bench. The extracted netlist has not been timed, since the layout does not exist yet.

## Not done yet

- Mode suppression for start-up and the redesign for the supply current (sections above), with the model's node capacitance mended first.
- The freq bench's 40 s a corner at ff_n40, missed as measured in a slow session (63.4 and 76.1 s, section "Frequency of every code"). It needs a timing with the machine in its usual state, or a cheaper walk.
- The layout, its sign-off after extraction and the views.
- The clock generator on SG13G2, and the crossings study of the clock.
