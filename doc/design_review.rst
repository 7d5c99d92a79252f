Design review
=============

This is our table of the design review of the amplifier and clock design, with each failing case, what we changed and the test or run that shows it. A second table holds four more cases that we found on a second reading of the design, a third the cases of the review of the next steps, after the SKY130 amplifier was signed off, a fourth those of the review of the clock generator before its layout, and a fifth the defects of the amplifier found after its SG13G2 sign-off.

.. list-table:: Design review
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The ac bench closes the loop through the output, so OUT carries the gate capacitance of every slice, which the sizer and the feasibility sweep left out. At SG13G2 ff_125 this shrinks the current window to about 1 uA or closes it.
     - high
     - The sizer takes C_node as the 3 pF load plus gate and drain capacitance of all slices and the wiring, and searches L, pMOS ratio and degeneration together at SG13G2 ff_125 before layout. In this step the ac bench already counts C_node, because the loop-gain probe sees the whole node, enabled and disabled slices and the extracted wiring included.
     - tests/loopgain.test (single-pole model with a known load and input capacitance) and the extracted SKY130 sign-off run at nine corners. The sizer counts C_node in its GBW, and tools/prediction.tcl (``make prediction``) holds its gm, current and C_node within 25 % of the ngspice operating point at every corner of both kits (tests/prediction.test for the comparison). The joint search at SG13G2 ff_125 was run and found no point that meets all rows there (doc/sizer.md), so those rows stand in signoff/pending.
   * - 2
     - A binary ladder has its largest relative step at code 0. Once the node is a little above 3 pF, no base on SKY130 gives both the span and the small step that tt_125 needs.
     - high
     - Three trim bits drive a thermometer decoder for seven trim slices beside a base slice, and the slice sizes are free. The sizer places them: on SKY130 a base of 3 fingers and slices of 1, 1, 1, 2, 1, 3 and 3 fingers, so the codes enable 3, 4, 5, 6, 8, 9, 12 and 15 fingers.
     - Extracted sign-off run at all nine corners, and the sizer, which places the ladder by the trim procedure on its predictions (tests/sizer.test).
   * - 3
     - DC gain and phase margin hardly move with the code, so a score on the smallest margin ties on gain. The tie then falls to the lowest current, a code just above 25.6 MHz that fails after extraction.
     - high
     - Only ugf and current take part, as log margins, and codes are ranked by their sorted margin lists. Gain and phase margin are judged pass or fail at the chosen code.
     - tests/trim.test (worst corner in both orders, centred code of two inside the window, cases just past 25.6 MHz and 60 uA, full tie to the lower current, missing and garbled results) and the gain and phase margin rows of the sign-off run.
   * - 4
     - A code picked from table predictions inherits the interpolation error, up to about 12 % in weak inversion, which is wider than a window of a few percent.
     - medium
     - Each bench simulates all eight codes at its corner on the netlist it is given, picks with the trim procedure and simulates the chosen code again. The predicted code and GBW error are printed beside the result.
     - ``tclsh bench/run.tcl ac`` in the sign-off run makes the simulated pick and prints trim_code_pred and gbw_pred_err_pct beside it, which the stretch row gbw_prediction judges. tests/char.test checks the interpolation against a second simulation off the grid.
   * - 5
     - At the cold corners the degeneration devices drop only 5 to 40 mV, below the first VDS point of 50 mV, so the reader refuses the lookup and the SKY130 sizing cannot finish.
     - medium
     - The tables start with VDS points of 0, 5, 10, 20, 35, 50 and 75 mV, and inverse lookups skip VDS = 0.
     - tests/char.test, a lookup at VDS = 30 mV at ss_n40.
   * - 6
     - A SKY130 table on the planned grid comes to about 350 kB, which is over the 250 kB cap.
     - low
     - Numbers keep five significant digits, and the caps are 400 kB per table and 12 MB for all tables.
     - tests/char.test, a table one byte over 400 kB is refused and one at the limit reads. The largest committed table has 390,588 bytes.
   * - 7
     - The quarter-width input nMOS planted in the design source is sized away by the sizer or makes it stop, and a crash does not count as a catch.
     - high
     - We plant the fault in nantic/emit.tcl after the sizes are read, in the dict of drawn sizes that both the netlist and the layout are written from. In the sign-off fault run on the extracted layout, spec:ugf fails at ss_n40 with 13.0 MHz at code 7 against 25.6 MHz.
     - The sign-off fault run of input_nmos_quarter_width, which must fail spec:ugf, and tests/sizer.test, where an impossible specification still gives a design with a negative margin.
   * - 8
     - Binary starving devices give equal steps in hertz, so a 2 % step limits the span to 1.62 while the ring spreads about 2 over the corners. Successive approximation also truncates, and the swapped-sense FSM can stop a ring that has no base device, which voids the run.
     - medium
     - The oscillator trim is sized for span from the nine-corner spread plus 10 %, with an always-on base starving device and one rounding window at the end of the search. A stopped ring prints freq_err_pct = -100.
     - The sizer sets the trim from the predicted nine-corner spread of code 0 times 1.1 and an allowance for the skewed corners and the model's error, with an always-on base leg of 58 units beside 31 units of legs (doc/clkgen.md). The freq bench at 15 corners on the schematic finds 5.12 MHz inside the span with 6.7 % to spare at the fast end and 12.1 % at the slow end. The calibration FSM (rtl/cal_fsm.v) rounds with one last window on the neighbour of its code, and a window without ring edges ends as a slow ring, so a stopped ring drives the code to 31 and the cal bench prints freq_err_pct = -100 when CLK has stopped or no code is held.
     - The cal bench through d_cosim in ``signoff run signoff/clkgen_sky130.toml`` on the schematic at 15 corners: every held code within 0.83 % of 5.12 MHz (fs_27), and within 0.17 % of the freq bench's frequency of that code (doc/clkgen.md, section "Corners on the schematic"). tests/fsm.test (Icarus: codes at both ends, rounding down, up and at an exact tie, a stopped ring, rings that ignore the trim, a reset in the third window). The [[fault]] cal_fsm_sense_swapped, which fails our row cal_freq_tt at tt_27 with +28.7 % at code 31. tests/cal.test (the figure after the hold, a stopped ring and no held code giving -100, the FSM's parameters at and past their limits).
   * - 9
     - The calibration transient of about 2,000 oscillator periods through d_cosim dominates the CI time, and its 27 to 36 runs had no budget.
     - low
     - One run is timed on the schematic before all corners are enabled, and a run must stay under 3 minutes.
     - .ci/run prints the CI time now. The recorded timing belongs to the later clock generator step.

