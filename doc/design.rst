Eldref design
=============

eldref_bgr is a current-mode bandgap reference of the Banba kind (A Sub 1 V Bandgap Reference Circuit, section 2.2). Two PNP branches carry equal currents from a PMOS mirror. Branch A holds one PNP unit Q1 shunted by R2a, and branch B holds eight units Q8 in series with R3, shunted by R2b. An opamp holds the two branch nodes at the same voltage, and a third mirror leg copies the branch current into R4, which gives VREF.

The whole core exists as an xschem schematic and is proved in ngspice at every corner of the specification. The two matched arrays of the core are also laid out. The layout of the rest of the core follows, and the parts that are still missing are listed in signoff/pending.

Sizing engine
-------------

``bin/eldref size SPEC`` turns a specification into views/NAME.sizing.yaml, which both array generators and every schematic script read. The engine is the Tcl package eldref in tcl/eldref. Every figure it uses comes from ngspice operating points of the kit's devices, never from a model card or a typed constant. ``make sizing`` writes the sizing of every window in spec/, and ``make check-sizing`` writes them again into build/views and fails when one differs from the committed file. CI runs the latter.

Specification
~~~~~~~~~~~~~

A specification is a YAML file in spec/.

.. list-table::
   :header-rows: 1

   * - Key
     - Default window
     - Meaning
   * - name
     - eldref_bgr
     - window name, which names the sizing file and must equal the file's name
   * - kit
     - sky130A
     - the only kit the engine sizes for
   * - supply.min_v, supply.max_v
     - 1.4, 1.95
     - supply window in V
   * - temperature.min_c, temperature.max_c
     - -40, 125
     - temperature range in °C
   * - vref_v
     - 0.6
     - target VREF in V
   * - current.pnp_ua, current.budget_ua
     - 1.5, 25
     - PTAT current of each PNP branch at 27 °C, and the supply current budget, in µA
   * - n
     - 8
     - emitter ratio of Q8 to Q1
   * - resistor
     - res_high_po
     - type of all four resistors, res_high_po or res_xhigh_po

The reader refuses a missing, unknown, doubled or mistyped key with an error that names the file, the line and the key. It also refuses a kit other than sky130A, a supply above 1.95 V, where the 1.8 V devices are no longer modelled, n = 1, which gives no PTAT voltage, and any n other than 8, which the 5 × 5 PNP array cannot place. ``bin/eldref size``, ``limits`` and ``window`` refuse a specification whose name differs from its file name before they simulate or write anything, because ``make`` builds a window by its file name and the engine writes its files by its name.

spec/eldref_bgr_1v62_1v95.yaml is a second window of 1.62 V to 1.95 V with the same rows. Each window is built and signed off as the section Supply windows describes.

Device tables
~~~~~~~~~~~~~

One ngspice deck for each of the corners tt, ss, ff, sf and fs sweeps the current of diode-connected devices and the temperature from -40 °C to 125 °C in 5 °C steps, with 27 °C simulated apart and merged in. The five runs go in parallel, one folder and one ngspice thread each, and take about 13 s on 8 cores. The result is cached in build/eldref/tables, keyed by the decks and the kit path.

.. list-table::
   :header-rows: 1

   * - Table
     - Devices
     - Range
   * - VEB(T, I)
     - one sky130_fd_pr__pnp_05v5_W3p40L3p40 unit
     - 1 nA to 10 µA
   * - VSG(T, I/W, L, VSB)
     - pfet_01v8, W = 10 µm and 100 µm, L = 0.5 µm to 12 µm
     - 0.1 nA to 1 µA for each µm of width, reverse body bias 0, 0.2 and 0.4 V
   * - VGS(T, I/W, L, VSB)
     - nfet_01v8, the same grid
     - the same
   * - R(T, L)
     - res_high_po_0p69 and res_xhigh_po_0p69, L = 5, 10, 20 and 60 µm
     - fitted as contact resistance plus a slope in length

Lookups interpolate linearly in temperature, in the logarithm of the current, in length and in body bias, and refuse a point outside the grid. The two MOS widths are interpolated in 1/W, because the narrow-width effect still moves VSG by about 5 mV between 10 µm and 200 µm at the same current density. A device narrower than 10 µm is refused. The engine picks the worst corner of each quantity by its simulated value, because the kit's sf section holds the slow PMOS (design review finding R14). A 60 µm strip of res_high_po reads 27 975 Ω, 28 784 Ω and 30 528 Ω at -40 °C, 27 °C and 125 °C. The same strip of res_xhigh_po reads the same within 0.02%, because ngspice applies no temperature coefficient to it, and the engine says so whenever a specification asks for that type.

Sizing steps
~~~~~~~~~~~~

The engine works in this order, and ``bin/eldref size`` prints one line for each step.

1. ΔVF is the difference of the VEB table at the PNP current and at an eighth of it, which is the voltage that one Q1 and the eight Q8 units develop at equal currents. At 27 °C it is 54.43 mV against Vt ln n of 53.79 mV, because the kit's PNP has an emission coefficient of about 1.012. R3 = ΔVF / I at 27 °C sets the PTAT current of each branch, and is made of 8 unit strips. The unit strip length comes from the R(L) line at 27 °C, rounded to 0.01 µm.
2. The PTAT current over the range solves I = ΔVF(T, I) / R3(T), with R3(T) from the strip table, and VF(T) is the tt VEB table at that current.
3. VEB(T) = VG0 - (VG0 - VEB0) T/T0 - (η - α) Vt ln(T/T0) is fitted by least squares with T0 at 27 °C, and the largest residual is printed.
4. R2/R3 nulls dVREF/dT at the centre of the range, R2/R3 = -(dVF/dT) / (dΔVF/dT), with the fitted slope of VF and the slope of ΔVF over one 5 °C step, because all four resistors share one type and their coefficient cancels in the ratios. R4 then gives the target VREF from VREF = R4 (VF/R2 + ΔVF/R3), which is the Banba equation (A Sub 1 V Bandgap Reference Circuit, section 2.2, equation (2.1)) with the simulated ΔVF in place of Vt ln n. With Vt ln n in its place the null would sit about 1.3% off, and VREF of the simulated core would peak well above the centre of the range.
5. R2a, R2b and R4 take the nearest whole counts of units as a first sizing. The errors of both ratios, VREF with the rounded counts and the slope that the rounding leaves are printed.
6. The offset gain is R4/(ZB - ZA), with each branch node's resistance made of R2 in parallel with the PNP's 1/gm, and R3 added on branch B (design review finding R11).
7. The supply current is estimated as three branch legs at their largest current over the range, plus 3 µA for the opamp and 1.5 µA for the bias leg, cascode bias and start-up, and refused above the budget.
8. Headroom is checked at the low end of the window, at the worst corner and temperature, as described below, and it sets the mirror legs and the opamp's input pair.
9. The devices of the mirror, start-up and capacitor cells and of eldref_opamp are written by instance name, with the bias leg scaled from the mirror legs to carry 1 µA.
10. The Newton null below corrects R2/R3 on the simulated core and sets the final counts of R2a, R2b and R4.
11. The supply rejection at 1 kHz is simulated at the window's top supply on the nulled core, with the psrr bench's operating point and analysis, at tt, ss, ff, sf and fs and at both temperature ends and 27 °C. The mirror cascodes keep a W/L of 160 and take the shortest length of 1 µm, 2 µm and 4 µm whose lowest figure reaches 60 dB, and for a longer length the window is sized again from step 8. At 0.5 µm the kit's model gives the R4 leg's cascode MC4, with 1.15 V across it, an impact-ionisation current into VREF that grows by about 10 nA per volt of VDD and held the rejection at ss, -40 °C and 1.95 V to 53.0 dB (design review finding K2). The run at each sizing fails when a point ends outside 0.5 V to 0.7 V of VREF or prints no figure.

Newton null
~~~~~~~~~~~

The null works on the whole eldref_bgr schematic of the window. The engine writes the first sizing to build/eldref/null/NAME/, types out the schematic of every cell from it with the scripts of xschem/ into a folder of its own, and netlists eldref_bgr with xschem. In that netlist it replaces the resistor array by chains of kit strips of exact resistances, whole unit strips with one longer strip at the end, so that every resistor keeps the simulated R(T) of res_high_po that sets the PTAT current.

Each pass simulates VREF at tt over the specification's temperature range in 5 °C steps, at 1.8 V clamped into the window, each point from a power-up transient. It fits a straight line and takes its slope as the function to null, because the box value is not smooth in R2/R3. The first Newton step takes its derivative from the equations, -R4 (dVF/dT) / ((R2/R3)² R3), and later steps the secant of the last two passes. The loop stops below 1 µV/°C and is an error naming the last slope after 8 passes. R2a and R2b are then rounded down and up, both netlists are simulated, and the count with the smaller box value is kept. R4, which scales VREF alone, takes the count nearest the target VREF from the simulated VREF. ``bin/eldref size`` prints one line for each pass, and the sizing file records the passes, the residual slope, the box value at tt and the VREF error in its null section. ``bin/eldref size -first`` stops before the null.

