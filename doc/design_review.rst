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
     - Rows line and psrr at every corner and every point of their ``at`` lists in ``signoff run``, met on the schematic with 0.57 mV and 53.0 dB at worst. The loop bench prints the opamp's gain with its own fold gates held at the running point, 70.5 dB to 83.4 dB over every corner and supply end in ``make loop``. In ``make crossings`` VREF stays between 0.598 V and 0.601 V at all 40 crossings of process, temperature end, supply end and passives of each window, and the psrr bench gives 46.2 dB at sf, -40 °C and 1.35 V.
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
     - Stage 1 places Q1 and Q8 in common centroid, checked by guard_ring-3.2 to 3.4, and interdigitates the resistors. signoff judges the row as the sigma of the 40 seeds, and the schematic gives σ = 4.82 mV against 8.33 mV, 14.47 mV of three sigma. In ``make studies``, studies/mismatch_budget.tcl builds the budget from the kit's coefficients for the sizes in use, 13.51 mV of three sigma, and checks each group by a Monte Carlo of that group alone. Stage 6 adds the 500-sample run.
   * - R5
     - A sense stage fed from the core current is dead in the zero-current state, so the start-up device never turns on.
     - serious
     - An always-on long PMOS of a few tens of nanoamps pulls the sense node up, and PD turns it off.
     - Row startup, whose bench holds the zero-current state and eight other initial states at every corner and point of both windows. Every state ends inside 0.57 V to 0.63 V, the slowest after 47.4 µs on the schematic.
   * - R6
     - At tt, -40 °C and 1.8 V with 1 mV of opamp offset, a fixed trip near 0.3 V lets go before the PNPs conduct, and VREF stays near 0.15 V.
     - serious
     - The release level is the VEB of one rim PNP at about 10 nA.
     - Row startup_mc runs the ramp in the row's 40 mismatch samples at -40 °C and 125 °C, with every sample inside 0.55 V to 0.65 V. In ``make studies``, studies/offset_startup.tcl runs every start-up state at -40 °C and 1.4 V with 0 mV and ±3 mV at the opamp's input at all five processes, and every state ends between 0.5806 V and 0.6176 V.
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
     - Stretch row noise, printed by the noise bench at every corner and missed with 1.12 µV/√Hz at tt and 1.42 µV/√Hz at sf. In ``make studies``, studies/noise.tcl gives about 132 nV/√Hz at the opamp's input and lists the contributors, led by the PNPs' flicker noise.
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
     - Test settle-1.3 plants a waveform that settles at 0.075 V within 1 µs and gets 1000 µs. Rows startup and startup_mc print settle_us for every state and sample through the same measurement.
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

Feasibility probe
-----------------