.. list-table:: Second reading of the design
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - The ladder is fitted at nine corners, so a die between two of them can see a step W(c+1)/W(c) wider than its window. No code then meets both 25.6 MHz and 60 uA.
     - medium
     - Partly handled. The sizer scores every ladder also by the margin that a die between corners keeps, ln(narrowest window / step) / 2, so the steps stay below the narrowest window (the SKY130 ladder keeps 0.095 against a predicted window of 1.61, with steps of at most 1.33), and sign-off adds rows at 0 C and 75 C. Process points between tt, ss and ff are not simulated yet. Both kits also ship the skewed corners sf and fs, which our configuration does not run yet; they are the next step of the amplifier's corners.
     - Extracted sign-off run at nine corners together with the ugf and current rows at 0 C and 75 C.
   * - 11
     - phi12 and phi34 can overlap, or fail to cover their phases, while gap_min_ns over phi1 to phi4 still passes.
     - high
     - The phases bench takes the phi12 and phi34 gap into gap_min_ns beside the six gaps of phi1 to phi4, and when a cover fails gap_min_ns is the negative of the shortfall (nantic/phases.tcl). In the design, phi1 to phi4 are products with the PHI12 or PHI34 output itself, so a quarter cannot start before its half, and the divider clocks two inverters after CLK, so a half falls after its last quarter.
     - tests/phases.test (overlap of phi12 and phi34 in both orders, a failed cover at the start of phi1 and at the end of phi2, a shortfall of 0.01 ns that must fail); the phases bench of ``signoff run signoff/clkgen_sky130.toml`` on the schematic at 15 corners, where every cover holds and the phi12 to phi34 gap is 2.77 to 4.35 ns (doc/clkgen.md). A 0.5 ns time step made the flip-flop toggle twice in simulation and failed the cover, which is why the bench keeps 0.1 ns.
   * - 12
     - The trim picks the best code even when no code meets both limits, and the mc bench prints only ugf, so Monte Carlo passes samples that draw more than 60 uA.
     - high
     - Fixed. The mc bench also measures current, gain and phase margin at the chosen code, judges them against the rows of the limits file and prints ugf_mhz = 0 for a sample that misses any of them.
     - tests/bench.test (current just inside and just past 60 uA, gain under 30 dB, on a single-pole model) and the mc_ugf row of the sign-off run, 40 mismatch samples at tt_27.
   * - 13
     - The phase lengths follow the duty cycle of the ring, which nothing sets or measures, so one phase can come out shorter than the one used to judge settling.
     - medium
     - The ring starves pull-up and pull-down equally (every starver mirrors the same trimmed current) and has nine stages, whose steeper edges halve the duty-cycle error that the CLK buffer adds at the skewed corners. The phases bench measures all four phase lengths and the duty cycle at the code nearest 5.12 MHz, and gap_min_ns is the negative of the shortfall when a phase is shorter than the settle bench's 88 ns.
     - tests/phases.test (a short phi1 and a short phi4, a phase 0.01 ns under 88 ns and one exactly at it); the phases bench at 15 corners on the schematic: duty cycle 48.67 to 51.13 %, shortest phase 90.32 ns at fs_125 (doc/clkgen.md). With five stages, in a run made while choosing the stage count that was not kept, the duty cycle at fs_27 left phi1 under 88 ns.