The pass table of both windows below is what ``make sizing`` printed for the committed sizings.

.. list-table::
   :header-rows: 1

   * - Window
     - Pass
     - R2/R3
     - Slope (µV/°C)
   * - eldref_bgr
     - 1
     - 10.02414
     - +2.880
   * - eldref_bgr
     - 2
     - 9.99163
     - -0.130
   * - eldref_bgr_1v62_1v95
     - 1
     - 10.02414
     - +3.045
   * - eldref_bgr_1v62_1v95
     - 2
     - 9.98977
     - -0.134

Both windows then keep 80 units of R2, 22.60 ppm/°C and 22.72 ppm/°C of box value at tt, and 39 units of R4, with VREF 2.0 mV above 0.6 V at tt and 27 °C. tests/null.test compares the default window's box value with the temp bench run on the committed schematic at tt and 1.8 V, and the two lie within 1 ppm/°C (22.60 against 22.17 from ``signoff run``).

The thesis's output equation (A Sub 1 V Bandgap Reference Circuit, section 3.4, equation (3.22)) is implemented beside the Banba equation for the rival design. The thesis's own figures are recomputed in the unit tests and only compared with, never used as limits.

Headroom
~~~~~~~~

The headroom rules read the VSG tables with body effect, so the default window passes with the cascode gate at 0.111 V (design review finding R12).

.. list-table::
   :header-rows: 1

   * - Node
     - Rule
   * - Mirror gate
     - VDD - VSG of a mirror leg, at least 0.21 V, the opamp's lowest output of 0.16 V plus 50 mV of supply margin. Each leg has at least 1440 µm² of gate, and the longest leg from 10 µm down to 2 µm in 0.5 µm steps that meets the rule is chosen, because at a given area the longer leg has the more output resistance and the better current matching.
   * - Cascode gate
     - VDD - 0.15 V - VSG of the cascode, 160/1 unless the rejection of step 11 asks for a longer one, with 0.15 V of body bias, at least four thermal voltages, which the NMOS sink of the cascode bias needs to stay saturated.
   * - Branch node
     - the highest VF below VDD less 0.15 V for each of the mirror and the cascode.
   * - Opamp tail
     - VF at the top of the range less VGS of the input pair at 0.5 µA, with the tail node as body bias, at least four thermal voltages for the tail sink. The narrowest pair of length 2.8 µm and at least 157 µm² that meets the rule is chosen.

A window that misses a rule is refused with a message that names the corner, the temperature and the missing millivolts. For 1.2 V to 1.6 V the mirror gate of 720/2 sits at 0.120 V at sf and -40 °C, 90 mV short.

Results
~~~~~~~

The figures below are those of views/eldref_bgr.sizing.yaml and views/eldref_bgr_1v62_1v95.sizing.yaml, as ``make sizing`` wrote them.

.. list-table::
   :header-rows: 1

   * - Figure
     - eldref_bgr
     - eldref_bgr_1v62_1v95
   * - unit strip
     - 0.69 µm × 8.51 µm, 4534 Ω
     - the same
   * - VBE fit
     - VG0 = 1.1015 V, η - α = 5.064, largest residual 33.5 µV
     - the same
   * - slope of VF at 42.5 °C
     - -1.8288 mV/°C
     - the same
   * - ΔVF at 27 °C, its slope
     - 54.43 mV, 182.4 µV/°C
     - the same
   * - R2/R3 exact, R2, R3, R4
     - 10.0241, 364 kΩ, 36.3 kΩ, 177 kΩ
     - the same
   * - counts R2a, R2b, R3, R4
     - 80, 80, 8, 39
     - the same
   * - VREF rounded, residual slope
     - 0.6018 V, -2.15 µV/°C
     - the same
   * - offset gain, ZA, ZB
     - 5.860, 16.5 kΩ, 46.6 kΩ
     - the same
   * - supply current estimate at tt
     - 14.95 µA
     - the same
   * - mirror legs
     - 240/6, gate 0.213 V at sf, -40 °C, 1.4 V
     - 144/10, gate 0.383 V at sf, -40 °C, 1.62 V
   * - cascode gate
     - 0.111 V
     - 0.331 V
   * - lowest supply rejection at the top supply, cascode
     - 64.2 dB at sf, -40 °C, 1.95 V, 160/1
     - 63.3 dB at ss, -40 °C, 1.95 V, 160/1
   * - input pair, opamp tail
     - 128/2.8, 0.138 V at fs, 125 °C
     - the same

The fitted slope of VEB over -20 °C to 120 °C at the PTAT current is -1.836 mV/°C, beside the -1.812 mV/°C of the thesis's vertical PNP (A Sub 1 V Bandgap Reference Circuit, section 3.2.2). The two are compared only.

The windows differ in the mirror legs and in the devices that follow them, the bias leg, the fold sources and the NCB source, because the resistor values follow from the PNP current and the temperature range, which the two windows share, and the opamp tail does not depend on the supply. The fold sources and the NCB source take their gate from MG, so they keep the mirror legs' W/L in the ratio of their currents, at 768 µm² and 384 µm². Fold sources of a fixed size would follow the second window's longer legs of 144/10 with a larger VSG and carry several times their current.

Sizing file
~~~~~~~~~~~

The file starts with a line that names its generator and its specification. The specification is named by its path in the project, such as spec/eldref_bgr.yaml, from whichever folder ``bin/eldref size`` was started, so a sizing written elsewhere still equals what ``make check-sizing`` writes. A specification outside the project is named by its full path, and the engine says so as it starts. ``make check-sizing`` sizes spec/NAME.yaml again and fails on that first line, so a sizing to be committed is written from spec/. Its sections are below.

.. list-table::
   :header-rows: 1

   * - Section
     - Contents
   * - pnp
     - device, n, units of Q1, Q8, QREF and dummies, the kit's step of 6.44 µm and the PTAT current
   * - resistor
     - device, unit strip size and resistance, rows of the array, the 60 µm strip at both ends of the range and 27 °C, and whether the simulator models a coefficient
   * - counts
     - units of R2a, R2b, R3 and R4, and shorted dummies of each row
   * - vbe_fit, ptat
     - fitted constants, largest residual and the slope at the centre, and ΔVF at 27 °C beside Vt ln n with its slope
   * - exact, rounding
     - resistances before rounding, and the errors that rounding leaves
   * - loop
     - branch current, branch node resistances, offset gain and supply current estimate
   * - mirror, headroom
     - leg and cascode sizes, and each headroom figure with its corner
   * - stacks, devices, opamp
     - the length of each always-on stack, and W and L of every device by instance name, those of eldref_opamp in opamp and those of the other cells in devices

Core reference
--------------

Circuit
~~~~~~~

Three PMOS mirror legs MA, MB and M4 share the mirror gate MG and feed branch A, branch B and R4 through the cascodes MCA, MCB and MC4, whose gates share CG. The opamp XOP senses VB at its non-inverting input INP and VA at its inverting input INN, and drives MG. A rise of the branch current raises VB more than VA, because branch B has the larger resistance (ZB against ZA), so the opamp raises MG and takes the current back down.

A narrow fourth leg ML of the same mirror, outside the matched group, carries about 1 µA through its cascode MCL into the NMOS diode MNB. Its gate voltage NB biases the opamp's tail, the sink MNCG of the cascode bias diode MPCG, and the opamp's own bias diodes. The opamp and the core therefore share one zero-current state, which the start-up circuit leaves.

The opamp eldref_opamp is a folded cascode. The NMOS input pair MIN1 and MIN2 works in weak inversion and sits on the tail MT. The PMOS fold sources MF1 and MF2 take their gate from the opamp's output, so that they follow the mirror gates. In a state where MG has fallen to VSS their current grows with the core's and always exceeds the tail current, so the fold nodes cannot starve and hold the loop in a high state, as they did with fold sources biased from NB in a probe of this circuit. The PMOS fold cascodes MFC1 and MFC2 feed a low-voltage cascoded NMOS mirror, MNC1 and MNC2 over MNM1 and MNM2, whose output side drives MG. The cascode gates PCB and NCB come from the diodes MPPC and MNNC.

Cc of 2.9 pF from MG to VDD sets the dominant pole and holds the mirror gates on VDD at high frequency. Cout of 4.8 pF loads VREF. Both are cap_mim_m3_1 with the top plate on MG and VREF.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.4 V to 1.95 V
   * - VSS
     - ground
     - substrate and PNP collectors
   * - VREF
     - output
     - 0.6 V, about 180 kΩ output resistance with 4.8 pF on chip. Every row holds with 1 pF and no dc current on VREF, as in every bench, so VREF drives a buffer's gate.
   * - PD
     - input
     - 1.8 V logic referred to VSS, high powers the block down and pulls VREF to VSS