The probe built the plan's core once at transistor level before the design. P2 and P4 changed the plan and need no test of their own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - P1
     - At sf and -40 °C the one-stage opamp gives 63.5 dB, and PSRR falls to 34.5 dB at 1.35 V.
     - serious
     - Longer NMOS mirror devices and cascodes at the same area, and a design target of 40 dB PSRR down to 1.35 V at that corner.
     - ``make loop`` gives 69.4 dB to 73.2 dB of opamp gain in the loop. ``make crossings`` runs the psrr bench at sf, -40 °C and 1.35 V and gives 46.2 dB.
   * - P2
     - A Miller second stage referred to VSS gives 111 dB of gain but 31.8 dB of PSRR, because above its pole it holds the mirror gates to VSS.
     - serious
     - The fallback is removed from the plan. More gain comes from headroom at the same area.
     - A change of the plan with no test of its own. eldref_opamp is one folded-cascode stage.
   * - P3
     - Without start-up the DC solver finds the branch nodes at 0.15 V to 0.18 V with VREF near 0.08 V, and at sf, -40 °C and 1.4 V VA at 0.59 V with VREF at 0.295 V.
     - serious
     - Both points are states of the start-up bench.
     - States false_low and false_mid of the start-up bench at every corner and point of both windows, each ending inside 0.57 V to 0.63 V within 36.0 µs.
   * - P4
     - A first-order null leaves 23.9 ppm/°C at tt and up to 26.6 ppm/°C at other corners.
     - minor
     - None for the row. Curvature correction is a later step, never a narrower temperature range.
     - A change of the plan with no test of its own. Row tc gives 21.5 ppm/°C to 24.9 ppm/°C on the schematic.
   * - P5
     - The worst crossing, sf with low passives at -40 °C and 1.4 V, is no sign-off corner.
     - serious
     - Corner sf_rlow is added to both locked limits files.
     - Every row at corner sf_rlow in ``signoff run`` of both windows.
   * - P6
     - A start-up that pulls down only the mirror gates leaves the cascode bias in its own zero state, and the ramp, zero and held-high states fail at five of six corners.
     - serious
     - The start-up pulls CG down as well as MG.
     - MKC pulls CG down beside MKM on MG. Row startup with every state at every corner of both windows.
   * - P7
     - A QREF bias from gate-at-VSS PMOS stacks rises 6.6 times from 1.4 V to 1.95 V and leaves 56 mV of release margin at sf, -40 °C and 1.95 V.
     - serious
     - At least 50 mV at every corner and supply, above the VA of every false state.
     - The start-up bench prints release_margin_mv at every corner and point. With a QREF stack of six devices it gave 39.6 mV at ff_rhigh, -40 °C and 1.95 V, and the stack of sixteen gives 59.8 mV there at worst. The release level stays above both false states, which the start-up leaves.
   * - P8
     - The comparator needs a third always-on branch, the branches draw up to 560 nA, and VREF overshoots to 1.33 V to 1.95 V while the start-up acts.
     - minor
     - Count the branches in idd, turn them off with PD, and print vref_peak_v.
     - Rows idd and pd_idd include the always-on stacks. The start-up bench prints vref_peak_v for every state, 1.96 V at most.
   * - P9
     - 40 samples of the probe core give 3σ = 20.9 mV against a budget of 16 mV, because the fold sources and the pair were small.
     - serious
     - Twice the area in four groups.
     - The sizes start from twice the probe's area: mirror legs of 240/6, fold sources of 94/8, an input pair of 128/2.8 and an NMOS mirror of 80/12. signoff's mismatch row gives σ = 4.82 mV on the schematic, 14.47 mV of three sigma, and studies/mismatch_budget.tcl gives 4.50 mV of σ from the kit's coefficients against 4.70 mV from group Monte Carlo runs, with the mirror legs and the fold sources the largest groups.
   * - P10
     - An operating point of the resized core lands with VB at 1.76 V and VREF at 1.79 V in 13 of 40 mismatch samples.
     - serious
     - The high state is a state of the start-up bench, and the dc bench starts from a supply ramp.
     - State high of the start-up bench, which holds VB and VREF at VDD, ends inside 0.57 V to 0.63 V at every corner of both windows, so no release on the high side is needed. Row startup_mc runs the ramp in 40 samples.
   * - P11
     - The probe core gives 1.43 µV/√Hz at 1 kHz, mostly flicker of the input pair and the PNPs.
     - minor
     - None for the binding rows. The stretch row stays printed as missed.
     - The noise bench prints vn_1k_uv at every corner, 1.12 µV/√Hz at tt and 1.42 µV/√Hz at sf, and the stretch row stays printed as missed. studies/noise.tcl finds that twice the tail current with a pair of 256/2.8 would give 0.96 µV/√Hz at tt, while the PNPs alone give 1.14 µV/√Hz at sf.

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
   * - V1
     - Operating-point benches can land in the high state, which gives a 3σ of 1.69 V over 40 samples and about 12 000 ppm/°C at one temperature point.
     - serious
     - The dc bench starts from the settled state of a supply ramp and the temp bench from the point before. The start-up bench holds the high state at every corner.
     - benches/dc.sp reads VREF at the end of a 150 µs transient from a 10 µs ramp. ngspice solves each point of a temperature sweep afresh, so benches/temp.sp finds every point by a power-up transient. The mismatch row's 40 samples of the dc bench all lie inside 0.5939 V to 0.6131 V. State high of the start-up bench leaves the high state at every corner of both windows.
   * - V2
     - A full-size bias leg breaks the supply current row at ss with low passives, -40 °C and 1.95 V, 24.8 µA to 25.2 µA against 25 µA.
     - serious
     - The bias leg is a narrow device of about 1 µA outside the matched group.
     - ML of 71/6 carries about 1 µA. Row idd, with the always-on start-up stacks counted, gives 19.9 µA at worst on the schematic, at ss_rlow, -40 °C and 1.95 V, the failing case of this finding, and 20.0 µA in the second window.
   * - V3
     - Two windows at 30 minutes each and the faults overrun CI.
     - serious
     - The named faults are planted in the default window only, every state of a corner runs in one deck, and each window's run is timed.
     - .ci/run prints each check's time from report.json for both windows, and the README gives the time of a whole run on 2 cores, 3426 s for commit a27ac61 and 2827 s for dcea315, which starts the second window at the lowest priority. The second window's spec check alone took 955 s on 2 cores. Every start-up state of a corner runs in one deck, and the four named faults are planted in the default window only.
   * - V5
     - A mirror of 170/8.5 keeps the gate at 0.177 V, and 226/6.4 was never simulated.
     - minor
     - The sizing meets both rules, and the Monte Carlo and the 1.35 V PSRR run are repeated on the chosen size.
     - The engine chose 240/6, with the gate at 0.213 V at sf and -40 °C and 1440 µm² a device. On that size signoff's mismatch row gives σ = 4.82 mV over 40 samples, the mirror legs 3.08 mV of σ in the budget study, and ``make crossings`` gives 46.2 dB of PSRR at sf, -40 °C and 1.35 V.
   * - V6
     - Tool-written limits keep 1.8 V, so a window of 1.85 V to 1.95 V would be judged below its low end.
     - minor
     - The tt corner and the middle supply of row tc are 1.8 V clamped into the window.
     - Test window-* for windows of 1.70 V and 1.85 V to 1.95 V.

