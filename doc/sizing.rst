=================================
Sizing of the Image-Reject Mixer
=================================

1. Design
=========

The downconverter is sized from the frequency plan in one pass of ``lagoon size``. The polyphase filter is placed first, because its first-stage resistor R1 sets the source budget of the mixer switches. The switches are then sized on R1, the resistor width is set from mismatch samples that include the switches, and the faulted filters are predicted last. The device data come from ``lagoon characterise`` (switch conductance and gate charge, rppd and cap_cmim values at each corner, and the kit's mismatch), and sizing runs no simulator.

The table below gives where each part lives.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Source
   * - Filter model (sympy nodal equations, sequence responses, path errors)
     - ``lagoon/polyphase.py``
   * - Stagger, capacitor, width, mismatch and faults
     - ``lagoon/filter.py`` and ``lagoon/sizing.py``
   * - Switch, coupling capacitor, bias resistor and LO divider
     - ``lagoon/switch.py``
   * - Device data and its generator
     - ``lagoon/data/sg13g2.json`` and ``lagoon/characterise.py``
   * - Schematics and layout generators
     - ``xschem/*.sch`` and ``layout/*.tcl``

2. Filter
=========

2.1 Stagger and pole order
--------------------------

Each stage notches the image at 1/(2 pi R C). The two poles are placed around the IF so that the least image rejection over the RC spread of the locked corners is largest. The spread is taken from the characterised rppd and cap_cmim for the drawn geometry at each corner's temperature, which gives an RC product of 0.806 at ff and 1.23 at ss. The search covers both pole orders. Both reach the same least figure within 0.1 dB, so the order whose worst single-resistor fault lies deeper is taken. For both shipped plans this is the higher pole in the first stage.

2.2 Capacitor and resistors
---------------------------

Both stages take the same capacitor, the smallest for which the filter driven by a source of 0.1 R1, with the wiring allowance of Section 2.3 on its nodes and 50 fF on every output, loses at most 2 dB against the same filter driven by an ideal source without load, at the worst corner. A fixed 5 fF on every node gave 226.7 fF for any IF. The drawn wiring raises it to about 261 fF for both shipped plans, so R1 falls as the IF rises. The resistors are rppd with bar 0, sized with their heads at tt.

The resistor width is the narrowest on a 0.1 um grid for which the worst of 40 mismatch samples reaches 43 dB. The samples are drawn with a fixed seed and include the mismatch of all eight resistors, all eight capacitors and the threshold of all eight switches, each from the characterised coefficients.

2.3 Wiring allowance
--------------------

Every IN, MID and OUT node of the filter model carries the capacitance of the wiring drawn for it, with each coupling capacitor counted as to ground. ``lagoon/floorplan.py`` repeats the arithmetic of the filter and mixer generators, and ``lagoon/parasitics.py`` applies the kit's nominal Magic extraction rules (``ihp-sg13g2-extract.tech``, read on every run, so a kit update reaches the estimate) to the shapes that carry most of it. In the filter these are the MIM plates with their fringe and the plates facing each other, the rppd heads, the Metal2 straps, the Metal3 riser and the channels. In the mixer they are the Metal4 IF rails, the source metal and the coupling of the switches' source and drain strips across every gate, which is half of each rail.

IN carries its filter wiring, the busier of the mixer's two IF rails and a top-cell route on Metal5, 1.2 um wide, over a Metal4 ground strip. OUT carries its filter wiring and a route on Metal3, 1 um wide, under a Metal4 strip. Until the top cell gives its own, the routes are placeholders of 60 um (IN) and 15 um (OUT) with strips 1 um wider than the wire on each side, and ``sizes.json`` lists every part and whether the routes are placeholders.

The capacitor, the switch and the resistor width each move the wiring, so the sizing passes repeat until the drawn wiring and the sizes agree, in three or four passes for the shipped plans. Where the 0.1 um width grid makes two passes hand each other's resistor back, the wider resistor is kept. An order whose switch outgrows the device data is given up, which happens to the stage-1-high order at a 600 MHz IF.

The table below compares the estimate with signoff's extraction (``signoff extract`` of polyphase_filter and ring_mixer) of both plans as sized with the allowance, summing every capacitor on the node.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Node
     - Plan a, estimate and extracted
     - Plan b, estimate and extracted
   * - IN0
     - 6.97 and 7.10 fF
     - 6.93 and 7.05 fF
   * - MID0
     - 13.21 and 13.86 fF
     - 13.08 and 13.76 fF
   * - OUT0
     - 6.62 and 6.08 fF
     - 6.57 and 6.00 fF
   * - IFP of the mixer
     - 29.28 and 29.54 fF
     - 18.98 and 18.58 fF
   * - IFN of the mixer
     - 28.83 and 28.73 fF
     - 18.53 and 17.88 fF

3. Switches
===========

The switch is the fewest 4 um fingers whose worst-corner R_eff plus half the RF source stays within 0.1 R1. R_eff is 1/mean(g) over one LO period of the gate waveform. The gate swing is set by a divider from the 50 ohm LO source through the coupling capacitor, with both gates of each LO pin, the bias resistor and the gate capacitance seen by the LO fundamental (twice the mean of C sin squared over the period, from the gate charge of a multi-finger device). The coupling capacitor is at least ten times the largest gate capacitance and may be split over several cap_cmim squares. The bias resistor puts its corner twenty times below the LO at every corner.

4. Sizes and predicted figures
==============================

The figures below come from ``lagoon size plans/a.toml`` and ``lagoon size plans/b.toml`` run on 2026-12-21 at the commit that adds this page, and the drawn areas from ``signoff run`` of downconverter-a and downconverter-b on the same day. The block estimate is the sum of the drawn devices with their keep-outs times a routing factor of 2.8, taken from these two layouts. The figures are the tool's predictions. The measured figures of the extracted cells are not in yet.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Size or figure
     - Plan a (IF 300 MHz, LO low)
     - Plan b (IF 200 MHz, LO high)
   * - Switch width, fingers
     - 20 um, 5
     - 12 um, 3
   * - R_eff at tt, ss, ff
     - 95.4, 151.3, 70.0 ohm
     - 159.7, 253.4, 117.1 ohm
   * - Source against 0.1 R1
     - 201.3 of 202.5 ohm
     - 303.4 of 303.5 ohm
   * - Coupling cap_cmim, bias rppd
     - 15.99 um square, 0.5 x 7.32 um
     - 12.55 um square, 0.5 x 8.03 um
   * - Poles, stage 1 and stage 2
     - 346.8 and 257.2 MHz
     - 231.3 and 171.4 MHz
   * - Filter capacitor
     - 12.23 um square, 226.7 fF
     - 12.24 um square, 226.7 fF
   * - R1, R2
     - 2025 ohm (1.5 x 11.51 um), 2730 ohm (1.5 x 15.61 um)
     - 3035 ohm (1.3 x 15.05 um), 4097 ohm (1.3 x 20.41 um)
   * - Image rejection at tt, ss, ff
     - 45.1, 45.4, 44.9 dB
     - 45.0, 45.1, 45.1 dB
   * - Worst and median of 40 samples
     - 43.1 and 44.8 dB
     - 43.1 and 44.7 dB
   * - Gain loss against an ideal source at tt, ss, ff
     - 1.75, 1.99, 1.64 dB
     - 1.73, 2.00, 1.61 dB
   * - Q mixer outputs
     - straight
     - swapped
   * - Block estimate, and the drawn block that signoff measures
     - 14,789 um2, and 101.6 x 145.4 um (14,777 um2)
     - 12,320 um2, and 89.4 x 139.2 um (12,463 um2)

5. Faults
=========

The tool predicts the image rejection with each of the eight filter resistors 30 % high, heads included, at every corner. R1_k and R2_k name the stage 1 and stage 2 resistor of phase k (R1 to R4 and R5 to R8 of the schematic). The table gives the named fault and the tt case.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Plan a
     - Plan b
   * - Named resistor and corner
     - R1_1 at ss, 28.68 dB
     - R1_1 at ss, 28.63 dB
   * - R1_1 at tt, and its worst of 40 samples
     - 31.82 and 31.18 dB
     - 31.78 and 31.16 dB
   * - Deepest fault at tt
     - R1_0, 29.93 dB
     - R1_0, 29.90 dB

The tt case stays within 1 dB of the 30 dB limit, so a fault against the mismatch row would not be caught. It is kept as the listed miss ``miss:sizing:fault_tt``.

The fault is planted by the ``[[fault]]`` entry filter_resistor_30 of ``signoff/downconverter.toml``. Its patch (``tests/faults/filter_resistor_30.patch``) makes the tool draw R1_1 at 15.05 um for plan a and 19.65 um for plan b, 30.0 % above the drawn resistance with its heads, and the build remakes the sizes, netlists and layouts. In ``signoff run`` of downconverter-a and downconverter-b on 2026-12-21 the irr row caught it at ss with 28.84 dB (plan a) and 28.59 dB (plan b) on the extracted netlists, against 28.68 and 28.63 dB predicted. At tt the faulted design measured 31.84 and 31.69 dB, against 31.82 and 31.78 dB predicted.

6. Model limits
===============

The filter model treats the mixer as a source resistance of R_eff plus half the RF source on each phase, which overstates the switch part by about a factor of two. Its wiring allowance is an estimate of the drawn cells and placeholder routes, and it gives every phase the same value, while the top cell's routes differ from phase to phase. The switch's source and drain coupling, counted on IN as to ground, in fact runs to the RF rails. None of these changes the image rejection of a symmetric filter, but all of them move the predicted gain. The kit's rppd mismatch library draws its samples with a mean one sigma high (0.5 % at 1 um by 4 um), which shifts every resistor together and is not in the model.