The schematic follows the cells of the layout, so that every drawn cell has a schematic of its own to match. eldref_bgr holds only the seven instances below, and each cell is typed out from the window's sizing by its script in xschem/ beside a committed symbol. The sizes of the mirror, start-up and capacitor cells come from the sizing's devices section and those of the opamp from its opamp section.

.. list-table::
   :header-rows: 1

   * - Cell
     - Instance
     - Ports
     - Contents
     - Script
   * - eldref_mirror
     - XMIR
     - VDD VSS MG CG NB VA VB VREF
     - the legs MA, MB, M4 and ML, their cascodes MCA, MCB, MC4 and MCL, and the cascode bias MPCG, MNCG and MNB
     - mirror.tcl
   * - eldref_opamp
     - XOP
     - VDD VSS INP INN OUT NB KICK
     - the folded cascode and MKO
     - opamp.tcl
   * - eldref_pnp_array
     - XPNP
     - E1 E8 EREF VSS
     - Q1, the eight Q8 units, QREF and the dummies
     - pnp_array.tcl
   * - eldref_res_array
     - XRES
     - VA VB E8 VREF VSS
     - R2a, R2b, R3 and R4 with their dummies
     - res_array.tcl
   * - eldref_cap_cc
     - XCC
     - MG VDD
     - CC, top plate on MG
     - caps.tcl
   * - eldref_cap_co
     - XCO
     - VREF VSS
     - CO, top plate on VREF
     - caps.tcl
   * - eldref_startup
     - XSU
     - VDD VSS PD VA EREF MG CG NB VREF KICK
     - the comparator, the always-on stacks, the kick devices MKM and MKC, MSPD and the power-down switches
     - startup.tcl

Each port sits on the top net of its own name, except that the opamp's INP, INN and OUT sit on VB, VA and MG and the PNP array's E1 on VA. The nets between cells, MG, CG, NB, VA, VB, E8, EREF and KICK, are therefore nets of eldref_bgr. The mirror drains DA, DB, D4 and DL lie inside XMIR, and the start-up's nets S, S1, KX, CS, TB, PDB and those of the stacks inside XSU. The instances keep the order that their devices had in the former flat eldref_bgr, the mirror first and the power-down switches ahead of the start-up inside eldref_startup, because ngspice draws each device's mismatch in netlist order and the seeds of the mismatch rows then keep their samples. ``signoff run`` on the schematic printed every figure of every spec row unchanged by the split into cells. The PNP and resistor arrays are laid out, and the other cells are listed in signoff/pending until they are.

Start-up
~~~~~~~~

The start-up compares VA with the emitter voltage EREF of the rim unit QREF of the PNP array. QREF is biased by an always-on stack MRA of sixteen long PMOS in series, with their gates on PD, which carries 10 nA at 1.4 V and 45 nA at 1.95 V (tt, 27 °C). The comparator is the NMOS pair MS1 (gate VA) and MS2 (gate EREF) on a tail MST, which mirrors the always-on stack MTA of four devices through MTB. The stack MSP of eight devices pulls the sense node S up with a small part of the tail current. While VA lies below EREF, S stays high, and after the inverter MV1P and MV1N and the NOR gate of S1 and PD the signal KICK turns on MKM and MKC, which pull MG and CG towards VSS. KICK also drives MKO inside the opamp, an NMOS from VDD to the mirror node O1, which charges the gates of MNM1 and MNM2 while MKM pulls MG down. The opamp's input KICK exists for that device alone. Once VA rises above EREF, MS1 takes the tail current, S falls to the pair's common source and KICK falls to VSS, so MKM, MKC and MKO are off with their gates at VSS. Long devices of 0.42/2 keep their leakage into MG and CG far below the fold current. A short PD pull-up on MG leaks enough into MG at fs and 125 °C to unbalance the fold and cut the opamp's gain in the loop by tens of decibels, which is why every switch on MG, CG and VREF is long.

Two small devices set the speed of the release of PD. The gates of MNM1 and MNM2 hold about 7 pF to 8 pF, and without MKO they charged from near 0 V on the fold current for about 10 µs after the kick, while the opamp could only raise MG. MSPD, a PMOS from VDD to S with its gate on PDB, holds S at VDD in power-down. KICK therefore rises as PD falls, instead of after S has recovered on the pull-up's nanoamps, and the inverter MV1P and MV1N never sees a floating input, which drew up to 0.37 µA in power-down at fs, 27 °C and 1.95 V. Before both devices the release of PD at ss, 125 °C and 1.4 V settled at 47.4 µs, and with them the slowest state of any corner settles at 35.6 µs (after the cascodes of 1 µm, 35.5 µs before). tests/kick.test requires MKM, MKC and MKO to carry below 1 nA once the core runs at ff and fs, 125 °C and 1.95 V and at tt, 27 °C and 1.8 V, where the largest is 15 pA (MKM at ff).

The QREF stack follows VDD, so the release margin between the running VA and EREF is smallest at -40 °C and 1.95 V. With six devices in the stack it fell to 39.6 mV at ff_rhigh there, below the 50 mV of finding P7, and sixteen devices carry about 2.7 times less current, which lowers EREF by Vt ln 2.7, about 20 mV at -40 °C. The tail stack MTA has devices of 0.42/5 and the pull-up MSP keeps 0.42/20, so the tail carries eight times the pull-up current, 0.54 µA against 67 nA at tt, 27 °C and 1.8 V. That ratio speeds the comparator's release, and with both changes the slowest start-up fell from 49.8 µs to 47.4 µs. Raising the pull-up by the same factor let S rise to 0.43 V at 110 °C and 0.71 V at 125 °C in a temperature sweep at tt, where VA is lowest and the tail device runs out of room, and VREF came out at 0.79 V at 125 °C, so the pull-up stays weak.

Power-down
~~~~~~~~~~

PD high turns MPDM and MPDC on, which pull MG and CG to VDD and so switch off every mirror leg and the fold sources. MNDN pulls NB to VSS and turns off the tail and the bias sinks, and MNDV ties VREF to VSS. The always-on stacks take their gates from PD and switch off, and the NOR gate holds KICK low. PD low releases all of them together. The inverter MPDI and MNDI that makes PDB has a long PMOS, because PD at 1.8 V leaves its gate only 0.15 V below a supply of 1.95 V, where a device of 0.15 µm conducts about a microamp at ff and 125 °C.

Devices
~~~~~~~

The sizes below are those of views/eldref_bgr.sizing.yaml. The engine sets the mirror legs, the cascodes, the bias leg and the input pair from its rules, and carries the other sizes as the plan's starting values.

.. list-table::
   :header-rows: 1

   * - Devices
     - W/L (µm)
     - Current at tt, 27 °C
     - Set by
   * - MA, MB, M4
     - 240/6
     - 3.4 µA
     - mirror gate headroom, at least 1440 µm² each
   * - MCA, MCB, MC4
     - 160/1
     - 3.4 µA
     - supply rejection at the top supply, then cascode gate headroom
   * - ML, MCL
     - 71/6, 47.5/1
     - 1 µA
     - the bias leg's share of the branch current
   * - MNB, MNCG, MPCG
     - 20/4, 20/4, 10/10
     - 1 µA
     - cascode gate near 0.14 V at sf, -40 °C, 1.4 V
   * - MIN1, MIN2
     - 128/2.8
     - 0.5 µA each
     - opamp tail headroom at 125 °C
   * - MT
     - 20/4
     - 1 µA
     - bias from NB
   * - MF1, MF2
     - 94/8
     - 1 µA each
     - gate on the opamp output
   * - MFC1, MFC2, MNC1, MNC2
     - 40/2, 80/4
     - 0.5 µA
     - gain of the folded cascode
   * - MNM1, MNM2
     - 80/12
     - 0.5 µA
     - matching, 960 µm² each
   * - MPPC, MNPC, MPNC, MNNC
     - 10/12, 10/4, 47/8, 10/12
     - 0.5 µA
     - cascode biases PCB and NCB
   * - MRA, MTA, MSP
     - 0.42/20, 0.42/5 and 0.42/20 in stacks of 16, 4 and 8
     - 10 nA to 0.74 µA
     - always-on start-up branches
   * - MKM, MKC, MKO, MSPD
     - 0.42/2, 0.42/2, 0.42/1, 0.42/1
     - below 1 nA once running
     - kick of MG, CG and the opamp's mirror node, and S held high in power-down
   * - CC, CO
     - 38 × 38, 49 × 49
     - none
     - 2.9 pF and 4.8 pF

Results
~~~~~~~