Review of the schematic core and of the layout plan
---------------------------------------------------

Issue numbers in the last column name the issue of the tracker that will add the cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - M1
     - signoff's statistic "3sigma" holds mean minus and plus three sigma of dc.vref_v against 0.025 V, which a 0.6 V output fails for any spread.
     - serious
     - The locked row reads statistic "sigma" with a limit of 8.33 mV. The 'tool:' rows and ``make check-mismatch`` are gone.
     - Row mismatch of both windows in ``signoff run``, σ = 4.82 mV and 4.50 mV on the schematic. The tool's limits writer writes the same row for any window, checked against the locked file by window-2.1 and window-2.2.
   * - M2
     - Cut at the opamp's output pin, the loop at tt opens onto a pole in the right half plane, and a margin counted from -180° would pass a loop with positive feedback at DC.
     - serious
     - The loop bench cuts at every gate on MG, prints the gain margin, and fails on positive feedback at DC or a negative conductance at MG with the gates held.
     - Tests loop-1.1 to 1.4 against the hand calculation of a three-pole stand-in, loop-2.1 with positive feedback at DC, loop-2.2 and 2.3 with -0.1 nS and +0.1 nS at MG. ``make loop`` gives negative feedback and a positive conductance at MG at every corner and supply end, with 71.3° to 83.4° of phase margin and 23.5 dB to 26.3 dB of gain margin.
   * - M3
     - The opamp alone latches, with 0.2 mV of hysteresis at tt, because its fold sources are gated from its output.
     - minor
     - None in the circuit. The loop bench prints the opamp's own output conductance, and the design notes state it.
     - ``make loop`` prints opamp_conductance_ns at every corner, -11.8 nS at tt, 27 °C and 1.8 V and -16.5 nS at ff, 125 °C and 1.95 V. doc/design.rst, section Loop, states the latch and the loop's margin over it.
   * - M4
     - Release of PD at ss, 125 °C and 1.4 V settles at 47.4 µs on the schematic against 50 µs.
     - serious once the layout exists
     - A faster start-up with at least 10 µs to spare in every window, the bench unchanged.
     - MKO kicks the opamp's mirror node with MG, and MSPD holds the comparator's sense node at VDD in power-down. Row startup of ``signoff run`` gives 35.6 µs at worst in the default window and 33.8 µs in the second, and the startup bench gives 36.2 µs on a window of 1.37 V to 1.95 V, the lowest that the engine accepts with the cascodes of 1 µm. tests/kick.test holds the kick devices below 1 nA once the core runs. The extracted figure comes with the layout of eldref_bgr.
   * - M5
     - CI took 2827 s on 2 cores before any extracted bench.
     - serious for the whole layout
     - Short forms of benches in CI only where a recorded run shows the same figure within a tenth of the row's margin.
     - Issue 17.
   * - M6
     - The CACE path, the Tcl runner, the NumPy recompute, the LEF, the Verilog-A model, the datasheet and the 500-sample target were missing and not listed.
     - minor
     - A project row for each in signoff/pending.
     - The rows eldref:deliverable:* in signoff/pending, which issues 18 and 19 close.
   * - K1
     - The temp sweep at 1 °C steps left a point with VDD at 0 V and printed 6062 ppm/°C, and a cut-short pseudo-transient let psrr and supply print passing figures at VREF of 0.329 V.
     - serious
     - Every bench that takes an operating point checks VDD within 1 mV of its set value and VREF between 0.5 V and 0.7 V, at every point of a sweep, before it prints a figure.
     - Tests bench-2.1.1 to bench-4.7 run the temp, line, psrr, supply and noise benches on a stand-in core with VREF 0.1 mV either side of each bound, a sweep end 10 µV outside in both orders, VDD at 0 V at the first, a middle and the last point of a sweep, and VDD 1.1 mV and 0.9 mV low, and tests bench-6.1 to bench-6.5 cut the pseudo-transient of each bench to a ramp of 5 µs and an end at 6 µs on the core, where VREF sits near 0.99 V in the start-up's overshoot and psrr would read 72.7 dB. Each bench withholds its figure in every failing case, and signoff then fails the row for want of it. The 1 °C failure did not recur on the committed sizing, where ``make studies`` (studies/temp_steps.tcl) gives the same tc at 5, 2.5 and 1 °C steps, 22.1732 ppm/°C to 22.1750 ppm/°C at tt and 1.8 V and 25.3397 ppm/°C to 25.3399 ppm/°C at sf_rlow and 1.4 V.
   * - K2
     - The R4 leg's cascode of 0.5 µm gives the worst PSRR, 53.0 dB at ss, -40 °C and 1.95 V, through impact ionisation into VREF.
     - minor, serious against the goal of 60 dB
     - Mirror cascodes of 1 µm with their W/L kept.
     - The engine simulates the supply rejection at the window's top supply and keeps the shortest cascode of 1 µm, 2 µm and 4 µm at a W/L of 160 that reaches 60 dB, which is 160/1 in both windows. Tests rejection-1.1 to 2.3 cover the choice and its refusal, and rejection-3.1 compares the sizing's figure with the psrr bench. ``signoff run`` gives at least 64.1 dB at 1.95 V in the default window and 63.1 dB in the second, against 53.0 dB and 52.7 dB with the cascodes of 0.5 µm, and the worst line change falls from 0.57 mV to 0.41 mV and from 0.42 mV to 0.24 mV.
   * - K3
     - Mismatch tilts the slope of VREF, so the untrimmed box value of a sample can lie far above the corner figures.
     - minor for the rows
     - The characterisation reports the box value over the 40 mismatch samples, and the trim acts on the slope.
     - Issue 18 for the report. The trim comes in a later release.
   * - W1
     - On a flat extracted netlist MG is one node, and a cut at the opamp's output pin opens onto the pole of M2.
     - serious
     - The loop bench reads the netlist it is given and moves every gate on MG, and the moved gates must equal the schematic's.
     - Test loop-7.3 runs a flat copy of the schematic netlist and gets the same eight gates and margins as the hierarchical one. Tests loop-4.1 to 4.3 cover a gate more than the schematic, a gate split into two fingers and no gate on MG.
   * - W2
     - The CI budget's lines add up to 56 of 60 minutes before CACE, OpenVAF, the datasheet and the bias distributor are counted.
     - serious
     - Every CI job gets a line from one measured 2-core run, near 50 minutes in all, and CACE runs in CI only at tt on temp and psrr.
     - Issues 17 and 18.
   * - W3
     - After the cell split a characterisation deck names v(xdut.xsu.sense), which a flat extracted netlist does not have.
     - serious
     - Decks name inner nets as their netlist names them, and a test requires every such name to exist there.
     - Issue 18.
   * - W4
     - startup_mc and area were not among the CACE parameters.
     - minor
     - startup_mc is a CACE parameter, and the datasheet test names area as the row that signoff measures on the layout.
     - Issue 18.
   * - W5
     - Capacitor cells drawn in the layout have no schematic cell to match in LVS.
     - minor
     - Each capacitor is an xschem subcircuit with its own ports.
     - eldref_cap_cc and eldref_cap_co are schematic cells typed out by xschem/caps.tcl and drawn by layout/caps.tcl, and ``signoff run`` of both windows passes DRC, LVS and extraction on them.

