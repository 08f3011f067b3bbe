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

Both stages take the same capacitor, the smallest for which the filter driven by a source of 0.1 R1, with a parasitic allowance of 5 fF on every node and 50 fF on every output, loses at most 2 dB against the same filter driven by an ideal source without load, at the worst corner. The rule gives 226.7 fF for any IF, so R1 falls as the IF rises. The resistors are rppd with bar 0, sized with their heads at tt.

The rule and the switch sizing on R1 (Section 3) keep the fixed 5 fF of the architecture. Fed into the rule, the drawn wiring of Section 2.3 would raise the capacitor to about 262 fF and plan a's switch from 20 to 28 um, and the block would then no longer fit its 150 um box. Every prediction takes the drawn wiring instead (Section 2.3).

The resistor width is the narrowest on a 0.1 um grid for which the 2.5th percentile of 400 mismatch draws reaches 43 dB. The percentile is that of ``numpy.percentile`` with its default linear method, which lies between the 10th and 11th least of the 400 figures. The draws come from a fixed seed and include the mismatch of all eight resistors, all eight capacitors and the threshold of all eight switches, each from the characterised coefficients. A percentile of many draws moves far less from one seed to another than the worst of a few, so the width does not hang on one set of 40.

The worst and median of the first 40 draws are reported beside the percentile, because sign-off judges the mismatch rows on 40 samples. The generator fills the draws row by row, so these 40 are also the draws that the same seed gives for 40 samples. The faulted figure at tt (Section 5) takes the same 40. Sizing refuses draws that are empty, not 24 to a sample or not finite, and a sample whose rejection is not a number.

2.3 Wiring allowance
--------------------

Every IN, MID and OUT node of the filter model carries the capacitance of the wiring drawn for it, with each coupling capacitor counted as to ground. ``lagoon/floorplan.py`` repeats the arithmetic of the filter, mixer and top-cell generators, and ``lagoon/parasitics.py`` applies the kit's nominal Magic extraction rules (``ihp-sg13g2-extract.tech``, read on every run, so a kit update reaches the estimate) to the shapes that carry most of it. In the filter these are the MIM plates with their fringe and the plates facing each other, the rppd heads, the Metal2 straps, the Metal3 riser, the channels with the grounded Metal5 plate over the IN channel and the Metal4 cover over the OUT wire. In the mixer they are the Metal4 IF rails, the source metal and the coupling of the switches' source and drain strips across every gate, which is half of each rail.

IN carries its filter wiring, the busier of the mixer's two IF rails and its top-cell route on Metal5, 1.2 um wide, over a Metal4 ground strip 2.4 um wide. OUT carries its filter wiring and its route on Metal3, 1 um wide, under a Metal4 cover 2.2 um wide. The route lengths are those that ``layout/downconverter.tcl`` draws, every IN route the length of the longest natural one with its 4.2 um dip and every OUT route the longer of the OUT0 path and the OUT1 path with its 2 um lead. The floorplan module finds them with the generator's own placement, pin positions and search of the centre gap. ``sizes.json`` lists every part of the allowance, the route lengths, the centre gap and the block outline, and ``lagoon size`` reports a block that would not fit its box.

The allowance enters the image rejection and gain at each corner, the ring figures, the mismatch draws, the resistor width search and the faults. Each width tried carries the wiring of its own geometry. The corner spread follows the resistor geometry, so the sizing passes repeat until the geometry repeats, which takes three or four passes for the shipped plans. The gain loss is reported at each corner both with the drawn wiring and with the rule's 5 fF. With the drawn wiring it passes the rule's 2 dB at ss for both shipped plans (Section 4).

The table below compares the estimate with signoff's extraction of both plans, summing every capacitor on the node and its pieces. The cell rows come from ``signoff extract`` of polyphase_filter and ring_mixer, and the last row from that of the whole downconverter, where IN0 carries the filter's IN, the IFP rail of the I mixer and its route.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Node
     - Plan a, estimate and extracted
     - Plan b, estimate and extracted
   * - IN0 of the filter
     - 8.09 and 8.34 fF
     - 8.39 and 8.65 fF
   * - MID0 of the filter
     - 12.75 and 13.35 fF
     - 13.02 and 13.74 fF
   * - OUT0 of the filter
     - 7.37 and 7.28 fF
     - 7.71 and 7.59 fF
   * - IFP of the mixer
     - 22.79 and 23.20 fF
     - 15.97 and 16.49 fF
   * - IFN of the mixer
     - 22.34 and 22.42 fF
     - 15.53 and 15.85 fF
   * - IN0 of the downconverter
     - 56.67 and 55.98 fF
     - 49.19 and 48.69 fF