The figures below come from ``signoff run signoff/eldref_bgr.toml`` on the committed schematic, which judges each row at every corner and at every point of its ``at`` list. eldref_bgr has no layout yet, so these are schematic figures. signoff writes them to build/signoff/eldref_bgr/spec/table.md.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
     - Worst at
   * - tc
     - ≤ 60 ppm/°C
     - 21.5
     - 25.3
     - sf_rlow, 1.4 V
   * - line
     - ≤ 3 mV
     - 0.22
     - 0.41
     - sf_rlow, -40 °C
   * - psrr
     - ≥ 40 dB
     - 54.5
     - 67.2
     - sf_rlow, -40 °C, 1.4 V, and 64.1 dB at worst at 1.95 V (ss, -40 °C)
   * - idd
     - ≤ 25 µA
     - 12.7
     - 19.9
     - ss_rlow, -40 °C, 1.95 V
   * - startup
     - ≤ 50 µs
     - 15.1
     - 35.6
     - ff_rhigh, 125 °C, 1.95 V, release of PD
   * - startup_mc
     - ≤ 50 µs
     - 18.9
     - 22.1
     - tt, 125 °C, 1.4 V, sample 5
   * - vref
     - 0.57 V to 0.63 V
     - 0.598
     - 0.603
     - ss, 27 °C, 1.95 V
   * - pd_idd
     - ≤ 1 µA
     - 3.0e-5
     - 0.011
     - sf, 125 °C, 1.95 V
   * - pd_vref
     - ≤ 10 mV
     - 1.7e-5
     - 0.035
     - ss, 125 °C, 1.95 V
   * - phase_margin
     - ≥ 45°
     - 70.9
     - 84.3
     - ff_rhigh, -40 °C, 1.4 V
   * - gain_margin
     - ≥ 10 dB
     - 23.6
     - 26.4
     - sf_rlow, -40 °C, 1.95 V
   * - noise (stretch)
     - ≤ 1 µV/√Hz
     - 1.01
     - 1.42
     - sf, 27 °C, 1.4 V, missed

The second window, judged by ``signoff run signoff/eldref_bgr_1v62_1v95.toml`` at its own corners and supplies, gave 21.5 to 24.6 ppm/°C, 0.15 mV to 0.24 mV of line change over 1.62 V to 1.95 V, 61.3 dB to 66.0 dB of PSRR, 13.0 µA to 20.0 µA of supply current, start-up within 33.8 µs and 22.8 µs in the mismatch samples, VREF of 0.598 V to 0.603 V, at most 0.011 µA and 0.035 mV in power-down, 72.7° to 85.0° of phase margin, 23.3 dB to 25.9 dB of gain margin and 1.00 µV/√Hz to 1.42 µV/√Hz of noise, all on the schematic.

The mismatch row is judged by signoff as the sigma of VREF over 40 fixed seeds of the kit's mismatch models at tt, each from the dc bench after a supply ramp. Its limit of 8.33 mV of sigma is the specification's 25 mV of three sigma. ``signoff run`` gave sigma = 4.51 mV, with VREF from 0.5941 V to 0.6132 V, and the second window's schematic gave 4.20 mV. Each device of the netlist draws its own mismatch from the seed, so a device added anywhere changes every sample. Before MSPD and MKO were added, the same seeds gave 4.82 mV and 4.50 mV.

Mismatch budget
~~~~~~~~~~~~~~~

In ``make studies``, studies/mismatch_budget.tcl builds the mismatch budget of VREF from the kit's own coefficients for the sizes in use and checks it by Monte Carlo. It reads the tt_mm terms from the kit and evaluates them for each device size. For MOS this is a threshold spread of 3.356 mV·µm/√(WL) for nfet_01v8 and 5.856 mV·µm/√(WL) for pfet_01v8. A res_high_po strip has a body term and a head term, which are about equal at 8.51 µm, and a PNP cell has a spread of IS and BF. The study compares each term with 400 single devices of that size. The operating point at tt, 27 °C and 1.8 V gives gm/Id and an offset gain R4/(ZB - ZA) of 5.90. The opamp's fold sources and NMOS mirror are referred to its input through their gm over the pair's. A branch leg whose current is high by a fraction e moves VREF by VREF times e, weighted by ZA/(ZB - ZA) for leg A, one more than that for leg B and 1 for M4.

Each group is checked by the 40 seeds of the mismatch row with only that group's devices varying. The kit divides every mismatch term by the square root of the instance parameter mult, which sizes nothing else, so the study's netlist copy sets mult=1e12 on every other device. ngspice ignores mc_mm_switch on an instance line without a warning, so that switch cannot be used.

.. list-table::
   :header-rows: 1

   * - Group
     - σ of VREF from coefficients
     - σ of VREF from group Monte Carlo
   * - Opamp input pair MIN1, MIN2
     - 1.45 mV
     - 1.28 mV
   * - Opamp fold sources MF1, MF2
     - 2.35 mV
     - 2.51 mV
   * - Opamp NMOS mirror MNM1, MNM2
     - 0.76 mV
     - 0.71 mV
   * - Core mirror legs MA, MB, M4
     - 3.09 mV
     - 3.32 mV
   * - Resistors
     - 1.57 mV
     - 1.68 mV
   * - PNPs, cascodes, bias and start-up
     - 0.44 mV
     - 0.35 mV
   * - Root sum of squares
     - 4.52 mV
     - 4.73 mV

The budget's three sigma of 13.55 mV equals the 13.54 mV of the 40-sample Monte Carlo, whose own error is about 11%. Each group agrees with its own Monte Carlo within about 20%, the smallest group, the PNPs, cascodes, bias and start-up, least. The group deviations of each seed add up to the full deviation within 0.04 mV rms, so the circuit is linear over the spread. Leg B weighs most, because its error enters both the balance of A against B and the output leg. The resistor head term carries about 44% of each strip's variance, so longer strips would cut the resistor share. All 40 samples lie between 0.5941 V and 0.6132 V. The figures are those of ``make studies`` on the committed schematic with the cascodes of 160/1.

Loop
~~~~

The loop bench, benches/loop.tcl, is a command bench of signoff. It opens the loop at the gates on MG, where the opened loop has no pole in the right half plane. Every transistor gate on MG moves to a load node of its own, the mirror gates of MA, MB, M4 and ML inside XMIR as well as the opamp's own fold sources MF1 and MF2 and its cascode-bias source MPNC. The drains on MG stay on the source side, that is the opamp's cascoded output MFC2 and MNC2, the start-up pull-down MKM, the power-down switch MPDM and Cc. The bench finds the gates by reading the netlist it is given, in eldref_bgr and in every subcircuit below it, so the same bench runs on a flat extracted netlist. The gates on VB, the opamp's INP, move the same way behind a source that sets an offset for the opamp's gain.

The bench compares the moved gate width of each transistor model and length with that of the schematic netlist named by its option -schematic, and fails on any difference. Width rather than a count of devices is compared, because the layout splits a device into fingers. In the schematic eight gates move, seven on MG and one on VB.

The bench runs three ngspice decks, one after the other.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Gives
   * - closed
     - the cut closed by a source of 0 V, the operating point from a power-up transient integrated by gear and then held for 10 µs
     - the running point, and the return ratio by Middlebrook's double injection from 1 mHz to 1 GHz at 20 points a decade
   * - held
     - MG and every moved gate held at the running MG
     - open_conductance_ns at MG, and the opamp's output current for a rise of INP, which divided by that conductance gives gain_db
   * - opamp
     - MG and the core's gates held, the opamp's own gates following MG
     - opamp_conductance_ns, the opamp's own output conductance with its inputs and NB held at the running point

The phase margin is read where the loop gain first falls through 0 dB, and the gain margin where the phase, unwrapped from 1 mHz, first falls through -180°. Both are interpolated on a logarithmic frequency axis.

The bench fails, and prints no margin, in each of these cases.

.. list-table::
   :header-rows: 1

   * - Case
     - Reason
   * - VDD more than 1 mV from its set value, or VREF outside 0.5 V to 0.7 V, at the running point
     - the pseudo-transient did not finish, or the block is not running
   * - VREF moving by 10 µV or more in the 10 µs hold of the running point
     - the pseudo-transient ended before the block settled
   * - VREF of a held deck more than 1 mV from the running VREF
     - the held cut is not the running point
   * - a return ratio at DC of zero or below
     - the feedback through the cut is positive
   * - a conductance at MG of zero or below with its gates held
     - the opened loop has a pole in the right half plane
   * - moved gates that differ from the schematic's, or no gate on MG
     - the cut is not the schematic's
   * - a phase that does not start within 90° of 0, a loop gain that never falls through 0 dB, or a phase that never reaches -180° below 1 GHz
     - no margin can be read

The opamp alone has a negative output conductance at tt and ff, -11.8 nS at tt, 27 °C and 1.8 V and -16.5 nS at ff, 125 °C and 1.95 V, because its fold sources take their gate from its own output. The opamp alone therefore latches. The main loop outweighs that conductance by 100 to 1800 times. At tt the return ratio of 20 217 times the 1.07 nS at MG gives 21.6 µS against the opamp's -11.8 nS, and no closed-loop run shows the latch. Cut at the opamp's output pin, the loop would open onto a pole in the right half plane, which is why the bench cuts at the gates.

