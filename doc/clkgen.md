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

The ring has nine stages. Each stage is an inverter (2/0.15 um nMOS, 4/0.15 um pMOS) between a pull-up starver and a pull-down starver (6/2 um and 3/2 um), and each ring node carries an nMOS capacitor to VSS and a pMOS capacitor to VDD of equal size, so that both edges see the same capacitance. We chose nine stages rather than five because the quarters of the frame are cut at both edges of CLK, so the duty cycle of the ring goes straight into the phase lengths. With five stages the slow node edges let the threshold of the CLK buffer pull the duty cycle far enough at fs_27 to leave phi1 under the 88 ns phase of the settle bench, in a run made while choosing the stage count that was not kept. Nine stages make the edges nearly twice as steep. The first inverter of the CLK buffer is a logic inverter, and CLK's duty cycle stays between 49.05 % (fs_125) and 51.23 % (sf_n40) at the 15 corners of the sign-off run below.

Every ring node also takes a feed: a small starved inverter (0.42/0.15 um nMOS and 0.84/0.15 um pMOS, starvers 0.5/2 and 1/2 um on the starver bias) from the node three stages back. Three stages of an inverting ring invert, so the feed pushes each node the way the one-edge mode drives it. In the mode with three travelling edges a node three stages back has moved one third of a period on, and the feed opposes that mode. Without the feed, the start-up bench found the ring still running three edges at 2 us at code 0 of ff_125 and fs_125. tests/ring.test checks the ring model's feed term against a hand calculation.

The starvers mirror one trimmed current. The reference is a stack of six 2/2 um pMOS in series, each with its gate at VSS and its body at its source, and it feeds an nMOS diode with about 3.8 uA at tt_27. A single device long enough for that current would be off the tables. The always-on base leg and the five binary legs mirror that diode into the pMOS diode of the pull-up starvers, and a second mirror feeds the nMOS diode of the pull-down starvers. Each starver diode has the width of its starvers, so the pull-up and pull-down currents are the same trimmed current, and the base leg carries 0.9 of the reference. Code c adds c units to the base, so the frequency steps are nearly equal in hertz and the largest relative step sits at code 0.

The bias current sets how soon the ring starts after a supply ramp, because the legs charge the gates of the pull-up starvers (about 1.2 pF) and the pull-down mirror those of the pull-down starvers. With the base leg at 0.3 of the reference and diodes a third of the starver width, the bias took about 4 uA less, and in a ramp run at ss_n40 and code 0 the pull-up gates came down 0.4 us and the pull-down gates up 0.3 us after the end of the 1 us ramp, with the first edge of CLK at 0.69 us, where the start-up bench asks for two edges within 0.6 us. With the ratios of the design the two edges come at 0.31 and 0.56 us (scratch ramp runs of the emitted netlist with the bias nodes written, outside the repository). Capacitors from the pull-down gates to VDD and from the pull-up gates to VSS, tried on the lower-current bias in the same way, held the bias nodes near their working points through the ramp, but the ring then grew from its symmetric state for another 0.3 us and gave one edge by 1.6 us at ss_n40, so we kept the larger bias and no capacitors.

The diode, the base leg and the legs are arrays of one unit device (0.42/2 um, with m in the netlist). The kit's narrow devices do not scale with width: an nMOS of 0.42 um carries 8 % less current per width than a wide one at ss_n40 and 4 % more at tt_27, so a 0.42 um LSB leg beside a wide base leg gave a trim span of 1.16 at ss_n40 and 1.30 at ff_125 where 1.24 was asked. With one unit device everywhere the ratios are whole numbers at every corner. Each bit has one nMOS switch at the source of its legs, 0.42 um wide times the bit's weight, so that every leg drops the same few mV. By our estimate a 0.42 um switch would drop about 12 mV under the MSB legs, which costs a leg in weak inversion about 30 % of its current.

| sized by the tool | value |
|---|---|
| base leg | 44 units |
| reference diode | 49 units (base over the ratio 0.9 of designs/clkgen.tcl) |
| load capacitors | 2.29/2 um, nMOS and pMOS on every node |
| predicted spread of code 0 over the nine corners | 1.1575 |
| trim span | 1.695 |

`tclsh tools/bias_check.tcl sky130 CORNER CODE` compares the ring model's bias chain with an ngspice operating point of the emitted netlist. At tt_27 and code 0 the reference carries 3.797 uA and the trimmed current is 3.434 uA in ngspice, against 3.525 and 3.180 uA in the model (-7.2 % and -7.4 %). At ss_n40 and code 31 the trimmed current is 4.876 uA in the model against 4.970 uA (-1.9 %), and at ff_125 and code 31 6.099 uA against 6.706 uA (-9.0 %). The model's reference is 7.0 to 7.7 % low at all three. With the reference, the legs and the pull-down mirror the bias takes about 10.7 uA at tt_27 and code 0, and the whole clock draws 28.5 uA at tt_27 with the divider running (section "Supply current").

