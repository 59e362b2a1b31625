Eldref design
=============

eldref_bgr is a current-mode bandgap reference of the Banba kind (A Sub 1 V Bandgap Reference Circuit, section 2.2). Two PNP branches carry equal currents from a PMOS mirror. Branch A holds one PNP unit Q1 shunted by R2a, and branch B holds eight units Q8 in series with R3, shunted by R2b. An opamp holds the two branch nodes at the same voltage, and a third mirror leg copies the branch current into R4, which gives VREF.

This release draws the two matched arrays of the core. The opamp, the mirrors, start-up and power-down follow, and the parts that are still missing are listed in signoff/pending.

Sizing file
-----------

Both array generators and both schematic scripts read views/eldref_bgr.sizing.yaml. Its values are set by hand for now, from the operating point of the design, and the sizing engine will write the file in their place.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Meaning
   * - pnp.device
     - sky130_fd_pr__pnp_05v5_W3p40L3p40
     - PNP unit
   * - pnp.q1_units, q8_units
     - 1, 8
     - units of Q1 and Q8, so n = 8
   * - pnp.reference_units, dummy_units
     - 1, 15
     - start-up reference unit and dummies on the rim
   * - pnp.pitch_um
     - 6.44
     - the kit's own array step, where neighbouring collector taps merge
   * - resistor.device
     - sky130_fd_pr__res_high_po_0p69
     - unit strip
   * - resistor.width_um, length_um
     - 0.69, 8.45
     - unit strip size
   * - resistor.unit_ohm
     - 4505
     - unit resistance at tt and 27 °C
   * - resistor.rows
     - 3
     - rows of the resistor array, always odd
   * - counts.r2a, r2b, r3, r4
     - 78, 78, 8, 39
     - units of each resistor, about 351 kΩ, 351 kΩ, 36 kΩ and 176 kΩ
   * - counts.dummies_per_row
     - 2
     - shorted dummy strips of each row, one at each end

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

eldref_res_array holds R2a, R2b, R3 and R4 as series chains of one unit strip of res_high_po, 0.69 µm wide and 8.45 µm long, each drawn through Magic's device generator. All four resistors share one type, so their temperature coefficient cancels in the ratios that set VREF.

The strips form a mirror-symmetric sequence. Each half is built by taking, at every step, the resistor that lags its share the most, and the one resistor of odd count, R4, takes the centre strip. The sequence is folded into three rows of 68, 67 and 68 units in serpentine order, so that positions i and N - 1 - i face each other through the centre, and each resistor's centroid falls on the centre of the array. Each row ends in one shorted dummy strip at each end, tied to VSS.

Strips stand at a pitch of 1.17 µm, the strip width plus the poly resistor spacing of 0.48 µm. Above and below each row every resistor has its own metal2 track, with vias straight onto the strip contacts. Metal3 columns at the sides turn the chains from row to row and carry the ports. A p-tap ring with local interconnect and metal1 around the array ties the substrate and the dummies to VSS. The cell measures 92.07 µm × 42.25 µm, and each resistor's centroid lies at (0.000, 0.000) µm from the centre, as layout/res_array.tcl prints them during ``make``.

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