The table below is the output of ``make loop`` on the committed schematic, each corner at its own temperature and at both supply ends. Every corner has negative feedback at DC and a positive conductance at MG with the gates held. The phase margin is 71.3° to 83.4° and the gain margin 23.5 dB to 26.3 dB. The opamp's gain with its own gates held, 70.5 dB to 83.4 dB, meets the design target of 66 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - return_ratio
     - phase_margin_deg
     - gain_margin_db
     - gain_db
     - open_conductance_ns
     - opamp_conductance_ns
   * - tt
     - 1.4 V
     - 15234
     - 77.2
     - 25.1
     - 78.7
     - 1.43
     - 10.3
   * - tt
     - 1.95 V
     - 21419
     - 77.3
     - 25.1
     - 81.7
     - 1.02
     - -18.6
   * - ss
     - 1.4 V
     - 11262
     - 71.7
     - 23.9
     - 74.1
     - 2.79
     - 40.3
   * - ss
     - 1.95 V
     - 21501
     - 71.8
     - 23.9
     - 79.7
     - 1.47
     - -16.3
   * - ff
     - 1.4 V
     - 16847
     - 83.1
     - 26.0
     - 81.6
     - 0.84
     - -2.9
   * - ff
     - 1.95 V
     - 20719
     - 83.1
     - 25.9
     - 83.4
     - 0.69
     - -16.5
   * - sf
     - 1.4 V
     - 8289
     - 71.8
     - 23.7
     - 71.5
     - 4.20
     - 48.2
   * - sf
     - 1.95 V
     - 21350
     - 71.8
     - 23.7
     - 79.8
     - 1.63
     - -18.7
   * - fs
     - 1.4 V
     - 16827
     - 83.4
     - 26.3
     - 81.6
     - 0.73
     - -2.6
   * - fs
     - 1.95 V
     - 20391
     - 83.3
     - 26.3
     - 83.2
     - 0.61
     - -14.4
   * - ss_rlow
     - 1.4 V
     - 16172
     - 83.4
     - 26.0
     - 81.3
     - 0.89
     - -1.2
   * - ss_rlow
     - 1.95 V
     - 20216
     - 83.4
     - 26.0
     - 83.2
     - 0.72
     - -15.5
   * - sf_rlow
     - 1.4 V
     - 7318
     - 71.9
     - 23.6
     - 70.5
     - 5.46
     - 57.9
   * - sf_rlow
     - 1.95 V
     - 21672
     - 71.7
     - 23.5
     - 79.9
     - 1.86
     - -19.5
   * - ff_rhigh
     - 1.4 V
     - 13026
     - 71.3
     - 24.0
     - 75.3
     - 2.37
     - 32.8
   * - ff_rhigh
     - 1.95 V
     - 22147
     - 71.5
     - 24.0
     - 79.9
     - 1.40
     - -20.3

The second window's schematic, through ``signoff sim signoff/eldref_bgr_1v62_1v95.toml loop --schematic`` at tt, ss, sf, sf_rlow and ff_rhigh and both supply ends, gave 73.2° to 79.2° of phase margin, 23.3 dB to 24.7 dB of gain margin and 77.0 dB to 80.3 dB of opamp gain, with a positive conductance at MG everywhere.

The rows phase_margin and gain_margin of both windows judge the bench in ``signoff run`` at every corner, at -40 °C and 125 °C and at both supply ends of the window, 32 runs a window. On the committed schematic the default window gave 70.9° to 84.3° of phase margin, least at ff_rhigh, -40 °C and 1.4 V, and 23.6 dB to 26.4 dB of gain margin, least at sf_rlow, -40 °C and 1.95 V. The second window gave 72.7° to 85.0°, least at ff_rhigh, -40 °C and 1.62 V, and 23.3 dB to 25.9 dB, least at sf_rlow, -40 °C and 1.95 V.

tests/loop.test checks the bench against a hand calculation. A stand-in for eldref_bgr made of level-1 followers without output conductance and of ideal transconductors gives a loop of 1000 with real poles at 1 kHz, 2 MHz and 20 MHz. By hand the phase margin is 63.01° and the gain margin 26.85 dB, and the bench prints 63.00° and 26.85 dB, with 40 dB of opamp gain and 10 nS at MG as the stand-in's resistors set them. The same stand-in with positive feedback at DC fails, with its first pole moved to 100 kHz so that its loop of -0.5 settles within the pseudo-transient. A conductance of -0.1 nS at MG fails and +0.1 nS passes, VREF of 0.498 V and 0.705 V fail and 0.504 V and 0.699 V pass, and VREF creeping by 10.1 µV in the hold fails and by 9.9 µV passes. The core cut at 8 µs at tt, 27 °C and 1.95 V fails as not settled. A flat copy of the schematic netlist moves the same eight gates and gives the same margins as the hierarchical one at tt. In ``make studies``, studies/loop_step.tcl steps 20 nA into MG of the running schematic as a second simulation, and MG settles with 0.51% overshoot at tt, 27 °C and 1.8 V, 4.13% at sf, -40 °C and 1.4 V and none at fs, 125 °C and 1.4 V.

Start-up benches
~~~~~~~~~~~~~~~~

The start-up bench, benches/startup.tcl, is a command bench of signoff. For each corner and point it writes one deck that runs one 200 µs transient for each initial state of the list below, each with the supply ramped from 0 V in 10 µs. A state holds its nodes of eldref_bgr through a conductance of 10 mS from the start of the ramp to its end, so the block meets the full supply in that state, and a held level of VDD follows the ramp. The bench reads each state's VREF with the settling measurement of tcl/eldref/settle.tcl and prints settle_us and vref_peak_v for every state, and release_margin_mv, the running VA minus EREF at the end of the ramp state.

The bench finds each held net by reading the netlist that it is given. A net of eldref_bgr itself is held there, and any other net in the first level of cells below that holds it, so the schematic's S, S1, CS and TB are held inside XSU. A flat netlist whose nets are labelled at the top of eldref_bgr, as the layout's labels are to give them, is held at the top. A net that the netlist lacks, or holds in two cells of one level, fails the bench before it simulates. tests/startup.test runs the internal_vdd state at tt, 27 °C and 1.8 V on the schematic and on a flat copy of it, which settle within 0.05 µs of each other, and fails stand-ins without S or MG.

.. list-table::
   :header-rows: 1

   * - State
     - Held until the end of the ramp
   * - ramp
     - nothing, every node starts at VSS
   * - internal_vdd
     - MG, CG, NB, VA, VB, VREF, EREF, S, S1, KICK, CS and TB at VDD
   * - output_high
     - MG, the opamp's output, at VDD
   * - output_low
     - MG at VSS
   * - zero_current
     - MG and CG at VDD, NB, VA, VB and VREF at VSS
   * - false_low
     - VA and VB at 0.16 V, VREF at 0.08 V
   * - false_mid
     - VA at 0.59 V, VREF at 0.3 V
   * - high
     - VB and VREF at VDD
   * - pd_release
     - PD at VDD until 20 µs, 10 µs after the ramp

settle_us counts from the start of the ramp to the last entry of VREF into the band of 1% around its value at the end of the transient. A state whose VREF ends outside 0.57 V to 0.63 V prints 1000 µs, which no row accepts, because a false state can settle quickly at a wrong level (second review, case S1). The startup_mc bench runs the ramp state alone with the window 0.55 V to 0.65 V, in the 40 fixed-seed mismatch samples of its row.

tests/settle.test drives the measurement with PWL decks through ngspice. Waveforms that enter the band at 49.9 µs and 50.1 µs give 49.9 µs and 50.1 µs, one that settles at 0.075 V gives 1000 µs, and one that leaves the band and enters again counts from the last entry. A missing vector, a garbled number, a missing file and a window edge that is not a number are refused. On the ramp state of the core at tt, 27 °C and 1.8 V the measurement gives 28.092 µs against 28.093 µs from ngspice's own meas on the same transient.

One ramp transient of the schematic core takes about 1.8 s in ngspice, and one deck of all nine states about 12 s. The figures below come from ``signoff run`` of both windows, every state at every corner and point of the row. The third column comes from ``signoff sim`` of the startup bench on a window of 1.37 V to 1.95 V, the lowest low end that the engine accepts, sized and built from a copy of spec/eldref_bgr.yaml by the steps of the README. At 1.365 V the engine refuses the window, because the cascode gate of 160/1 at sf and -40 °C sits short of what its bias sink needs.