## Sizing

The sizer solves the bias chain node by node with the gm/ID tables: the reference into its diode, the legs into the pull-up diode, the mirror into the pull-down diode. For the ring it integrates the node voltages in time. Each stage pulls up through its inner pMOS and its starver in series and down likewise, taking the smaller current of each series pair, and each node has the capacitance C(V) of its load capacitors, the gates of the next stage, the drains of its own stage and 5 fF of wiring, all from the tables. The stage delays of the last period give the frequency: a period is one rising and one falling delay for every stage. tests/ring.test checks the integration on an ideal ring of 1 uA starvers and 1 pF nodes, which must run at 1 / (10 x 0.9 us).

The trim is sized for span. The base count makes the span the nine-corner spread of code 0 times 1.1, times an allowance on each side, and the load width then centres the span on 5.12 MHz in log frequency with the allowances set aside. Two things lie outside the nine table corners. The tables hold no sf or fs, and in the sign-off run below fs_n40 runs code 0 at 3.2 % above ff_n40 while sf_n40 runs code 31 at 1.4 % under ss_n40. The model also runs slow against the schematic, which has no wiring yet: 10.6 to 21.0 % at the nine table corners (table below). So designs/clkgen.tcl gives the fast side an allowance of 1.28 and the slow side 1.04. With the fast allowance at 1.19 the sizer gave 54 base units and a load of 2.08 um, and code 0 of fs_n40 ran at 5.330 MHz, over 5.12 MHz, in `signoff sim signoff/clkgen_sky130.toml freq --corner fs_n40 --schematic` on that sizing.

The prediction check, `make clock-prediction` (tools/ring_prediction.tcl), simulates at each table corner the code that the sizer predicts nearest 5.12 MHz and holds the predicted frequency within 25 % of ngspice. On the design of the sign-off run below (`tclsh tools/ring_prediction.tcl sky130` on the same netlist):

| corner | code | predicted (MHz) | simulated (MHz) | error |
|---|---|---|---|---|
| tt_n40 | 17 | 5.103 | 6.051 | -15.7 % |
| tt_27 | 20 | 5.142 | 6.228 | -17.4 % |
| tt_125 | 23 | 5.087 | 6.321 | -19.5 % |
| ff_n40 | 15 | 5.075 | 6.349 | -20.1 % |
| ff_27 | 19 | 5.094 | 6.450 | -21.0 % |
| ff_125 | 21 | 5.116 | 6.302 | -18.8 % |
| ss_n40 | 20 | 5.145 | 5.756 | -10.6 % |
| ss_27 | 21 | 5.126 | 5.944 | -13.8 % |
| ss_125 | 24 | 5.119 | 6.206 | -17.5 % |

Every error is inside the check's 25 %, but the margin is 4 % at ff_27. The design before this bias, with starvers of 30/2 and 10/2 um on 215 fF nodes, had errors of +1.1 to -10.6 %. The bias chain is 2 to 9 % low (tools/bias_check.tcl, above), and the rest sits in the ring's edges on the smaller nodes: an earlier attempt (section "Supply current") found the model's node capacitance about 20 fF too large, which matters more on the 80 fF nodes of this design. Mending the node capacitance would let the fast allowance shrink and the trim step with it. The sizer stops with an error when its rounds have not settled, that is when the base leg still moves or the margins are out of balance while the centring still moves the load, and tools/size_clkgen.tcl exits 1 when code 0 of any corner runs above 5.12 MHz or code 31 under it. We tried the internal nodes between starver and inner device as states of their own (their charge helps the next edge), and inner devices of the table's 5 um width, on the earlier design; neither made the errors smaller. The planted fault tests/faults/ring_stage_count_half.patch counts half the stages in the period; the sizer then sizes the ring for twice the frequency it predicts, and the check fails at all nine corners, with errors of +62.4 to +87.7 % in the sign-off run below (the [[fault]] entry of signoff/clkgen_sky130.toml).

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

The held code is right only at the temperature and supply at which the search ran. Held from ff_27 (code 6) it runs 6.6 % slow at ff_125 and 5.2 % fast at ff_n40 (doc/clkgen_sky130_freq.tsv), and the reference current follows the supply, so the FSM's rst must restart the search whenever the temperature or the supply has moved.