.. list-table:: Review of the next steps
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - The calibration transient at 180 s a corner, run again by the swapped-sense fault, and the amplifier benches at their first cost (about 95 CPU-minutes a sign-off) would take CI far past its budget once four configurations run. The rows at 0 C and 75 C ran each process three times at the same temperature (18 runs, 6 distinct).
     - high
     - The amplifier benches were made cheaper with the same figures: the KLU solver, the trim sources set by ``alter`` without a reset, and the eight-code sweep measuring its crossing in a band from 1 MHz to 1 GHz on the same frequency points as the full measurement, with the low end checked at 1 and 10 Hz. The rows at 0 C and 75 C run at one corner per process. The clock benches have budgets of their own: freq walks the 32 codes in one continuous ngspice run, stepped by a counter clocked by CLK (37.3 to 37.6 s at tt_27 and 63.4 to 76.1 s at ff_n40 against 40 s, in a session where the earlier bench, which ran each code to the second rising edge of CLK, took 45.4 to 52.5 s and 76.1 to 79.1 s, so ff_n40 is over its budget as measured), and phases finds the code by successive approximation instead of a sweep (19.6 s and 24.9 s against 30 s). The calibration counts a 256 MHz reference over 2 to 8 ring periods a decision instead of ring cycles in long windows, so its search ends within 10 us, and the cal transient takes 29.4 s at tt_27 and 43.7 s at ff_n40 against 60 s. The FSM fault fails our own row cal_freq_tt, held at tt_27, so it costs one transient.
     - The before and after table of bench CPU times and figures in doc/invamp.md, section "Bench cost", and doc/clkgen.md, sections "Benches" and "The calibration transient"; the CI time and CPU time that .ci/run prints; ``corners`` of the two rows in signoff/invamp_sky130.toml and of cal_freq_tt in signoff/clkgen_sky130.toml.
   * - 11
     - A row that stays unmet cannot carry a fault, out_of_reach sits on a locked row that the project cannot edit, and a stretch miss can stand neither in signoff/pending (a row on no locked key fails the lock check) nor anywhere else that CI prints.
     - high
     - Stretch misses are printed by the sign-off as notes, and .ci/run prints those notes after signoff/pending. The datasheet lists every missed stretch row in its open items with its worst figure and corner (tools/datasheet.tcl). On SG13G2 the quarter-width input nMOS turned out to be no fault that any row can see: the trim search recovers it and every ac row keeps more margin than the sized design. Its [[fault]] entry runs the sizer's prediction check on the SG13G2 netlist instead, which catches it. The three attempts are recorded in doc/sizer.md in a short form. After them the SG13G2 settling row at 125 C and our own current row at ff 75 C stayed unmet. The settling miss was later traced to the leakage of the integrator's switches at 125 C, and switches a quarter as wide meet it at every corner after extraction (doc/invamp_sg13g2.md, section "The drift at 125 C"). Our own current row at ff 75 C stands in signoff/pending with its best figure, 60.28 uA after extraction.
     - tests/reports.test (a missed stretch row listed with its worst corner, in both orders; a met row and one 0.01 past its limit; missing and garbled values); the psrr line in doc/datasheet_sky130.md and in the output of .ci/run; the SG13G2 fault run of ``signoff run signoff/invamp_sg13g2.toml`` (doc/invamp_sg13g2.md, section "Planted faults").
   * - 12
     - The crossings study moved only res and cap models, which change nothing in a netlist of transistors and plain wiring capacitance, so the crossing that matters, fast hot transistors against capacitors about 10 % high, was never run.
     - medium
     - The study scales the load, Cs and Cf by the kit's capacitor corner factor (sky130: 0.89 and 1.115 from the MIM area capacitance of its corner files), kept in designs/invamp.tcl with the list of crossed conditions, and holds the code chosen at nominal supply. It gates nothing. It has run on both kits, on SG13G2 first on the schematic and then on the extracted netlist of its layout, which closed crossings:invamp.
     - ``make crossings`` (tools/crossings.tcl) and its tables in doc/invamp.md and doc/invamp_sg13g2.md, sections "Crossings"; tests/crossings.test.
   * - 13
     - t_settle is measured against the value at the end of the held phase, so a hold of 150 ns or less could never fail the 150 ns row, and a narrower sweep band could turn a high crossing into no crossing and change the pick unseen.
     - high
     - The hold stays at 400 ns, and the schedule is tested to hold at least 300 ns. A loop gain still above 0 dB at the top of the band is a crossing above the band, and one that crosses below the band's start a crossing below it; both are given as the bound and printed as such, never as no crossing. The chosen code of the new benches was compared with the old at every corner.
     - tests/settle.test (a single pole that settles in 155 ns on the bench's schedule and measure fails the row, one in 145 ns meets it); tests/loopgain.test (crossings above the band, at 0.9 MHz below it and at 1.1 MHz inside it); the code table in doc/invamp.md, section "Bench cost".
   * - 14
     - The skewed corners sf and fs have no tables, and the ac bench's prediction refused "sf_27" and exited, so the spec check would fail at all six skewed corners.
     - medium
     - The ac bench prints no prediction at a corner that the tables do not hold, as at 0 C and 75 C, and the skewed corners run at -40, 27 and 125 C as corners of our own configuration. The ladder is placed on the nine tabulated corners and judged at the skewed ones by the sign-off, on both kits. Before the second SG13G2 attempt the grid was set per kit: SG13G2 gained L = 0.7 um and steps VGS by 50 mV above VDD/2, and the 36 tables take 11.31 MB, the largest 390,588 bytes.
     - tests/bench.test (no prediction at sf_27; a table without a tabulated corner still fails); the sign-off runs at 15 corners in doc/invamp.md and doc/invamp_sg13g2.md; tests/char.test (char-sizes: every table under 400 kB and all under 12 MB).

.. list-table:: Review of the clock generator, before its layout
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - A divider that toggles on the falling edge puts phi2 before phi1 inside phi12, and one that skips a toggle leaves phi12 high for three half periods with two phi1 pulses in it, with every gap, cover and length unchanged.
     - high
     - The phases bench checks that every phi12 pulse holds exactly one phi1 then one phi2 (phi3 then phi4 in phi34) and that the frame is twice the CLK period within 1 %, and folds a failure into gap_min_ns as a negative value (nantic/phases.tcl). Two planted faults, the divider clocked from the inverted clock and the phi12 latch fed from p34 instead of its delay chain, fail our row phase_gap_tt at tt_27.
     - tests/phases.test (phi1 and phi2 swapped, phi3 and phi4 swapped, a frame of one and of one and a half CLK periods, the skipped toggle, 0.99 % and 1.01 % frame errors, two faults of unequal size in both orders); the [[fault]] entries divider_falling_edge (order_ok 0, gap_min_ns -190.62 ns) and phi12_latch_undelayed (0.32 ns), caught in the sign-off run on the working tree that became commit 3ac384b, where the phases bench finds order and frame held at 15 corners.
   * - 16
     - The 88 ns phase is judged at the code nearest 5.12 MHz, but the calibration can hold the code above.
     - medium
     - The phases bench also judges the code above its own, computed from the measured phases, the duty cycle and the frequencies of both codes over three periods after the first, and folds a phase under 88 ns there into gap_min_ns. The frame of the settle bench is derived from ring_mhz in designs/clkgen.tcl, and the 88 ns phase has its one home in nantic/settle.tcl.
     - tests/clock.test (the period's change shared by the duty cycle, a phase 0.005 ns under 88 ns at the code above in the first and the last place, the top code); the phases bench at 15 corners in the sign-off run on the working tree that became commit 3ac384b (shortest phase at the code above 89.08 ns at sf_n40); one simulated run of the code above, ``tclsh tools/phases_at_code.tcl`` at sf_n40 and code 15 on the same design, whose phases the computed ones fall short of by 0.07 to 0.12 ns (doc/clkgen.md, section "Corners on the schematic").
   * - 17
     - Every clock bench starts from an initial condition with VDD up, so a ring that cannot start, or that keeps three travelling edges, is never seen.
     - high
     - A start-up bench at codes 0 and 31: a VDD ramp of 1 us with nothing forced, and a state with three travelling edges forced through switches, which must run within 1 % of the one-edge frequency from 2 us on. Our own row start_ok at ss_n40, ff_125, sf_n40 and fs_125.
     - tests/startup.test (a ring that keeps three edges at three times the frequency fails, 0.98 % and 1.02 % off on either side); tests/ring.test (the feed term against a hand calculation). On the design at commit c2aa9d7 the bench found the ring still in three edges at 2 us at code 0 of ff_125 and fs_125. The design now has a feed inverter into every ring node from three stages back and a bias that starts within 0.6 us of the ramp, and the sign-off run on the working tree that became commit 3ac384b meets start_ok at all four corners, with the three-edge state back within 0.09 % by 2 us (doc/clkgen.md, section "Start-up").
   * - 18
     - Each code's frequency comes from the first two CLK edges and scatters by up to 0.52 %, while the smallest step is about 1.1 %, so opposite errors on neighbouring codes can hide a falling step.
     - medium
     - The freq bench walks every code in one run, stepped by a counter clocked by CLK every two periods, and takes each code's period from the ring's laps in the later half of its measured period. It prints step_min_pct and scatter_pct, and trim_monotonic asks every step above twice the scatter.
     - tests/freqs.test (the least step first and last, a falling step, the largest scatter first and last, a step just above, at and just under twice the scatter, garbled and missing inputs) and tests/clock.test (laps from synthetic ring nodes, a slow start and a slow tail of a code, a walk cut short, a counter that does not step); the walk against long runs of every code at tt_27 and ff_n40 on the design at commit 4da1953, within 0.066 %; the sign-off run on the working tree that became commit 3ac384b, smallest step 1.22 % and largest scatter 0.281 % (doc/clkgen.md, section "Frequency of every code"). The freq bench's CPU time is over its 40 s at ff_n40 (same section).
   * - 19
     - The clock draws about 88 uA at tt_27, more than the amplifier's 60 uA limit.
     - high
     - Our own row supply_current of at most 40 uA at every corner, taken by the phases bench with RST released and the loads on, over whole frames. After two attempts that were simulated and not taken, the third took the reference to a stack of six 2/2 um pMOS (3.8 uA at tt_27), the starvers to 6/2 and 3/2 um and the ring's loads to 2.29 um, resized by the tool.
     - tests/clock.test (the mean over whole frames, part frames left out, less than a frame refused); tests/ring.test (the stacked reference against a hand calculation); the sign-off run on the working tree that became commit 3ac384b: 25.1 uA (ss_n40) to 39.8 uA (ff_125), met at every corner with 0.4 % to spare at ff_125, against 83.3 to 116.3 uA at commit c2aa9d7 (doc/clkgen.md, section "Supply current").
   * - 20
     - At the bench limits each amplifier configuration costs about 29 CPU-minutes and each clock configuration about 42, over the 120 of the budget for four, and a calibration that counts ring cycles for 40 us windows costs 227 s of CPU per 128 us on the schematic.
     - high
     - The FSM counts a 256 MHz reference over 2 to 8 ring periods a decision (reciprocal counting), so a search takes 44 ring periods, and the cal transient runs the search with the divider held and measures 4 periods after the hold. The phases and the current at the held code are not taken from the cal transient yet.
     - Bench times in doc/clkgen.md, sections "Benches" and "The calibration transient": the cal bench took 29.4 s at tt_27 and 43.7 s at ff_n40 on the schematic of commit 9e23606, and 59.9 s and 84.3 s on the design of commit 3ac384b in a slower session, where freq (70.4 s at ff_n40), phases (66.4 to 75.6 s) and startup (49 to 50 s) are over their budgets too. The CI time and CPU time in the README; the clock configuration is over its 30 CPU-minutes. The extracted netlist is not timed yet.
   * - 21
     - Every Monte Carlo sample is re-trimmed, and at SKY130 tt_27 a few samples pick code 3, about 10 MHz under code 4, which alone makes most of the ugf sigma, so a Pelgrom check on that sigma cannot catch a factor of 2, and the 25-fold difference between the kits is mostly this split.
     - medium
     - tools/pelgrom.tcl (``make pelgrom``) reads each sample's eight-code sweep, takes sigma over mean of ugf and current at the code that most samples chose, prints the split of chosen codes beside it, and compares both with a hand estimate from the kit's own mismatch expressions (nantic/mismatch.tcl) at the operating point of the sizer. It fails outside 0.67 to 1.5 of the estimate.
     - tests/pelgrom.test (ratios just inside and outside both bounds, the code pick with unequal counts in both orders, a missing code line, a garbled line, no samples, a missing log, single-device sigma VT and the current's sigma against hand calculations); ``make pelgrom`` on 100 samples at tt_27 of each kit at commit bf95c2a: SKY130 current 1.46 % against 1.43 %, ugf 0.961 % against 0.966 % at code 4 (95 samples at code 4, 5 at code 3), SG13G2 current 0.533 % against 0.533 %, ugf 0.315 % against 0.308 % at code 1 (all 100); the section "Pelgrom check at tt_27" of both datasheets.
   * - 22
     - The ring sizer returns after five rounds whether it converged or not, its driver exits 0 on a negative predicted margin, and the sweeps and the prediction check read data files left by an earlier run when ngspice writes nothing.
     - medium
     - An unsettled sizing is an error that says what still moves, a load that the centring leaves on its grid step counts as settled, tools/size_clkgen.tcl exits 1 on a negative margin (and make removes the sizes it wrote), and the freq sweep, the phase run, the start-up runs, the cal transient and tools/time_clock.tcl delete their data files before ngspice runs.
     - tests/ring.test (one round too few, a tolerance that a moving load never meets, a load that stays, margins just inside and past 0.1 %, a negative margin just past zero at either end in both orders); tests/clock.test (a stale code_0.data or phases.data with a run that writes nothing fails).

.. list-table:: The amplifier after its SG13G2 sign-off
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - On SG13G2 the current at ff 75 C missed by 0.5 % after extraction (60.28 uA at code 1), because the window between the ugf and current rows there (3.2 to 4.0 fingers of 1 um) held no whole finger.
     - high
     - The sizer scores the ladder at 0 C and 75 C too, between the table temperatures of every process, reading the temperatures from the own rows of the sign-off configuration. The SG13G2 finger is 0.6 um (its quarter is the least legal width), with the search scaled to it, so that the ladder of 5 to 15 fingers steps by a sixth near its bottom. The layout generator moves its buses and enable tracks clear of the narrower strips.
     - tests/finger_tables.test (the temperatures of the own rows, a garbled one refused, the interpolation against a hand calculation, points outside the tables refused); the records in doc/sizer.md, section "Records"; ``signoff run signoff/invamp_sg13g2.toml`` at commit 810e996: every row met after extraction at 15 corners and at 0 C and 75 C (most current 59.19 uA at ff_125, 55.05 uA at ff 0 C), and the row left signoff/pending.
   * - 24
     - At a specification it was never run at, the sizer predicted margins under 4 % at corners where the simulation then missed the row, and printed no warning.
     - high
     - The prediction check simulates the ugf and current of the picked code at every table corner, records the largest error per kit in designs/invamp_band.tsv and fails when a later run exceeds it, and the sizer prints every row whose margin lies inside the band as AT RISK.
     - tests/prediction.test (margins just inside and outside each band in both orders of two corners, the band file refused when missing or garbled); tests/sizer.test (the report marks exactly the rows inside the band, at the design's specification and at one of our own); ``make prediction`` in CI.
   * - 25
     - The current was over-predicted at every corner, most at the cold ones (+11.5 % at SKY130 ss_n40, +12.0 % at SG13G2 ss_n40).
     - medium
     - The cause was the nMOS tables, made at 5 um, while the fingers are 1.7 um (SKY130) and 1 um (SG13G2), where the kits give 11 to 26 % less current per width. The amplifier's nMOS is read from tables made at the finger's own width, built with the design into build/KIT/tables.
     - The prediction tables before and after in doc/sizer.md, section "Prediction check": the current within 2.1 % at every corner of both kits, and the GBW error on the extracted SKY130 netlist at most 1.1 % (from 9.6 %), with the predicted code the chosen one at all nine corners; tests/finger_tables.test (the width in the path and the header, a table of another width refused, less current per width at 1.7 um, most at ss_n40); tests/sizer.test (the reference point of doc/sizer.md on the finger tables).
   * - 26
     - A netlist sized for one load and benched after the load was changed in the design source was judged at the wrong load without a word.
     - medium
     - The sizes record load_pf, sampling_pf and feedback_pf, and the sizes reader, through which the emitter, the layout and every bench of bench/run.tcl read the sizes, stops with a message naming the entry when the design source differs.
     - tests/invamp_sizes.test (six cases; five of them fail before the repair).
   * - 27
     - No test read the decoder as logic, and on SG13G2 two trim slices of equal size could swap their enables without changing any simulated figure.
     - medium
     - tools/decoder_check.tcl evaluates the decoder of the emitted netlist at switch level for codes 0 to 7 and requires every finger's enables to follow the thermometer code. ``make netlist`` runs it on both kits and removes a netlist that fails.
     - tests/decoder.test (an inverter chain, enables that follow one bit, a node driven to both rails, an undriven enable, a garbled line, a missing subcircuit, an unknown model, a finger count that differs from the sizes, both kits' emitted netlists, and the planted patch tests/faults/decoder_enables_swapped.patch, which swaps the outputs of the gates of enb3 and enb4 and fails at code 3 on both kits).
   * - 28
     - .ci/run printed the SIGNOFF line of only one configuration at its end.
     - low
     - .ci/run prints the verdict of every configuration of ``make signoff`` from its own log, and fails when a log has none.
     - The end of the clean-clone CI log at commit 0359d38, which printed SIGNOFF PASS for both amplifiers and SIGNOFF OPEN for the clock.

   * - 29
     - The documents did not say that a held code, of the amplifier or the clock, misses its rows when temperature or supply moves.
     - low
     - The amplifier's documents and datasheets and the clock's calibration now say so.
     - Documents only.