.. list-table::
   :header-rows: 1

   * - State
     - Slowest settle_us, default window
     - Slowest settle_us, 1.62 V to 1.95 V
     - Slowest settle_us, 1.37 V to 1.95 V
   * - ramp
     - 24.4 (ss, 125 °C, 1.95 V)
     - 24.7 (ss, 125 °C, 1.62 V)
     - 26.0 (ff_rhigh, 125 °C, 1.37 V)
   * - internal_vdd
     - 26.7 (ff_rhigh, 125 °C, 1.95 V)
     - 25.8 (ff_rhigh, 125 °C, 1.95 V)
     - 26.8 (ff_rhigh, 125 °C, 1.95 V)
   * - output_high
     - 26.3 (ff_rhigh, 125 °C, 1.95 V)
     - 24.6 (ss, 125 °C, 1.62 V)
     - 26.5 (ff_rhigh, 125 °C, 1.95 V)
   * - output_low
     - 28.4 (ss, 125 °C, 1.4 V)
     - 28.1 (ff_rhigh, 125 °C, 1.95 V)
     - 28.4 (ss, 125 °C, 1.37 V)
   * - zero_current
     - 26.3 (ff_rhigh, 125 °C, 1.95 V)
     - 24.4 (ss, 125 °C, 1.62 V)
     - 26.5 (ff_rhigh, 125 °C, 1.95 V)
   * - false_low
     - 25.8 (ff_rhigh, 125 °C, 1.95 V)
     - 24.7 (ss, 125 °C, 1.62 V)
     - 26.3 (ff_rhigh, 125 °C, 1.37 V)
   * - false_mid
     - 26.0 (ff_rhigh, 125 °C, 1.95 V)
     - 24.8 (ss, 125 °C, 1.62 V)
     - 26.4 (ff_rhigh, 125 °C, 1.95 V)
   * - high
     - 24.6 (ff_rhigh, 125 °C, 1.95 V)
     - 24.6 (ss, 125 °C, 1.62 V)
     - 25.7 (ff_rhigh, 125 °C, 1.37 V)
   * - pd_release
     - 35.6 (ff_rhigh, 125 °C, 1.95 V)
     - 33.8 (ss, 125 °C, 1.62 V)
     - 36.2 (ff_rhigh, 125 °C, 1.95 V)

Every state ends between 0.57 V and 0.63 V at every corner of all three windows, so the start-up leaves the zero-current state, both false operating points and the high state without a release on the high side. The PD release is the slowest state, because it starts 10 µs after the ramp, and leaves at least 13.8 µs to the row of 50 µs in every window. VREF overshoots while the start-up acts, at each corner and point to between 1.40 V and 1.99 V at its highest, about the supply, and vref_peak_v is resolved only to the bench's time step of 0.1 µs, so the datasheet should quote the largest value with that margin. The release margin is 59.8 mV at worst, at ff_rhigh, -40 °C and 1.95 V, and 187.5 mV at best. In the 40 mismatch samples at tt and 1.4 V, startup_mc gives 18.9 µs to 22.1 µs, with every sample ending inside 0.55 V to 0.65 V and a release margin of 97.8 mV to 177.0 mV. The second window's samples give 17.7 µs to 22.8 µs, and those of the window of 1.37 V to 1.95 V 18.9 µs to 24.8 µs.

A study outside the rows repeats the start-up bench with a voltage source in series with the opamp's INN input at -40 °C and 1.4 V. In ``make studies``, studies/offset_startup.tcl runs every initial state at tt, ss, ff, sf and fs with 0 mV, +3 mV and -3 mV. Every state ends with VREF between 0.5806 V and 0.6176 V, the slowest after 31.5 µs (ss, -3 mV, opamp output held low). The offset moves VREF by +17.51 mV and -17.69 mV at every process, in line with the offset gain of 5.86, and moves the release margin of the ramp by less than 2 mV, leaving at least 93.1 mV (design review finding R6). The kit's library sections carry nominal passives, so the study does not cover the corners with low or high resistors, and it runs at 1.4 V only.

Noise
~~~~~

The noise bench, benches/noise.sp, prints vn_1k_uv, the noise density of VREF at 1 kHz, from a noise analysis about the running state. Its operating point comes from a power-up transient integrated by gear, as in the temp bench, because the noise analysis takes the flicker and shot noise of each PNP from its base current at that point. The bench prints no figure unless its operating point passes the check of section Comparisons and the density is a positive number. The stretch row of 1 µV/√Hz is missed at every corner of both windows, with 1.12 µV/√Hz at tt and 1.42 µV/√Hz at sf, 27 °C and 1.4 V (``signoff sim`` of the noise bench on the schematic).

In ``make studies``, studies/noise.tcl repeats the analysis at tt, 27 °C and 1.8 V and lists each group of devices with its density at VREF, its share of the noise power and the flicker part of that share. The table and the study's figures below are from ``make build/studies/noise.out`` on the committed sizing.

.. list-table::
   :header-rows: 1

   * - Group
     - µV/√Hz at VREF
     - Share of power
     - Flicker part
   * - PNPs, Q1 and the Q8 bank
     - 0.702
     - 39.1%
     - 98%
   * - Opamp input pair MIN1, MIN2
     - 0.564
     - 25.2%
     - 60%
   * - NMOS mirror MNM1, MNM2
     - 0.407
     - 13.1%
     - 35%
   * - Core mirror legs
     - 0.375
     - 11.1%
     - 52%
   * - Fold sources MF1, MF2
     - 0.346
     - 9.5%
     - 37%
   * - Resistors
     - 0.154
     - 1.9%
     - 0%
   * - Total
     - 1.123
     - 100%
     -

The sum of the contributions equals the total within 0.1%. Two figures were checked by a second method. The thermal noise of R4, summed over its 39 units in the ngspice log of the same run, is 54.13 nV/√Hz against √(4kTR4) of 54.14 nV/√Hz for 39 units of 4534 Ω. MIN1 alone, in a deck of its own biased at the study's operating point, gives 65.7 nV/√Hz at its gate, and the offset gain of 5.91 at 1 kHz, from an ac source in series with MIN1's gate in the core, carries it to 0.388 µV/√Hz at VREF, against 0.399 µV/√Hz in the study. Both decks were run on the committed sizing but are not part of ``make studies``. The opamp's groups of the table, divided by that offset gain, give about 132 nV/√Hz at its input, against 364 nV/√Hz for the plan's first split (design review finding R13).

Larger input devices alone cannot meet the row, because the pair works in weak inversion and its thermal noise is set by its current. A pair of 384/8.4, nine times the area, gives 1.046 µV/√Hz at tt. Twice the tail current (MT of 40/4), fold sources of 141/8 that keep the fold cascodes at their present current and a pair of 256/2.8 give 0.96 µV/√Hz at tt and keep the tail headroom at fs, 125 °C and 1.4 V, at the cost of about 1 µA of supply current and a phase margin of 48.8° at worst. That split was tried on a copy of the netlist only, and start-up, tc, line and mismatch were not run on it. The PNPs alone give 1.14 µV/√Hz at sf, 27 °C and 1.4 V, so the row at sf and sf_rlow needs a lower noise gain, such as a larger emitter ratio.

Crossings
~~~~~~~~~

In ``make crossings``, studies/crossings.tcl runs the dc bench at each of the 40 crossings that the specification allows for a window, the five processes at both temperature ends and both supply ends with resistors and capacitors both low or both high. It writes a configuration of those crossings for each window under build/crossings, runs ``signoff sim`` on it and writes the table build/crossings/table.txt, and it fails when a crossing gives no figure or a VREF outside 0.57 V to 0.63 V. VREF stays between 0.5981 V and 0.6008 V on the default window and between 0.5982 V and 0.6008 V on the second, with its lowest value at sf, -40 °C and the low supply end and its highest at ss, -40 °C and 1.95 V. No crossing needed a corner of its own. At sf, -40 °C and 1.35 V with nominal passives, 50 mV below the default window, the psrr bench gives 46.2 dB, 6.2 dB above the design margin of finding P1, against 55.9 dB at 1.4 V.

Comparisons
~~~~~~~~~~~

tests/core.test compares two figures that signoff does not simulate again with the engine's sizing. VREF of the schematic at tt, 27 °C and 1.8 V is 0.60200 V against 0.60183 V from the Banba equation with the fitted VF, the simulated ΔVF and the sized resistors. A step of ±1 mV in series with the opamp's INN input moves VREF by 5.87 mV per mV against the engine's offset gain R4/(ZB - ZA) of 5.86 (design review finding R11).

Every bench that needs the running state finds it with a power-up transient of ngspice, integrated by gear. A trapezoidal transient can end away from a DC solution. At ff, -40 °C and 1.95 V the supply bench read 21.09 µA after it, against 19.70 µA with gear and from a Newton solve seeded with the transient's node voltages. Each point of the line bench costs a whole transient, so the bench takes twelve points across the window, each an operating point of its own at a supply from a list. At all 24 corners and temperatures of the default window the twelve points gave the same dvref_mv as a sweep in steps of 10 mV within 0.1 µV.

A pseudo-transient that fails or ends too early leaves its operating point without notice, at the zero state with VDD at 0 V or with the core still starting, because ngspice keeps the state at the transient's end whether or not it has settled. The temp, line, psrr, supply and noise benches therefore hold each operating point for 10 µs as a transient, whose first sample is that point, and print a figure only where VDD lies within 1 mV of its set value, which in the line bench is the listed supply of the point, VREF lies between 0.5 V and 0.7 V and VREF moves by less than 10 µV in the hold, at every point of a sweep. Otherwise a bench prints a line that begins with "no" and names VDD, VREF and the movement in the hold, and signoff fails the row at that corner for want of its figure. The power-down point of the supply bench checks VDD alone. The loop bench makes the same checks on its own decks and fails without a figure.

