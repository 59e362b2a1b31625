Eldref design
=============

eldref_bgr is a current-mode bandgap reference of the Banba kind (A Sub 1 V Bandgap Reference Circuit, section 2.2). Two PNP branches carry equal currents from a PMOS mirror. Branch A holds one PNP unit Q1 shunted by R2a, and branch B holds eight units Q8 in series with R3, shunted by R2b. An opamp holds the two branch nodes at the same voltage, and a third mirror leg copies the branch current into R4, which gives VREF.

This release draws the two matched arrays of the core. The opamp, the mirrors, start-up and power-down follow, and the parts that are still missing are listed in signoff/pending.

Sizing engine
-------------

``bin/eldref size SPEC`` turns a specification into views/NAME.sizing.yaml, which both array generators and both schematic scripts read. The engine is the Tcl package eldref in tcl/eldref. Every figure it uses comes from ngspice operating points of the kit's devices, never from a model card or a typed constant. ``make sizing`` writes the sizing of every window in spec/, and ``make check-sizing`` writes them again into build/views and fails when one differs from the committed file. CI runs the latter.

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
     - window name, which names the sizing file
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

The reader refuses a missing, unknown, doubled or mistyped key with an error that names the file, the line and the key. It also refuses a kit other than sky130A, a supply above 1.95 V, where the 1.8 V devices are no longer modelled, n = 1, which gives no PTAT voltage, and any n other than 8, which the 5 × 5 PNP array cannot place.

spec/window_1v62_1v95.yaml is a second window of 1.62 V to 1.95 V with the same rows.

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

1. R3 sets the PTAT current of each branch, R3 = Vt ln n / I at 27 °C, and is made of 8 unit strips. The unit strip length comes from the R(L) line at 27 °C, rounded to 0.01 µm.
2. The PTAT current over the range is Vt ln n / R3(T), with R3(T) from the strip table, and VF(T) is the tt VEB table at that current.
3. VEB(T) = VG0 - (VG0 - VEB0) T/T0 - (η - α) Vt ln(T/T0) is fitted by least squares with T0 at 27 °C, and the largest residual is printed.
4. R2/R3 nulls dVREF/dT at the centre of the range with the fitted slope, R2/R3 = -dVF/dT / ((k/q) ln n), because all four resistors share one type and their coefficient cancels in the ratios. R4 then gives the target VREF from VREF = R4 (VF/R2 + Vt ln n / R3) (A Sub 1 V Bandgap Reference Circuit, section 2.2, equation (2.1)).
5. R2a and R2b take the nearest even count of units, because the mirrored sequence of the resistor array places one odd count at its centre, and R4 takes the nearest count. The errors of both ratios, VREF with the rounded counts and the slope that the rounding leaves are printed.
6. The offset gain is R4/(ZB - ZA), with each branch node's resistance made of R2 in parallel with the PNP's 1/gm, and R3 added on branch B (design review finding R11).
7. The supply current is estimated as three branch legs at their largest current over the range, plus 3 µA for the opamp and 1.5 µA for the bias leg, cascode bias and start-up, and refused above the budget.
8. Headroom is checked at the low end of the window, at the worst corner and temperature, as described below.

The thesis's output equation (A Sub 1 V Bandgap Reference Circuit, section 3.4, equation (3.22)) is implemented beside the Banba equation for the rival design. The thesis's own figures are recomputed in the unit tests and only compared with, never used as limits.

Headroom
~~~~~~~~

The headroom rules read the VSG tables with body effect, so the default window passes with the cascode gate at 0.136 V (design review finding R12).

.. list-table::
   :header-rows: 1

   * - Node
     - Rule
   * - Mirror gate
     - VDD - VSG of a mirror leg, at least 0.21 V, the opamp's lowest output of 0.16 V plus 50 mV of supply margin. Each leg has at least 1440 µm² of gate, and the longest leg from 10 µm down to 2 µm in 0.5 µm steps that meets the rule is chosen, because at a given area the longer leg has the more output resistance and the better current matching.
   * - Cascode gate
     - VDD - 0.15 V - VSG of an 80/0.5 cascode with 0.15 V of body bias, at least four thermal voltages, which the NMOS sink of the cascode bias needs to stay saturated.
   * - Branch node
     - the highest VF below VDD less 0.15 V for each of the mirror and the cascode.

A window that misses a rule is refused with a message that names the corner, the temperature and the missing millivolts. For 1.2 V to 1.6 V the mirror gate of 720/2 sits at 0.120 V at sf and -40 °C, 90 mV short.

Results
~~~~~~~

The figures below are those of views/eldref_bgr.sizing.yaml and views/window_1v62_1v95.sizing.yaml, as ``make sizing`` wrote them.

.. list-table::
   :header-rows: 1

   * - Figure
     - eldref_bgr
     - window_1v62_1v95
   * - unit strip
     - 0.69 µm × 8.40 µm, 4482 Ω
     - the same
   * - VBE fit
     - VG0 = 1.1011 V, η - α = 5.085, largest residual 34 µV
     - the same
   * - slope of VF at 42.5 °C
     - -1.8294 mV/°C
     - the same
   * - R2/R3 exact, R2, R3, R4
     - 10.2089, 366 kΩ, 35.9 kΩ, 177 kΩ
     - the same
   * - counts R2a, R2b, R3, R4
     - 82, 82, 8, 40
     - the same
   * - VREF rounded, residual slope
     - 0.6056 V, +3.59 µV/°C
     - the same
   * - offset gain, ZA, ZB
     - 5.991, 16.5 kΩ, 46.4 kΩ
     - the same
   * - supply current estimate at tt
     - 14.86 µA
     - the same
   * - mirror legs
     - 240/6, gate 0.213 V at sf, -40 °C, 1.4 V
     - 144/10, gate 0.384 V at sf, -40 °C, 1.62 V
   * - cascode gate
     - 0.136 V
     - 0.356 V