We count reference cycles over ring periods rather than ring cycles in a reference window, because the resolution is then set by the reference and not by the window length. 400 counts resolve 0.25 % in 8 ring periods (1.6 us), where counting ring cycles in a window of a 1 MHz reference needs about 40 us for 0.5 %. The MSB only needs a coarse count, so the windows grow from 2 periods for the MSB to 8 for bit 2 and below, and a count of a short window is scaled up to the 8-period window before the comparison. A whole search takes 44 ring periods, about 8.6 us. In the schematic at tt_27 the ring settles within the period in which the code changes (its next period is within 0.05 % of the later ones), so one edge is skipped before each count. A window that sees too few ring edges within twice its nominal length ends as a slow ring, so a stopped ring drives the code to 31 and the search still ends. Every one of these numbers is set in designs/clkgen.tcl, and tools/build_fsm.tcl passes them to the Verilog as parameters.

`tests/fsm.test` runs the stand-alone test rtl/cal_fsm_tb.v in Icarus Verilog with a behavioural ring whose period follows the code: the nearest code of a ring with 1.5 % steps, codes at both ends of the range, targets just under and just over the midpoint of two codes and an exact tie, with counts made free of quantisation by ring periods on the reference grid, a stopped ring, rings that ignore the trim on either side of the target, a reset in the third window, and a code exactly at the target. With the FSM's sense swapped, 11 of its 13 cases fail.

In the cal bench the FSM runs inside ngspice through d_cosim, as a Verilator model that `make fsm` builds with ngspice's vlnggen script (build/rtl/cal_fsm.so). The reference is a d_osc, bridges turn CLK into the FSM's ring input and the FSM's outputs into the TRIM levels, and the clock generator's RST is the inverse of done, so the divider and phases start once the code is held. The transient pauses when done rises and goes on for 4 more ring periods after the second CLK edge, over which the bench measures the frequency. It prints freq_err_pct, final_code, windows, held and held_us, and a run whose code is never held, or whose CLK stops after the hold, prints freq_err_pct = -100, which fails the row. The node names of the digital side carry a prefix of their own, because ngspice folds the case of node names and a digital trim4 beside the analog TRIM4 is one node.

Two things of ngspice 45 set the deck. The XSPICE bridges cut the transient's trtol to 1, so the deck sets xtrtol=7, the value of every other clock bench, which gives the same frequency after the hold within 0.02 % at tt_27 in 27 % less CPU time. And the first pause of a run with XSPICE devices is reported as "Too many iterations without convergence" (a pause at a time gives the same line). The run resumes from there, and its frequency after the hold agrees with a run without the pause within 0.04 % at tt_27.

The planted fault tests/faults/cal_fsm_sense_swapped.patch keeps a trial bit when the ring runs faster than the target. Our own row cal_freq_tt holds the 5 % limit at tt_27 alone, so that the fault costs one calibration transient. Under the fault the search runs to code 31, 42.4 % over 5.12 MHz in the sign-off run of section "Corners on the schematic".

## Planted faults

| fault | planted in | must fail | seen |
|---|---|---|---|
| ring_stage_count_half | the ring model (nantic/ring.tcl) | `make clock-prediction` | errors of +62.4 to +87.7 % at the nine table corners |
| cal_fsm_sense_swapped | the FSM (rtl/cal_fsm.v) | cal_freq_tt | +42.4 % at tt_27 |
| divider_falling_edge | the divider's clock in designs/clkgen.tcl, from ckb | phase_gap_tt | order_ok 0, gap_min_ns -190.62 ns at tt_27 |
| phi12_latch_undelayed | the phi12 latch in designs/clkgen.tcl, fed from p34 | phase_gap_tt | gap_min_ns 0.32 ns at tt_27 |

Our own rows cal_freq_tt and phase_gap_tt hold the binding limits at tt_27 alone, so that each fault costs one run of its bench. The divider and latch faults change no size, so their build emits the netlist again from the sizes already made, instead of running the sizer. The figures in the last column come from the sign-off run on the working tree that became commit 3ac384b, which caught all four.

## Benches

| bench | what it does | figures | CPU a corner |
|---|---|---|---|
| freq | every code in one ngspice run with RST held, stepped by a counter clocked by CLK every two periods (one to settle, one measured); the period of a code is the mean of the ring's laps that end in the later half of its measured period | code N: f and scatter, f_low_mhz, f_high_mhz, low_margin_pct, high_margin_pct, code_nearest, err_nearest_pct, step_bottom_pct, step_top_pct, step_max_pct, step_max_code, step_min_pct, step_min_code, scatter_pct, scatter_code, monotonic, and at a table corner code_nearest_pred and f_pred_err_pct | 45.0 s at tt_27, 70.4 s at ff_n40 (budget 40 s) |
| cal | the FSM's search through d_cosim with RST held, then 4 periods after the hold with RST released, 1 ns step | freq_err_pct, final_code, windows, held, held_us, f_mhz, tail_periods | 59.9 s at tt_27, 84.3 s at ff_n40 (budget 60 s, extracted) |
| phases | successive approximation for the code nearest 5.12 MHz (five trial codes, then the nearer of the last two and the code above, each over 3 periods after the first), then 1,150 ns with RST released and a 0.1 ns step, measured from 300 ns on (nantic/phases.tcl) | gap_min_ns and every gap, cover_ok, cover_short_ns, phase_short_ns, order_ok, frame_ok, frame_error_pct, phi1_ns to phi4_ns, the same at the code above (phi1_above_ns to phi4_above_ns, phase_short_above_ns), duty_pct, period_ns, frame_ns, idd_ua, trim_code, f_mhz, above_code, above_mhz | 66.4 s at tt_27, 75.6 s at ff_n40 (budget 30 s) |
| startup | at codes 0 and 31: 1 us from a state forced into one edge, 2.9 us from a state forced into three edges, and a VDD ramp of 1 us with nothing forced, RST held | f_one_mhz_C, f_three_mhz_C (after 2 us), three_err_pct_C, ramp_edges_C, start_ok | 50.1 s at ss_n40, 49.0 s at ff_125 (budget 20 s) |