The temp bench lists its temperatures and takes one hold at each, as the line bench does with its supplies, so that every point is a held operating point and the last one is the top of the range as written. The psrr and noise benches solve the pseudo-transient once for the hold and once more for their small-signal analysis, and ngspice solves it to the same point both times. At tt, 27 °C and 1.95 V a core cut at 8 µs moves by 19.3 mV in the hold, and the settled core by less than 0.001 µV. Run twice on one core at tt, 27 °C and 1.8 V, each with the kit's library load of about 2 s, the supply and line benches took as long with the hold as without it within the spread of the runs, the temp bench 19.9 s against 19.1 s, and the psrr, noise and loop benches about 0.8 s more a run for their second pseudo-transient.

.. list-table::
   :header-rows: 1

   * - Case, from tests/bench.test
     - Result
   * - stand-in core with VREF 0.4999 V or 0.7001 V
     - every bench withholds its figure
   * - stand-in core with VREF 0.5001 V or 0.6999 V
     - every bench prints its figure
   * - VDD at 0 V at the first, a middle or the last point of the temp or line sweep
     - temp and line withhold their figures
   * - VDD 1.1 mV low, at one point or throughout
     - temp, psrr, supply and noise withhold their figures
   * - VDD 0.9 mV low
     - every bench prints its figure
   * - stand-in core with VREF creeping by 10.1 µV in the hold, throughout or at the first, a middle or the last point of a sweep
     - every bench withholds its figure
   * - stand-in core with VREF creeping by 9.9 µV in the hold
     - every bench prints its figure
   * - the core at tt, 27 °C and 1.8 V with the pseudo-transient's ramp cut to 5 µs and its end to 6 µs
     - every bench withholds its figure, with VREF near 0.99 V in the start-up's overshoot, where psrr would have read 72.7 dB and supply 15.88 µA
   * - the core at tt, 27 °C and 1.95 V with the pseudo-transient cut at 8 µs (design review finding K4)
     - every bench withholds its figure, with VREF at 0.5957 V and still rising, where psrr would have read 60.93 dB and supply 15.48 µA
   * - the same core after the full stop
     - psrr, supply and noise print 65.90 dB, 16.44 µA and 1.12 µV/√Hz, the figures of a stop at 200 µs

The same stand-in gives the hand values of each figure, 1.667 ppm/°C for 165 µV over 165 °C at 0.6 V, 0.55 mV for 1 mV/V over 0.55 V, 60.0 dB for 1 mV/V, 10 µA for 1.8 V over 180 kΩ, and 4.07 nV/√Hz for 1 kΩ at 27 °C. In ``make studies``, studies/temp_steps.tcl runs the temp bench with its temperatures listed at 5, 2.5 and 1 °C steps and fails when the three figures differ by more than 0.2 ppm/°C. On the committed sizing they gave 22.1732, 22.1732 and 22.1750 ppm/°C at tt and 1.8 V and 25.3397, 25.3397 and 25.3399 ppm/°C at sf_rlow and 1.4 V (design review finding K1).

Supply windows
--------------

``make`` types out, draws and netlists every window in spec/, each under build/NAME/ from views/NAME.sizing.yaml. It never sizes a window. The sizings are written only by ``make sizing`` or ``bin/eldref size``, and a window in spec/ without one stops ``make`` with the command that writes it. The default window, eldref_bgr, is drawn from the committed schematics in xschem/. For any other window the schematic scripts write the schematics into build/NAME/xschem beside copies of the project's symbols, because xschem takes a child's schematic from beside its symbol, and xschem netlists them with that folder first on the library path. The layout generators take the window's sizing and build folder from ELDREF_SIZING and ELDREF_BUILD. Each of them sources layout/common.tcl, which reads the sizing and holds the procedures that every generator shares.

``bin/eldref window SPEC`` writes the window's line and temp benches into build/NAME/benches, with the supply and temperature ends of its specification in place of the default window's, and its sign-off configuration into build/NAME/NAME.toml. For a window whose limits are locked in signoff/, the configuration includes them, and signoff/NAME.toml is a committed copy of it that signoff's rebuilt check holds equal. For any other window ``bin/eldref limits SPEC`` writes the limits file from the default rows with the window's ends, with the tt corner and the middle supply of row tc at 1.8 V clamped into the window (design review finding V6), and never into signoff/. An ``at`` list names each supply once, so a window that does not hold 1.8 V between its ends judges tc at those ends only.

The line bench lists its twelve supplies in full rather than stepping a dc sweep. They are spread evenly over the window and rounded to six digits, and the two ends are written as the specification gives them, so the last point is the top supply exactly. A sweep whose step was printed with six digits stopped one point short of the top for a window of 1.5 V to 1.95 V and missed its last 41 mV. Each configuration lists dvref_mv under the line bench's as_printed, because signoff refuses a figure below 0.1 mV as lacking its unit's prefix unless the bench lists it there.

.. list-table::
   :header-rows: 1

   * - Window
     - Specification
     - Configuration
     - Limits
   * - eldref_bgr, 1.4 V to 1.95 V
     - spec/eldref_bgr.yaml
     - signoff/eldref_bgr.toml
     - locked
   * - eldref_bgr_1v62_1v95, 1.62 V to 1.95 V
     - spec/eldref_bgr_1v62_1v95.yaml
     - signoff/eldref_bgr_1v62_1v95.toml, written by ``bin/eldref window``
     - locked
   * - any other window
     - the user's file
     - build/NAME/NAME.toml
     - build/NAME/NAME.limits.toml

CI runs ``signoff run`` on both configurations and fails when either fails. The named faults are planted in the default window only (design review finding V3).

PNP array
---------

eldref_pnp_array is a 5 × 5 array of the kit's PNP unit, placed through Magic's device generator at the kit's step of 6.44 µm, so that neighbouring units share their collector taps. Q1 sits in the middle and the eight Q8 units around it, which puts both centroids at the centre. The start-up reference unit QREF sits in the middle of the bottom row, and the other 15 rim units are dummies. The map below has the top row first.

.. code-block:: text

   QD_10  QD_11  QD_12  QD_13  QD_14
   QD_8   Q8_5   Q8_6   Q8_7   QD_9
   QD_6   Q8_3   Q1     Q8_4   QD_7
   QD_4   Q8_0   Q8_1   Q8_2   QD_5
   QD_0   QD_1   QREF   QD_2   QD_3

The sizing's pnp.q8_units sets how many sites of the ring around Q1 carry E8, and the other sites of the ring become shorted dummies whose emitters reach VSS through metal1 straps to the rim. The default sizing has all eight, and the fault n_reduced_to_1 plants a sizing of one in a copy of the project, which schematic and layout then share.

Every unit is diode connected, with its base bridged to its collector tap in local interconnect. The eight Q8 emitters are joined by metal1 straps in a loop around Q1, and the dummies have emitter, base and collector on VSS.

One p-tap guard ring, 0.6 µm wide, surrounds all 25 units in the top cell. It carries local interconnect and metal1 and is tied to VSS. It stands 0.6 µm off the units, because the kit cell's p implant covers its whole outline and the two implants must stay 0.38 µm apart. The cell measures 34.86 µm × 34.86 µm to the ring's outer edge, as layout/pnp_array.tcl prints it during ``make``.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Connects
   * - E1
     - metal2, left edge
     - emitter of Q1, node VA of the core
   * - E8
     - metal2, left edge
     - the eight Q8 emitters, the low end of R3
   * - EREF
     - metal2, left edge
     - emitter of QREF, the start-up release level
   * - VSS
     - metal1, guard ring
     - every base and collector, the dummies and the ring

Resistor array
--------------

eldref_res_array holds R2a, R2b, R3 and R4 as series chains of one unit strip of res_high_po, 0.69 µm wide and 8.51 µm long, each drawn through Magic's device generator. All four resistors share one type, so their temperature coefficient cancels in the ratios that set VREF.

The strips form a mirror-symmetric sequence. Each half is built by taking, at every step, the resistor that lags its share the most. Every resistor of odd count leaves one unit for a block at the centre of the sequence: the last of them in the order R2a, R2b, R3, R4 takes the centre strip, and the others pair off in that order on mirrored strips beside it, R2a against R2b first, so that each pair keeps its common centroid. A pair that would stand one and a half pitches out, the second pair when all four counts are odd, takes three strips each instead (pattern 4 3 3 a b 4 4 3), which leaves each centroid half a pitch off the centre. With the counts of the default sizing R4 alone is odd. The sequence is folded into three rows of 69 units each in serpentine order, so that positions i and N - 1 - i face each other through the centre, and each resistor's centroid falls on the centre of the array, or beside it when more than one count is odd. Each row ends in one shorted dummy strip at each end, tied to VSS.

