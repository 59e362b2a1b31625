Design review findings
======================

This table follows each finding of the design review of the Eldref plan, and each case of the second review, to the change that answers it and to the test or run that covers it. Where the part is not built yet, the last column names the stage of the order of work that adds the cover, and signoff/pending holds the open item.

The stages are numbered as in the plan's order of work. Stage 1 is the skeleton with the PNP and resistor arrays, stage 2 the equation engine, stage 3 the core at schematic level, stage 4 the Newton null and the second window, stage 5 the whole layout, stage 6 the hand-over views and the 500-sample run, stage 7 the bias distributor and stage 8 the trim, the rival and the bias layout.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - At tt and 27 °C the mirror gates move 0.55 V over the supply window. An opamp with a plain NMOS mirror load gives 45 to 50 dB, so VREF moves 8.7 mV and PSRR at 1 kHz is 30 to 36 dB.
     - serious
     - Folded cascode with a low-voltage cascoded NMOS mirror, at least 66 dB at every corner, output reaching 0.16 V at sf, -40 °C and 1.4 V.
     - Rows line and psrr at every corner and every point of their ``at`` lists in ``signoff run``, met on the schematic with 0.57 mV and 53.0 dB at worst. The loop bench prints the opamp's gain in the loop, 68.3 dB to 73.2 dB over every corner and supply end in ``make loop``. At sf, -40 °C and 1.4 V the psrr row gives 55.0 dB, 15.0 dB above the limit, and 55.0 dB at the crossing sf_rlow. The crossing study outside CI is the next stage's.
   * - R2
     - With R3 of 4 units one unit of R2 moves the slope by 22 µV/K, so a null on rounded counts never reaches 1 µV/K and the loop errs after 8 passes.
     - serious
     - Null on exact resistances, round once both ways, keep the smaller box value, and give R3 at least 8 units.
     - The null works on exact resistances of kit strips and rounds once. Tests null-1.1 to 1.7 cover convergence, the error after exactly 8 passes, the stop just below and just above 1 µV/°C and a failed simulation, and null-2.1 and 2.2 rounded counts that bracket the null with the lower and with the upper one better. Both committed sizings converged in 2 passes in ``make sizing``, and CI's ``make check-sizing`` regenerates them. R3 holds 8 units, checked by test sizing-1.2.
   * - R3
     - ngspice applies no temperature coefficient to xhigh_po, so a cell sized from its model card is flat in simulation and about 60 ppm/°C on silicon.
     - serious
     - The core uses res_high_po. Every cell is sized from simulated R(T) tables, and the datasheet says that xhigh_po is flat only in simulation.
     - Stage 1 draws the array in res_high_po. The engine sizes from the simulated R(T) tables and prints that res_xhigh_po carries no coefficient in the simulator. Tests tables-* compare a table strip with a direct operating point and show the flat res_xhigh_po beside the rising res_high_po. Stage 7 adds the rows const_tc and ptat_lin.
   * - R4
     - With xhigh_po strips, 150 µm² mirrors and small fold loads the untrimmed 3σ of VREF is about 42 mV against the 25 mV row.
     - serious
     - Budget from the kit's mismatch coefficients with an offset gain of 5.8, res_high_po, 720 µm² mirrors and opamp loads of 400 µm² or more.
     - Stage 1 places Q1 and Q8 in common centroid, checked by guard_ring-3.2 to 3.4, and interdigitates the resistors. The schematic gives three sigma of 14.5 mV over the row's 40 seeds in ``make check-mismatch``, which stands in for the row while signoff judges its statistic as mean plus and minus three sigma. Stage 6 adds the 500-sample run.
   * - R5
     - A sense stage fed from the core current is dead in the zero-current state, so the start-up device never turns on.
     - serious
     - An always-on long PMOS of a few tens of nanoamps pulls the sense node up, and PD turns it off.
     - Stage 3. Row startup with every initial state, at every corner.
   * - R6
     - At tt, -40 °C and 1.8 V with 1 mV of opamp offset, a fixed trip near 0.3 V lets go before the PNPs conduct, and VREF stays near 0.15 V.
     - serious
     - The release level is the VEB of one rim PNP at about 10 nA.
     - Stage 1 places the rim reference unit QREF with its own port. Stage 3 adds row startup_mc and the offset study.
   * - R7
     - A window of 1.62 to 1.98 V puts 1.98 V across 1.8 V devices in power-down.
     - serious
     - The engine refuses a window above 1.95 V, and window-following is shown with 1.62 to 1.95 V.
     - Tests spec-2.1, spec-3.1 and spec-3.2 (1.95 V read, 1.951 V and 1.96 V refused), engine-2.1 through bin/eldref, and engine-2.2 and headroom-3.1 for windows too low for the PMOS threshold, which name the corner and the missing millivolts.
   * - R8
     - With n = 1 and a dead start-up VREF sits near 0 V, and a box value over the measured mean is not finite.
     - minor
     - tc_ppm divides by the nominal 0.6 V, and the start-up holds VA at a CTAT level.
     - benches/temp.sp divides the box spread by the nominal 0.6 V, so tc_ppm stays finite for a dead block. The fault n_reduced_to_1 sets the sizing's n to 1 for schematic and layout alike and is caught by spec:tc with 1380 to 3585 ppm/°C on the schematic.
   * - R9
     - idd_pd_ua near 1e-5 and vref_pd_mv near 1e-6 trip signoff's unit prefix rule.
     - minor
     - Both figures are listed under the supply bench's as_printed.
     - The supply bench lists idd_pd_ua and vref_pd_mv under as_printed, and rows pd_idd and pd_vref are met on the schematic with 0.374 µA and 0.018 mV at worst.
   * - R10
     - Each kit PNP cell has its own collector ring, so a check that looks for any ring passes without the guard ring.
     - minor
     - The layout check looks only at the top cell's own p-tap and requires it to enclose all 25 units.
     - Stage 1. Test guard_ring-2.1 removes the ring and keeps the cells' rings, and the fault guard_ring_removed runs ``make check-layout``.
   * - R11
     - The offset gain was written as R4/R3 and the mirror as 150 µm², which puts the mirror gate at 0.086 V.
     - minor
     - The engine uses R4/(ZB - ZA), and mirrors are sized for headroom first at 120/6.
     - Test equations-3.2 by hand, engine-6.3 on a loop of kit PNPs with an ideal mirror, and core-1.3, where a ±1 mV step at the opamp's INN input of the transistor-level schematic moves VREF by 5.87 mV per mV against the engine's 5.86.
   * - R12
     - The cascode gate sits at 0.104 V with body effect, so a refusal rule of 0.15 V refuses the default window.
     - minor
     - The MOS tables include body effect, and the headroom rule reads them.
     - Test engine-1.1, the default window sized with the cascode gate at 0.136 V, engine-7.2, the same gate in a direct simulation with body bias, and headroom-4.1 and 4.2 on both sides of the cascode rule.
   * - R13
     - The first opamp split gives 364 nV/√Hz at the input, about 2.1 µV/√Hz at VREF.
     - minor
     - Input current equal to fold current, large loads, then recompute.
     - Stage 3. Stretch row noise.
   * - R14
     - The kit's sf section has the slow PMOS, against its header.
     - minor
     - Worst corners are picked by simulated value, never by name.
     - The headroom rules pick the corner by simulated value and the sizing file names it (sf for the mirror and cascode gates). Tests tables-* find sf as the corner of the highest PMOS VSG, and headroom-1.1 to 1.3 check the pick with the lowest value planted first, last and in the middle.