The CPU times of all four benches are the user time of `signoff sim signoff/clkgen_sky130.toml BENCH --corner CORNER --schematic` on the design of commit 3ac384b, one at a time, with one sign-off fault run beside them on the 8 cores for the first six. On the design at commit c2aa9d7 the phases bench took 36.5 to 40.2 s at tt_27 and the start-up bench about 31.5 s a corner, and the walk 37.3 to 37.6 s at tt_27 and 63.4 to 76.1 s at ff_n40 on the design at 4da1953. The cal bench took 59.9 s at tt_27 and 84.3 s at ff_n40 on this design in the same session. In that session the phases bench on the design of commit c2aa9d7 (its netlist and benches checked out outside the repository) took 54.9 s at tt_27, against 66.4 s for this design, which has 36 more devices in the ring (the feed inverters): this design costs about 1.2 times as much there, and the rest of the rise is the machine, which ran about 1.4 times slower than when those 36.5 to 40.2 s were measured. The others were not paired in this way. freq, phases, startup and cal are over their budgets as measured today. gap_min_ns is the least of the six gaps of phi1 to phi4 and the gap of phi12 and phi34. When a cover fails or a phase is shorter than the 88 ns of the settle bench, it is the negative of the larger shortfall instead, so the binding 1 ns row fails on either fault. The order and the frame fold in the same way. Every complete phi12 pulse must hold exactly one phi1 followed by exactly one phi2, and every phi34 pulse one phi3 followed by one phi4, else gap_min_ns is minus the length of the worst such half (at least 1 ns), and the frame must be twice the mean CLK period within 1 %, else gap_min_ns is minus the frame's error in ns. The phases are also judged at the code above the bench's own, because the calibration can hold it when its count leaves it one step high. They are computed rather than simulated, as the measured phase less the period's change T (1 - f / f_above), shared between the two halves of CLK by the measured duty cycle (phi1 and phi3 sit in the high half), and a phase under 88 ns there folds into gap_min_ns too. The phases bench's code and the cal bench's held code agree at 13 of 15 corners in the run below. At tt_27 the cal bench holds code 12, which is the phases bench's code above, and at fs_27 it holds code 5, one under the phases bench's, whose phases are longer. The supply current idd_ua is the mean over the whole frames after 300 ns, from one rise of phi12 to the last. tests/phases.test checks the measure on synthetic waveforms (overlaps of phi12 and phi34 in both orders, a failed cover at each end, a short phase at each end of the list, cases 0.01 ns past each limit, and missing, garbled and too short waveforms).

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

The walk at all 15 corners, from the sign-off run on the working tree that became commit 3ac384b (section "Corners on the schematic"):

| corner | code 0 (MHz) | code 31 (MHz) | step_min_pct (lower code) | scatter_pct (code) | monotonic |
|---|---|---|---|---|---|
| tt_27 | 4.274 | 7.292 | 1.32 (28) | 0.207 (16) | 1 |
| ss_n40 | 4.059 | 6.681 | 1.22 (30) | 0.173 (16) | 1 |
| ss_27 | 4.060 | 6.849 | 1.28 (28) | 0.203 (16) | 1 |
| ss_125 | 3.961 | 6.859 | 1.33 (24) | 0.245 (16) | 1 |
| tt_n40 | 4.411 | 7.366 | 1.27 (28) | 0.182 (16) | 1 |
| tt_125 | 4.075 | 7.109 | 1.36 (24) | 0.233 (16) | 1 |
| ff_n40 | 4.751 | 8.014 | 1.27 (30) | 0.148 (16) | 1 |
| ff_27 | 4.469 | 7.687 | 1.35 (30) | 0.203 (16) | 1 |
| ff_125 | 4.181 | 7.328 | 1.38 (24) | 0.281 (16) | 1 |
| sf_n40 | 3.957 | 6.588 | 1.26 (28) | 0.157 (16) | 1 |
| sf_27 | 3.901 | 6.637 | 1.31 (24) | 0.185 (16) | 1 |
| sf_125 | 3.786 | 6.589 | 1.34 (24) | 0.215 (16) | 1 |
| fs_n40 | 4.904 | 8.194 | 1.25 (30) | 0.184 (16) | 1 |
| fs_27 | 4.669 | 7.977 | 1.30 (24) | 0.217 (16) | 1 |
| fs_125 | 4.381 | 7.652 | 1.36 (24) | 0.246 (16) | 1 |