layout/res_array.tcl prints each resistor's centroid, its offset from the centre of the strip field and its bound, and stops without writing the layout when an offset exceeds its bound. The bound and the centre are those of the centroid rule in section Layout check. For R2a = R2b = 79, R3 = 8 and R4 = 39 the R2a and R2b units beside the R4 centre strip put their centroids 0.0148 µm either side of the centre, right on their bound of 1.17 µm / 79. With all four counts odd, 79, 79, 9 and 39, the offsets are half their bounds. A count of one cannot spread, so such a unit in the second pair stands past its bound and the generator refuses the counts. ELDREF_SIZING names another sizing file and ELDREF_BUILD another folder for mag/ and gds/, which tests/res_array.test uses to run the generator on its own counts.

Strips stand at a pitch of 1.17 µm, the strip width plus the poly resistor spacing of 0.48 µm. Above and below each row every resistor has its own metal2 track, with vias straight onto the strip contacts. Metal3 columns at the sides turn the chains from row to row and carry the ports. A p-tap ring with local interconnect and metal1 around the array ties the substrate and the dummies to VSS. The cell measures 93.24 µm × 42.43 µm, and with the default sizing each resistor's centroid lies at (0.000, 0.000) µm from the centre, as layout/res_array.tcl prints them during ``make``.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Connects
   * - VA
     - metal3, left side
     - top of R2a
   * - VB
     - metal3, left side
     - tops of R2b and R3
   * - E8
     - metal3, right side
     - bottom of R3, to the Q8 emitters
   * - VREF
     - metal3, left side
     - top of R4
   * - VSS
     - metal1, ring
     - bottoms of R2a, R2b and R4, strip bodies and dummies

Mirror bank and capacitors
--------------------------

layout/mirror.tcl draws eldref_mirror from the sizing's devices section. MA, MB and M4 are split into equal fingers of at most 24 µm, 16 fingers of 15/6 each in the default window and 8 of 18/10 in the second, and interdigitated in two rows. Row 1 runs MA MA MB MB M4 M4 M4 M4 MB MB MA MA, twice in the default window, and row 2 the same with MA and M4 swapped, with one dummy finger at each row end, so that every leg has its centroid on the centre of the bank. The cascodes MCA, MCB and MC4 stand above in the same order, and ML with MCL and MPCG beside the legs. An n-well with an n-tap ring to VDD holds the PMOS, with n-tap bands between the rows, because the kit's latch-up rule LU.3 asks for an n-tap within 15 µm of every p diffusion, which is also why the fingers stop at 24 µm. MNB and MNCG sit in a p-tap ring to VSS below the well. The three legs share one MG gate strap in each row, and the DA, DB and D4 drain tracks span the same length in every row. The cell uses li, metal1 and metal2 only, so metal3 and above stay free for the capacitors. The generator prints the number of gates in each row, dummies included, and each leg's centroid, and refuses to write a layout whose leg centroid lies off the bank centre.

layout/caps.tcl draws CC and CO as the cells eldref_cap_cc and eldref_cap_co, each one cap_mim_m3_1 of the sizing's plate, with both ports on metal4. The kit's MIM generator limits a plate to 30 µm on a side, and caps.tcl raises that limit to the plate size so that each capacitor stays the single device of its schematic. The kit's full DRC deck and LVS pass on these plates of 38 µm and 49 µm, but the model has not been checked against a split plate of the same area.

The floorplan below is what ``make`` printed for both windows.

.. list-table::
   :header-rows: 1

   * - Cell
     - Default window (µm)
     - 1.62 V to 1.95 V (µm)
     - Arrangement
     - Ports
   * - eldref_pnp_array
     - 34.86 × 34.86
     - 34.86 × 34.86
     - 5 × 5 units at 6.44 µm, Q1 in the middle, guard ring
     - E1, E8, EREF, VSS
   * - eldref_res_array
     - 93.24 × 42.43
     - 93.24 × 42.43
     - 3 rows of 69 strips at 1.17 µm pitch, 6 end dummies
     - VA, VB, E8, VREF, VSS
   * - eldref_mirror
     - 206.41 × 81.30
     - 184.64 × 87.30
     - two interdigitated mirror rows, cascode row, ML, MCL and MPCG beside, NMOS ring below
     - VDD, VSS, MG, CG, NB, VA, VB, VREF
   * - eldref_cap_cc
     - 39.86 × 38.40
     - 39.86 × 38.40
     - one 38 × 38 µm MIM plate
     - MG, VDD
   * - eldref_cap_co
     - 50.86 × 49.40
     - 50.86 × 49.40
     - one 49 × 49 µm MIM plate
     - VREF, VSS

Schematics
----------

The xschem schematics of both arrays, the opamp and the core are typed out from the sizing file by xschem/pnp_array.tcl, xschem/res_array.tcl, xschem/opamp.tcl and xschem/bgr.tcl, which are committed beside their output. The last two place a label on every pin, at the position that xschem/typeset.tcl reads from the symbol, and take the sizes of every device from the sizing's devices, opamp and stacks sections. Each array unit is its own instance of the kit's symbol, and the dummies are drawn too. The make rules netlist them with xschem into build/eldref_bgr/netlist, where signoff matches the layouts against them. CI writes every schematic again and stops if one differs from the committed file.

Layout check
------------

``make check-layout`` runs two checks in Magic on the default window's layouts in build/eldref_bgr/mag and fails when either fails. Each check reads the layout that Magic wrote, takes the expected counts and sizes from views/eldref_bgr.sizing.yaml and prints one verdict line. ELDREF_LAYOUT and ELDREF_SIZING name another layout and sizing file, with which the tests check the second window and mutated copies.

.. list-table::
   :header-rows: 1

   * - Check
     - Layout
     - Verdict
   * - checks/guard_ring.tcl
     - eldref_pnp_array.mag
     - ``PASS guard_ring`` or ``FAIL guard_ring``
   * - checks/resistor_array.tcl
     - eldref_res_array.mag
     - ``PASS resistor_array`` or ``FAIL resistor_array``

A missing, garbled or truncated layout, a missing sizing file or sizing key and any error inside a check are failures too.

Guard ring and PNP centroids
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The check finds the units by their instance names and fails in any of these cases.

- The cell holds another number of units than the sizing file asks for.
- The centroid of the Q8 units lies more than one grid step (0.005 µm) from Q1 in x or in y.
- The top cell has no p-tap of its own, which is reported as a missing guard ring.
- Some unit can be reached from outside without crossing the top cell's own p-tap, which is reported as an open guard ring.

The kit cells' own collector rings are never counted, because the check reads only the top cell's own paint.

Resistor centroids and end dummies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The check finds the strips by their instance names, r2a_N, r2b_N, r3_N and r4_N for the four resistors and dummy_N for the end dummies. A new row starts wherever the strip centres, taken from the bottom up, step up by more than half a strip's height, and rows are numbered from the bottom. The check fails in any of these cases.

- The cell holds an instance of another name, another number of strips of a resistor than the sizing's counts, or another number of rows than resistor.rows.
- A strip cell is not as wide as resistor.width_um, which also catches a strip cell that Magic could not find beside the layout.
- A row does not end in counts.dummies_per_row / 2 dummies at each end, or a dummy stands inside a row.
- An end dummy does not stand exactly one strip pitch across from its inner neighbour at the same height.
- The centroid of R2a, R2b, R3 or R4 lies further from the centre of the strip field than the strip pitch divided by the resistor's count of strips.

The centre of the strip field is the middle of the box around all strip centres, end dummies included. The strip pitch is resistor.width_um plus the poly resistor spacing, as section Resistor array gives it. The centroid bound is a distance in the plane, so it holds in x and y alike. It equals the shift of a resistor's centroid when one of its strips moves by one pitch, so two neighbouring strips may swap places, while a strip moved one grid step further fails. The generator's arrays of odd counts stay within it, with R2a and R2b right on it for 79, 79, 8 and 39. The check names every resistor past its bound.

tests/resistor_array.test holds the centre against fields whose box is wider than tall (43.29 µm × 27.34 µm) and taller than wide (21.06 µm × 27.34 µm), with the outer rows shifted by different amounts so that the strips spread unevenly about the centre. In each, the centroids on the true centre pass, and centroids one grid step past the bound along each axis fail, where a check that took the centre of one axis from the other would give the opposite verdict.

Rules for parts not built yet
-----------------------------

These rules come from the second review of the plan and bind the parts when they are built.

Bias distributor
   A PTAT output is built on res_high_po. The rise of its simulated R(T), 28.78 kΩ to 30.53 kΩ for a 60 µm strip between 27 °C and 125 °C in ``make studies``, would make a plain ΔVF/R current 5.7% low at 125 °C, so a current copied from the constant cell corrects it ahead of the output mirror. xhigh_po sets no output current, because ngspice applies no temperature coefficient to it.

Further supply windows
   A block sized for another supply window, such as 1.62 V to 1.95 V, gets its own sign-off configuration with the same limits, whose corners and bench supplies come from its specification. Its layout goes through DRC, LVS, extraction and every row like the default block's. The locked files of the default window stay unchanged.