Review of the cells
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - K4
     - The psrr and supply benches at tt, 27 °C and 1.95 V with the pseudo-transient stopped at 8 µs print 60.93 dB and 15.48 µA with VREF inside 0.5 V to 0.7 V but still rising, where the settled figures are 65.9 dB and 16.44 µA.
     - minor on the schematic, serious once extraction slows the start-up
     - The temp, line, psrr, supply, noise and loop benches hold each operating point for 10 µs as a transient and give no figure when VREF moves by 10 µV or more in the hold.
     - Tests bench-8.1 to bench-8.6 cut the core's pseudo-transient at 8 µs at that point, where every bench withholds its figure, and hold psrr, supply and noise after the full stop to the figures of a stop at 200 µs. Tests bench-7.1 to bench-7.6 run the benches on a stand-in whose VREF creeps by 10.1 µV and 9.9 µV in the hold, throughout or at the first, a middle or the last point of a sweep. loop-3.5, loop-3.6 and loop-7.0 do the same for the loop bench. ``signoff run`` of both windows gives each row the same worst figure that signoff/pending held before the hold, to the digits given there.
   * - C1
     - The loop bench ran only in ``make loop``, so no CI row held the loop's margins.
     - serious for the extracted block
     - Locked rows phase_margin and gain_margin at every corner, -40 °C and 125 °C and both supply ends of each window.
     - Rows phase_margin and gain_margin of both windows in ``signoff run``, met on the schematic with 70.9° and 23.6 dB at worst in the default window and 72.7° and 23.3 dB in the second. window-2.1 and window-3.3 hold the window writer's rows to the locked files. The extracted figures come with the layout of eldref_bgr.
   * - C2
     - Each of the four layout generators repeats the same procedures and sizing load, and the opamp and start-up generators would add two more copies.
     - minor
     - One preamble, layout/common.tcl, that every generator sources.
     - ``duplicates`` names no pair among the layout generators. The GDS of every cell of both windows equals the one built before the move, record by record with the date fields left out and by a KLayout XOR of every layer. The three layout faults apply to the moved generators and still fail check-layout, DRC and LVS in ``signoff run``.
   * - C3
     - The port table named no load on VREF, so a reader could decouple VREF or load it with a resistance that no bench judges.
     - minor
     - The VREF row of the port table names the load.
     - None, a change to documents.