3. Switches
===========

The switch is the fewest 4 um fingers whose worst-corner R_eff plus half the RF source stays within 0.1 R1. R_eff is 1/mean(g) over one LO period of the gate waveform. The gate swing is set by a divider from the 50 ohm LO source through the coupling capacitor, with both gates of each LO pin, the bias resistor and the gate capacitance seen by the LO fundamental (twice the mean of C sin squared over the period, from the gate charge of a multi-finger device). The coupling capacitor is at least ten times the largest gate capacitance and may be split over several cap_cmim squares. The bias resistor puts its corner twenty times below the LO at every corner.

4. Sizes and predicted figures
==============================

The figures below come from ``lagoon size plans/a.toml`` and ``lagoon size plans/b.toml`` run on 2026-12-22, with the resistor width on the 2.5th percentile of 400 draws and the drawn wiring in every prediction. The drawn blocks are those that ``layout/downconverter.tcl`` draws at these sizes. The block is the outline that the floorplan module finds with the generator's own placement and search of the centre gap, which ``tests/test_area.py`` holds to the drawn block within 0.2 %. The figures are the tool's predictions. The extracted figures are in ``doc/downconverter_results.rst``.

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
     - 201.3 of 202.4 ohm
     - 303.4 of 303.5 ohm
   * - Coupling cap_cmim, bias rppd
     - 15.99 um square, 0.5 x 7.32 um
     - 12.55 um square, 0.5 x 8.03 um
   * - Poles, stage 1 and stage 2
     - 346.9 and 257.1 MHz
     - 231.4 and 171.3 MHz
   * - Filter capacitor
     - 12.24 um square, 226.7 fF
     - 12.24 um square, 226.7 fF
   * - R1, R2
     - 2024 ohm (1.7 x 13.06 um), 2731 ohm (1.7 x 17.72 um)
     - 3035 ohm (1.5 x 17.38 um), 4098 ohm (1.5 x 23.57 um)
   * - Wiring allowance on IN, MID and OUT
     - 56.7, 12.8 and 13.9 fF
     - 49.2, 13.0 and 13.9 fF
   * - IF routes, IN and OUT, and the centre gap
     - 146.55 and 36.53 um, 46.5 um
     - 141.13 and 34.81 um, 46.5 um
   * - Image rejection at tt, ss, ff
     - 45.1, 45.2, 45.2 dB
     - 45.0, 45.1, 45.1 dB
   * - Conversion gain of the rings at tt, ss, ff
     - -0.74, -0.25, -1.57 dB
     - -0.45, 0.01, -1.09 dB
   * - 2.5th percentile of 400 draws, which sets the width
     - 43.03 dB
     - 43.08 dB
   * - Worst and median of the first 40 draws
     - 43.3 and 44.7 dB
     - 43.3 and 44.6 dB
   * - Gain loss against an ideal source at tt, ss, ff, with the drawn wiring
     - 2.01, 2.27, 1.89 dB
     - 1.99, 2.27, 1.86 dB
   * - The same with the rule's 5 fF on every node
     - 1.75, 2.00, 1.64 dB
     - 1.73, 2.00, 1.61 dB
   * - Q mixer outputs
     - straight
     - swapped
   * - Block outline
     - 142.41 x 147.19 um (20,961 um2)
     - 128.65 x 145.08 um (18,664 um2)

With the drawn wiring the gain loss passes the rule's 2 dB at ss for both plans and at tt for plan a, by 0.01 dB. The capacitor stays on the rule's allowance (Section 2.2), ``lagoon size`` names these corners, and the case stays listed as ``miss:sizing:gain_loss_drawn_wiring``.

4.1 Block outline over the plan range
-------------------------------------