Second review
-------------

Each case below was found by reading the plan. A case that holds for the plan stays open in signoff/pending until its cover runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Holds
     - Fix
     - Cover
   * - S1
     - A mismatch sample that starts into the false state near 0.15 V settles at about 0.075 V, and a settle time measured against the transient's own end value passes rows startup and startup_mc. The dc bench finds the right state without any start-up, so rows vref and mismatch do not catch it.
     - yes, by reading the bench table
     - The start-up benches print a failing settle_us unless VREF ends the transient between 0.57 V and 0.63 V, or between 0.55 V and 0.65 V in a mismatch sample. The transient runs to 200 µs.
     - Stage 3, with a planted false state. Pending row eldref_bgr:spec:startup.
   * - S2
     - A PTAT output of ΔVF/R in res_high_po is 5.7% low at 125 °C, because the strip rises from 28.78 kΩ to 30.53 kΩ. In xhigh_po it passes ptat_lin in simulation whatever the coefficient on silicon.
     - yes, ``make studies`` gives 28784 Ω and 30528 Ω
     - PTAT cells use res_high_po. The modelled rise of R(T) is corrected by a current copied from the constant cell and subtracted ahead of the output mirror, and xhigh_po sets no output current.
     - Stage 7. Pending row eldref_bias:spec:ptat_lin.
   * - S3
     - A block sized for 1.62 to 1.95 V is judged at 1.4 V by the only sign-off configuration, or is delivered without sign-off.
     - yes, by reading the plan
     - Each further window gets a sign-off configuration with the same limits, whose corners and bench supplies come from its specification, and its block goes through layout and signoff. The locked files stay unchanged.
     - signoff/eldref_bgr_1v62_1v95.toml, written by ``bin/eldref window``, includes the locked limits, and its line and temp benches take their ends from the window's specification. CI runs ``signoff run`` on it beside the default window. Test window-* holds the tool's limits for 1.62 V to 1.95 V equal to the locked file, row by row and corner by corner.

Later reviews
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - The rounding gives R2a = R2b = 79 with R4 = 39, and the resistor array refused three odd counts.
     - serious
     - One odd count keeps the centre strip, and the odd units of the others take mirrored positions beside it, R2a against R2b first.
     - Tests res_array-* with 79, 79, 8, 39 and with every count odd, each resistor's centroid offset printed against one pitch over its count.
   * - V3
     - Two windows at 30 minutes each and the faults overrun CI.
     - serious
     - The named faults are planted in the default window only, every state of a corner runs in one deck, and each window's run is timed.
     - .ci/run prints each check's time from report.json for both windows, and the README gives the time of a whole run on 2 cores.
   * - V6
     - Tool-written limits keep 1.8 V, so a window of 1.85 V to 1.95 V would be judged below its low end.
     - minor
     - The tt corner and the middle supply of row tc are 1.8 V clamped into the window.
     - Test window-* for windows of 1.70 V and 1.85 V to 1.95 V.