trim_monotonic holds at every corner. The smallest step is 1.22 % (ss_n40, codes 30 to 31) and the largest scatter 0.281 % (ff_125, code 16), so at every corner the smallest step is at least 2.4 times the bound of twice the scatter, and the scatter stays under a quarter of the smallest step (0.281 % against 0.345 % at ff_125, the closest). The largest scatter is at code 16 at every corner, where every trim bit switches. It is five times what it was on the design at commit 4da1953 (0.053 % at most), where the walk was first run: our reading, which no run has tested, is that the bias of this design settles more slowly after a change of code, since its diodes are as wide as the starvers. The long-run comparison of the walk above was made on that earlier design and has not been repeated on this one.

## Corners on the schematic

The tables in this section and in sections "Start-up" and "Supply current" are from `signoff run signoff/clkgen_sky130.toml` on the working tree that became commit 3ac384b. That run caught all four planted faults and ended in SIGNOFF FAIL only because signoff/pending still held the two schematic rows of start_ok and supply_current, under which nothing failed any more; they are removed. Every row of the specification and every one of our own rows is met on the schematic at its corners, and the stretch rows phase_gap_wide and cal_freq_fine are missed (below). Tables by `tclsh tools/clock_table.tcl`, which also writes every code at every corner, predicted and simulated, to doc/clkgen_sky130_freq.tsv.