The top cell is drawn for every plan that sizes. The two mixers sit side by side above the filter, and the centre gap between them widens until the four IN routes reach one length with their teeth. Where the block would stand taller than the 150 um box while it still has width to spare, the tool folds each bias resistor into equal rppd segments in series. The segments stand side by side in the bias row, share their guard ring lines and take the mixer's height down by most of the resistor's length. The tool takes the fewest segments whose block fits the box, or else the count whose block has the shortest longer side, and writes it as ``bias_segments``. The schematic keeps one resistor of the sized length, which LVS compares with the sum of the segments. Each extra segment adds one pair of heads, 140 ohm at tt for the 0.5 um bias width, which lowers the bias corner by a few per cent and is left out of the predictions.

A plan whose block still does not fit is drawn larger. ``lagoon size`` and the generator both print the drawn outline and the area target that it misses, and ``sizes.json`` holds the outline, the area and ``fits_box``. The floorplan module repeats the generator's placement, so its outline is the drawn one. ``tests/test_layout_range.py`` builds the top cell of plans at the corners of the range and of one folded plan, holds each estimate to its GDS within 3 % and checks each GDS for the wide-line space rules with ``lagoon.spacing``. The outlines, verdicts and figures of the plans of ``tests/cases/plans/sweep_*.toml`` are in ``doc/sweep.rst``, written by ``make sweep``.

The sweep of 2026-12-22 ran the downconverter of eleven plans at commits 44cd27a to 7fb8bff, whose downconverter code is the same but for the one-finger gate pad of sweep_if50, which was run again after it. Every downconverter passes but that of sweep_if200_high, whose planted fault leaves 30.05 dB, not below 30 (``miss:sweep:sweep_if200_high_fault``). Its PLL runs came after the rail-to-rail follower and the corner-margin loop, on a machine loaded with other runs. Their FAIL verdicts come from the reference spur row, which then still covered every plan while the spur passed, and from lock runs that passed the bench's old 10 minute limit (``miss:sweep:lock_timeouts``). The sweep was stopped before the PLL runs of three plans (``miss:sweep:pll_not_run``), so ``doc/sweep.rst`` holds nine of the twelve plans.

The fold serves the plans with a long bias resistor, at an LO below about 2.5 GHz. Low IFs (50 to 100 MHz) need a filter of up to 136 um on a side, and IFs of 400 MHz and above need mixers wider than the box allows beside a 46 to 53 um centre gap, so those blocks are drawn larger and listed.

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
     - R1_3 at ss, 28.64 dB
     - R1_1 at ss, 28.63 dB
   * - Named resistor at tt, and its worst of the first 40 draws
     - 31.83 and 31.25 dB
     - 31.80 and 31.27 dB
   * - Deepest fault at tt
     - R1_0, 29.94 dB
     - R1_0, 29.90 dB

R1_1 and R1_3 give the same figure by symmetry, and the last digit of the arithmetic picks which one is named.

The tt case stays within 1 dB of the 30 dB limit, so a fault against the mismatch row would not be caught. It is kept as the listed miss ``miss:sizing:fault_tt``.

The fault is planted by the ``[[fault]]`` entry filter_resistor_30 of ``signoff/downconverter.toml``. Its patch (``tests/faults/filter_resistor_30.patch``) makes the tool draw the named resistor at 17.06 um for plan a and 22.68 um for plan b, 30.0 % above the drawn resistance with its heads, and the build remakes the sizes, netlists and layouts. In the last ``signoff run`` of downconverter-a and downconverter-b on 2026-12-22, on the matched top cell extracted with wire resistance, the irr row caught R1_3 (plan a) at ss with 28.66 dB and R1_1 (plan b) at ss with 28.21 dB, against 28.64 and 28.63 dB predicted with the drawn wiring. The faulted design was not run at tt in that run.

6. Model limits
===============

The filter model treats the mixer as a source resistance of R_eff plus half the RF source on each phase, which overstates the switch part by about a factor of two. Its wiring allowance gives every phase the same value, with the busier IF rail on every IN, while the extracted IN nets of the top cell spread by up to 4.8 % about their mean. The route estimate counts the IN route's Metal3 dip as Metal5 over the strip and leaves out the stacks and the rail stubs at the taps. The switch's source and drain coupling, counted on IN as to ground, in fact runs to the RF rails. None of these changes the image rejection of a symmetric filter, but all of them move the predicted gain. The kit's rppd mismatch library draws its samples with a mean one sigma high (0.5 % at 1 um by 4 um), which shifts every resistor together and is not in the model.