The fitted slope of VEB over -20 °C to 120 °C at the PTAT current is -1.836 mV/°C, beside the -1.812 mV/°C of the thesis's vertical PNP (A Sub 1 V Bandgap Reference Circuit, section 3.2.2). The two are compared only.

The windows differ in the mirror legs alone so far, because the resistor values follow from the PNP current and the temperature range, which the two windows share. The opamp and the rest of the core are sized in the next stage.

Sizing file
~~~~~~~~~~~

The file starts with a line that names its generator. Its sections are below.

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
   * - vbe_fit
     - fitted constants, largest residual and the slope at the centre
   * - exact, rounding
     - resistances before rounding, and the errors that rounding leaves
   * - loop
     - branch current, branch node resistances, offset gain and supply current estimate
   * - mirror, headroom
     - leg and cascode sizes, and each headroom figure with its corner

PNP array
---------

eldref_pnp_array is a 5 × 5 array of the kit's PNP unit, placed through Magic's device generator at the kit's step of 6.44 µm, so that neighbouring units share their collector taps. Q1 sits in the middle and the eight Q8 units around it, which puts both centroids at the centre. The start-up reference unit QREF sits in the middle of the bottom row, and the other 15 rim units are dummies. The map below has the top row first.

.. code-block:: text

   QD_10  QD_11  QD_12  QD_13  QD_14
   QD_8   Q8_5   Q8_6   Q8_7   QD_9
   QD_6   Q8_3   Q1     Q8_4   QD_7
   QD_4   Q8_0   Q8_1   Q8_2   QD_5
   QD_0   QD_1   QREF   QD_2   QD_3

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

eldref_res_array holds R2a, R2b, R3 and R4 as series chains of one unit strip of res_high_po, 0.69 µm wide and 8.40 µm long, each drawn through Magic's device generator. All four resistors share one type, so their temperature coefficient cancels in the ratios that set VREF.

The strips form a mirror-symmetric sequence. Each half is built by taking, at every step, the resistor that lags its share the most, and a resistor of odd count takes the centre strip. With the counts of the default sizing all four counts are even. The sequence is folded into three rows of 71, 70 and 71 units in serpentine order, so that positions i and N - 1 - i face each other through the centre, and each resistor's centroid falls on the centre of the array. Each row ends in one shorted dummy strip at each end, tied to VSS.

Strips stand at a pitch of 1.17 µm, the strip width plus the poly resistor spacing of 0.48 µm. Above and below each row every resistor has its own metal2 track, with vias straight onto the strip contacts. Metal3 columns at the sides turn the chains from row to row and carry the ports. A p-tap ring with local interconnect and metal1 around the array ties the substrate and the dummies to VSS. The cell measures 95.58 µm × 42.10 µm, and each resistor's centroid lies at (0.000, 0.000) µm from the centre, as layout/res_array.tcl prints them during ``make``.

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

Schematics
----------

The xschem schematics of both arrays are typed out from the sizing file by xschem/pnp_array.tcl and xschem/res_array.tcl, which are committed beside their output. Each array unit is its own instance of the kit's symbol, and the dummies are drawn too. The make rules netlist them with xschem into build/netlist, where signoff matches the layouts against them. CI writes both schematics again and stops if they differ from the committed ones.

Layout check
------------

``make check-layout`` runs checks/guard_ring.tcl in Magic on build/mag/eldref_pnp_array.mag. The check finds the units by their instance names and fails in any of these cases.

- The cell holds another number of units than the sizing file asks for.
- The centroid of the Q8 units lies more than one grid step (0.005 µm) from Q1 in x or in y.
- The top cell has no p-tap of its own, which is reported as a missing guard ring.
- Some unit can be reached from outside without crossing the top cell's own p-tap, which is reported as an open guard ring.

The kit cells' own collector rings are never counted, because the check reads only the top cell's own paint. A missing, garbled or truncated layout, a missing sizing file and any error inside the check are failures too. The resistor centroids and end dummies are not checked yet.

Rules for parts not built yet
-----------------------------

These rules come from the second review of the plan and bind the parts when they are built.

Start-up benches
   The startup and startup_mc benches run the transient to 200 µs. Each prints a settle_us that fails its row unless VREF ends the transient between 0.57 V and 0.63 V, or between 0.55 V and 0.65 V in a mismatch sample, so that a false state can never pass on its settling time alone.

Bias distributor
   A PTAT output is built on res_high_po. The rise of its simulated R(T), 28.78 kΩ to 30.53 kΩ for a 60 µm strip between 27 °C and 125 °C in ``make studies``, would make a plain ΔVF/R current 5.7% low at 125 °C, so a current copied from the constant cell corrects it ahead of the output mirror. xhigh_po sets no output current, because ngspice applies no temperature coefficient to it.

Further supply windows
   A block sized for another supply window, such as 1.62 V to 1.95 V, gets its own sign-off configuration with the same limits, whose corners and bench supplies come from its specification. Its layout goes through DRC, LVS, extraction and every row like the default block's. The locked files of the default window stay unchanged.