| corner | code 0 (MHz) | code 31 (MHz) | under (%) | over (%) | nearest code | predicted nearest | error (%) | largest step (%) | prediction error at nearest (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 4.274 | 7.292 | 19.8 | 42.4 | 9 | 20 | +0.66 | 2.28 | -18.0 |
| ss_n40 | 4.059 | 6.681 | 26.2 | 30.5 | 12 | 20 | -0.50 | 2.14 | -11.7 |
| ss_27 | 4.060 | 6.849 | 26.1 | 33.8 | 12 | 21 | +0.64 | 2.24 | -14.8 |
| ss_125 | 3.961 | 6.859 | 29.2 | 34.0 | 12 | 24 | -0.71 | 2.34 | -17.9 |
| tt_n40 | 4.411 | 7.366 | 16.1 | 43.9 | 7 | 17 | -0.64 | 2.19 | -16.3 |
| tt_125 | 4.075 | 7.109 | 25.6 | 38.8 | 11 | 23 | +0.44 | 2.36 | -19.5 |
| ff_n40 | 4.751 | 8.014 | 7.8 | 56.5 | 3 | 15 | -1.02 | 2.23 | -20.7 |
| ff_27 | 4.469 | 7.687 | 14.6 | 50.1 | 6 | 19 | -0.60 | 2.30 | -21.3 |
| ff_125 | 4.181 | 7.328 | 22.4 | 43.1 | 9 | 21 | -0.74 | 2.37 | -18.6 |
| sf_n40 | 3.957 | 6.588 | 29.4 | 28.7 | 14 | none | +0.76 | 2.18 |  |
| sf_27 | 3.901 | 6.637 | 31.2 | 29.6 | 14 | none | +0.42 | 2.27 |  |
| sf_125 | 3.786 | 6.589 | 35.2 | 28.7 | 15 | none | +0.27 | 2.35 |  |
| fs_n40 | 4.904 | 8.194 | 4.4 | 60.0 | 2 | none | +0.00 | 2.20 |  |
| fs_27 | 4.669 | 7.977 | 9.7 | 55.8 | 4 | none | -0.41 | 2.29 |  |
| fs_125 | 4.381 | 7.652 | 16.9 | 49.5 | 7 | none | -0.18 | 2.37 |  |

"under" is how far 5.12 MHz lies above code 0 and "over" how far code 31 lies above 5.12 MHz; our own rows span_under and span_over ask for 3 % each, and trim_monotonic for every step above twice the scatter (section "Frequency of every code"). The least margin is 4.4 % under at fs_n40 and 28.7 % over at sf_n40: the span sits high, because the fast allowance covers the model's error and the slow side then has room to spare. The nearest code misses 5.12 MHz by 1.02 % at most (ff_n40), half of a step of about 2.2 %.

| corner | code | f (MHz) | gap_min_ns | cover | phi1-phi2 (ns) | phi2-phi3 (ns) | phi4-phi1 (ns) | phi12-phi34 (ns) | shortest phase (ns) | shortest at the code above (ns) | duty (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 9 | 5.160 | 3.40 | 1 | 3.60 | 4.27 | 4.23 | 3.40 | 92.83 | 91.26 | 50.00 |
| ss_n40 | 12 | 5.092 | 3.54 | 1 | 3.79 | 4.69 | 4.49 | 3.54 | 93.78 | 92.18 | 50.19 |
| ss_27 | 12 | 5.145 | 3.97 | 1 | 4.20 | 5.07 | 4.91 | 3.97 | 91.71 | 89.95 | 49.83 |
| ss_125 | 12 | 5.078 | 4.35 | 1 | 4.59 | 5.41 | 5.31 | 4.35 | 92.21 | 90.46 | 49.55 |
| tt_n40 | 7 | 5.089 | 3.10 | 1 | 3.34 | 4.02 | 3.92 | 3.10 | 94.17 | 92.37 | 50.27 |
| tt_125 | 11 | 5.143 | 3.66 | 1 | 3.84 | 4.51 | 4.43 | 3.66 | 92.47 | 90.73 | 49.84 |
| ff_n40 | 3 | 5.071 | 2.76 | 1 | 2.95 | 3.47 | 3.38 | 2.76 | 94.85 | 92.79 | 50.35 |
| ff_27 | 6 | 5.088 | 2.96 | 1 | 3.13 | 3.75 | 3.62 | 2.96 | 94.63 | 92.74 | 50.20 |
| ff_125 | 9 | 5.082 | 3.17 | 1 | 3.31 | 3.89 | 3.82 | 3.17 | 94.66 | 92.73 | 50.18 |
| sf_n40 | 14 | 5.151 | 3.46 | 1 | 3.70 | 4.36 | 4.23 | 3.46 | 90.67 | 89.08 | 51.23 |
| sf_27 | 14 | 5.145 | 3.73 | 1 | 3.92 | 4.62 | 4.47 | 3.73 | 91.46 | 89.89 | 50.90 |
| sf_125 | 15 | 5.135 | 3.92 | 1 | 4.11 | 4.80 | 4.65 | 3.92 | 91.81 | 90.17 | 50.70 |
| fs_n40 | 2 | 5.117 | 2.83 | 1 | 3.04 | 3.76 | 3.70 | 2.83 | 92.75 | 90.69 | 49.40 |
| fs_27 | 4 | 5.098 | 3.15 | 1 | 3.33 | 4.09 | 3.95 | 3.15 | 92.46 | 90.50 | 49.18 |
| fs_125 | 7 | 5.115 | 3.44 | 1 | 3.63 | 4.37 | 4.30 | 3.44 | 91.60 | 89.81 | 49.05 |

The binding row phase_gap (at least 1 ns) holds with 2.76 ns at ff_n40. The shortest phase at the bench's own code is 90.67 ns (sf_n40) and at the code above 89.08 ns (sf_n40), against the 88 ns of the settle bench. The phases at the code above are computed, not simulated. `tclsh tools/phases_at_code.tcl sky130 HEADER build/sky130/clkgen.spice 15 FOLDER`, with the header of the run's sf_n40 phases bench, simulates code 15 there: phi1 to phi4 of 93.34, 89.15, 93.20 and 89.20 ns, against 93.26, 89.08, 93.13 and 89.08 ns computed, so the computed phases are 0.07 to 0.12 ns short. The stretch row phase_gap_wide (5 ns) is missed at every corner: a quarter is 97.66 ns, so wider gaps would take the shortest phase toward 88 ns, and we kept the phase length. The phi2-phi3 and phi4-phi1 gaps exceed phi1-phi2 because the divider and the phi12 latch add their delays there. On this bias a low-threshold first inverter of the CLK buffer (0.84/0.15 um nMOS, 0.42/0.15 um pMOS), which the ring's nodes at about 48 % needed on the earlier bias, gave 50.7 to 52.3 % and phi2 at the code above 87.05 to 87.33 ns at the three sf corners, and inverters of 0.5 and 1 um length, which draw 1.4 to 1.6 uA less at ff_125, moved the duty cycle up by 1.9 to 2.5 % (`signoff sim ... phases` on copies of the design, outside the repository).

| corner | held code | nearest code (freq) | f after hold (MHz) | error (%) | freq bench at held code (MHz) | difference (%) | windows | held at (us) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 9 | 9 | 5.1532 | +0.65 | 5.1537 | -0.01 | 6 | 9.46 |
| ss_n40 | 12 | 12 | 5.0892 | -0.60 | 5.0945 | -0.10 | 6 | 9.68 |
| ss_27 | 12 | 12 | 5.1516 | +0.62 | 5.1529 | -0.02 | 6 | 9.78 |
| ss_125 | 12 | 12 | 5.0768 | -0.84 | 5.0836 | -0.13 | 6 | 9.70 |
| tt_n40 | 7 | 7 | 5.0873 | -0.64 | 5.0873 | -0.00 | 6 | 9.74 |
| tt_125 | 11 | 11 | 5.1447 | +0.48 | 5.1423 | +0.05 | 6 | 9.69 |
| ff_n40 | 3 | 3 | 5.0686 | -1.00 | 5.0680 | +0.01 | 6 | 9.48 |
| ff_27 | 6 | 6 | 5.0902 | -0.58 | 5.0892 | +0.02 | 6 | 9.62 |
| ff_125 | 9 | 9 | 5.0853 | -0.68 | 5.0822 | +0.06 | 6 | 9.51 |
| sf_n40 | 14 | 14 | 5.1534 | +0.65 | 5.1587 | -0.10 | 6 | 9.82 |
| sf_27 | 14 | 14 | 5.1382 | +0.35 | 5.1413 | -0.06 | 6 | 9.86 |
| sf_125 | 15 | 15 | 5.1336 | +0.27 | 5.1337 | -0.00 | 6 | 9.99 |
| fs_n40 | 2 | 2 | 5.1205 | +0.01 | 5.1202 | +0.01 | 6 | 9.27 |
| fs_27 | 4 | 4 | 5.0980 | -0.43 | 5.0990 | -0.02 | 6 | 9.37 |
| fs_125 | 7 | 7 | 5.1133 | -0.13 | 5.1108 | +0.05 | 6 | 9.70 |

The calibration holds the nearest code at all 15 corners. The worst error after the hold is -1.00 % at ff_n40, inside the binding 5 % of cal_freq; the stretch row cal_freq_fine (1 %) misses there by 0.003 %, since the step of 2.2 % leaves the nearest code up to half a step away. The frequency after the hold is measured with RST released and the freq bench's with RST held, so the two simulations of the held code agree within 0.13 %.

## Start-up

Every other bench starts the ring from an initial state with VDD already up, so the start-up bench makes the two runs that such a state hides, at codes 0 and 31. In the first, VDD ramps from 0 in 1 us with nothing forced, and the ring must give at least two rising edges of CLK in the 0.6 us after the ramp. In the second, VDD is up and the nine ring nodes are forced through switches for the first nanosecond into a state with three travelling edges (the levels 0 1 0 0 1 0 0 1 0, three pairs of equal neighbours), and from 2 us on CLK must run within 1 % of the frequency of a third run forced into one edge. A state with three edges runs at about three times the frequency and does not show in a ramp from a symmetric state, because the one-edge mode grows fastest there. start_ok is 1 only when both runs pass at both codes, and our own row start_ok asks for it at ss_n40, ff_125, sf_n40 and fs_125. tests/startup.test checks the judgement on synthetic waveforms (a ring back to one edge, one that keeps three edges at three times the frequency, 0.98 % and 1.02 % off on either side, a ramp after which the ring gives one edge, a three-edge run that stops).

| corner | code 0: one edge (MHz) | after 2 us (MHz) | error (%) | ramp edges | code 31: one edge (MHz) | after 2 us (MHz) | error (%) | ramp edges | start_ok |
|---|---|---|---|---|---|---|---|---|---|
| ss_n40 | 4.056 | 4.060 | +0.09 | 3 | 6.679 | 6.682 | +0.04 | 4 | 1 |
| ff_125 | 4.177 | 4.178 | +0.02 | 2 | 7.328 | 7.327 | -0.02 | 4 | 1 |
| sf_n40 | 3.958 | 3.955 | -0.06 | 2 | 6.588 | 6.591 | +0.05 | 3 | 1 |
| fs_125 | 4.379 | 4.381 | +0.04 | 2 | 7.658 | 7.652 | -0.08 | 5 | 1 |

The ring starts from the ramp and falls back from three edges to one at every corner and code, so start_ok is met. The three-edge state is back at the one-edge frequency within 0.09 % by 2 us. Before the feed inverters (section "The ring and its trim") it still ran three edges at 2 us at code 0 of ff_125 and fs_125, at 12.0 and 8.6 MHz against 4.0 and 4.3 MHz, on the design at commit c2aa9d7. At code 0 of ff_125, sf_n40 and fs_125 the ramp gives exactly the two edges that the bench asks for; the first comes 0.31 us after the ramp at ss_n40 (section "The ring and its trim"), and the margin is about one period of the ring at code 0. Feed starvers of 12, 20 and 33 % of the ring's starver width all took the three-edge state away in scratch runs on an earlier sizing, outside the repository, and the design keeps about 17 % (1/2 and 0.5/2 um against 6/2 and 3/2 um), which adds little to every node's capacitance.

## Supply current

The phases bench takes the clock's current with RST released, the divider running and the six 200 fF phase loads on, as the mean over whole frames at its code. Our own row asks for at most 40 uA at every corner, less than the amplifier's 60 uA. The whole modulator of the thesis takes 141 uW (*The Fully Differential Sigma Delta Modulator for Biomedical Audio Front-End Circuit*, table 4-3, section 4.6).

| corner | code | idd_ua (uA) |
|---|---|---|
| tt_27 | 9 | 28.5 |
| ss_n40 | 12 | 25.1 |
| ss_27 | 12 | 27.1 |
| ss_125 | 12 | 30.5 |
| tt_n40 | 7 | 25.9 |
| tt_125 | 11 | 33.5 |
| ff_n40 | 3 | 27.2 |
| ff_27 | 6 | 30.2 |
| ff_125 | 9 | 39.8 |
| sf_n40 | 14 | 25.6 |
| sf_27 | 14 | 27.8 |
| sf_125 | 15 | 32.2 |
| fs_n40 | 2 | 26.8 |
| fs_27 | 4 | 28.9 |
| fs_125 | 7 | 35.5 |

The row is met at every corner, with the least margin at ff_125: 39.8 uA, 0.4 % under the limit. The current grows by 9.6 uA from ff_27 to ff_125: the calibration holds a higher code hot (9 against 6), the reference grows from 3.8 to 4.2 uA, and the trimmed current of the two mirrors with it. At tt_27 and code 0 the bias takes about 10.7 uA (section "The ring and its trim"). On the design at commit c2aa9d7 the clock drew 83.3 to 116.3 uA. The third attempt, this design, took the reference down to a stack of six 2/2 um pMOS (3.8 uA at tt_27 in ngspice), the starvers to 6/2 and 3/2 um and the load capacitors to 2.29 um. The earlier two attempts were made on copies of the design, with the sizer and the schematic, and not taken:

1. A reference of 0.42/2 um (5.7 uA at tt_27), the leg ratio 0.6, and starvers of 6/2 and 2/2 um. The sizer settled at a load of 1.06 um, but the schematic ran 1.6 to 1.7 times faster than the model (tt_27, code 0: 6.33 MHz against 3.86 MHz predicted). The kit's pMOS of 0.42 um carries 40 % more current per width than the tables, which are wide devices (ngspice against the tables at l = 2 um: +40 % at 0.42 um, +15 % at 1 um, +6 % at 2 um, +1.6 % at 4 um), and the model's node capacitance is too large by about 20 fF, which does not matter on 215 fF nodes and does at 60 fF.
2. A reference of six 4/2 um pMOS in series, each with its body at its source, 7.05 uA in the model against 7.29 uA in ngspice at tt_27 (the model solves the stack device by device), pull-up and pull-down diodes a quarter of the starver width, and the leg ratio 0.3. The sizer settled at 61 base units and a load of 5.51 um, the prediction error grew to -16 to -19 % (inside the 25 % of the check), and the current at code 16 with RST released came to 38.9 uA at tt_27 and 50.6 uA at ff_125 (with RST held at code 12, 42.3 uA at ff_125). The row would still be missed at the hot fast corners.

A variant of this design with the base leg at 0.3 of the reference and diodes a third of the starver width drew 28.3 uA at fs_125 against 35.5 uA here, but it did not start in time after the ramp (section "The ring and its trim"). Extraction adds wiring to every ring node, and the margin of 0.4 % at ff_125 will not hold it; the layout's sign-off must take the current down, for example with a smaller reference once the model's node capacitance is mended.

## The calibration transient

Before the FSM existed, `tclsh tools/time_clock.tcl sky130 tt_27 128` ran the clock generator for 128 us at code 16 on the schematic with the divider and phases working: 227.4 s of CPU, about 1.8 s a microsecond, so a calibration that counted ring cycles in 40 us windows would have cost four times the 60 s budget. With reciprocal counting the search ends after 9.3 to 10.0 us at the 15 corners (sign-off run at 3ac384b), and the whole transient with its tail took 29.4 s of CPU at tt_27 and 43.7 s at ff_n40 on the schematic of commit 9e23606, and 59.9 s and 84.3 s on this design in a slower session (section "Benches"). ff_n40 is the slowest corner here, as it is for the freq bench. The extracted netlist has not been timed, since the layout does not exist yet.

## Not done yet

- The supply current's margin: 0.4 % at ff_125 on the schematic (section "Supply current"), which extraction will take.
- The model's node capacitance, which leaves the ring model 10.6 to 21.0 % slow against the schematic and makes the fast allowance and with it the trim step large (section "Sizing").
- The bench CPU budgets: freq at ff_n40, phases and startup are over theirs (section "Benches").
- The long-run comparison of the walk on this design, whose scatter at code 16 is five times that of the design where the walk was checked (section "Frequency of every code").
- The layout, its sign-off after extraction and the views.
- The clock generator on SG13G2, and the crossings study of the clock.
