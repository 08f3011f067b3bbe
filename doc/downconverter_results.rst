=====================================
Downconverter Results After Extraction
=====================================

1. Design
=========

The downconverter is measured on the netlists that signoff extracts, with wire resistance, from the layouts of both frequency plans. In the top cell the four IN routes from the mixers' IF rails to the filter are drawn to one length on Metal5 over a grounded Metal4 strip, and the four OUT routes to one length on Metal3 under a grounded Metal4 cover, each into the same stack and TopMetal1 feed of a block pin or a dummy load. The filter is placed mirrored, its OUT wires are covered and its IN channels shielded on Metal5. The benches run with the KLU solver, which gives the same figures as the default solver to the last printed digit in about half the time. Two benches drive it as Section 4 of the architecture sets out: a 100 ohm differential RF source, AC coupled, at -30 dBm available, a sine of vdd/2 peak from 50 ohm on each LO pin with Q lagging I by 90 degrees, VG at half of vdd, and 50 fF on IFP and on IFN.

The table below gives where each part lives.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Part
     - Source
   * - Bench schematics
     - ``xschem/conversion.sch`` and ``xschem/leakage.sch``, netlisted to ``build/PLAN/bench/*.sp``
   * - Fourier figures of the saved frame
     - ``lagoon/measure.py``, the post step of both benches
   * - Benches and rows
     - ``signoff/downconverter.toml`` with the locked limits
   * - Predictions
     - ``build/PLAN/sizes.json`` (``predicted``), from ``lagoon/polyphase.py`` and ``lagoon/ring.py``

2. Benches
==========

The conversion bench runs two transients, the RF tone alone and then the image tone alone, each over three frames of the plan's common frame (100 MHz for both plans), and keeps the last frame. The step is the frame divided by a whole number of steps near 5 ps. The post step takes one Fourier bin at each frequency, so every tone of the frame is orthogonal to the IF. cg_db is the differential IF amplitude over half the open-circuit RF amplitude, both measured in the run. irr_db compares the IF response per unit of source amplitude of the two runs. The leakage bench runs the LO alone with the RF source terminated and gives lo_if_iso_db from the LO amplitude at the LOIP pin and the larger LO-frequency amplitude on IFP or IFN.

Each bench was checked on ideal models in ``tests/test_bench_models.py``. An ideal quadrature model with its notch on the IF reads 110.3 dB of image rejection, and with 1 degree of phase error or 1 % of gain error it reads 41.19 and 46.06 dB against 41.19 and 46.06 dB from the formula of Section 6.3. An ideal switching ring into 200 ohm and 1 kohm loads reads 0.17 and 1.68 dB against 0.16 and 1.67 dB from the square wave's fundamental. Known capacitors from LOIP to IFP and to IFN read within 0.01 dB of their divider, with the larger one on either pin.

3. Results
==========

The figures below come from ``signoff run signoff/downconverter.toml`` for downconverter-a and with ``-D plan=b`` for downconverter-b on 2026-12-24, with the resistor width on the 2.5th percentile of 400 draws (1.7 um for plan a, 1.5 um for plan b). Mismatch columns give the worst of 40 samples at tt. Every binding row and every stretch row is met for both plans, and the planted resistor fault is caught on both, at ss with 28.66 dB (plan a) and 28.21 dB (plan b).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 19 20

   * - Figure
     - tt
     - ss
     - ff
     - Worst of 40 (median)
     - Limit (stretch)
   * - irr_db, plan a
     - 43.97
     - 45.37
     - 47.52
     - 42.05 (43.80)
     - at least 30 (40)
   * - irr_db, plan b
     - 43.42
     - 44.97
     - 47.33
     - 40.43 (43.59)
     - at least 30 (40)
   * - cg_db, plan a
     - -1.45
     - -0.89
     - -2.33
     - -1.48 (-1.45)
     - at least -20
   * - cg_db, plan b
     - -1.02
     - -0.45
     - -1.74
     - -1.05 (-1.02)
     - at least -20
   * - lo_if_iso_db, plan a
     - 81.98
     - 82.56
     - 82.22
     - 69.79 (75.93)
     - at least 40 (50)
   * - lo_if_iso_db, plan b
     - 83.79
     - 84.12
     - 83.07
     - 68.70 (75.05)
     - at least 40 (50)

4. Predictions
==============

The tool predicts image rejection from the gain and phase error of the two paths through the filter model, and conversion gain from both rings under the sine LO through the filter. Every node of the filter now carries the wiring that the cells and the top-cell routes draw, built from the kit's extraction rules (``doc/sizing.rst``, Section 2.3). The table sets the predictions beside the extracted figures of Section 3.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Plan a predicted
     - Plan a extracted
     - Plan b predicted
     - Plan b extracted
   * - irr_db at tt
     - 45.05
     - 43.97
     - 45.00
     - 43.42
   * - irr_db at ss and ff
     - 45.15, 45.17
     - 45.37, 47.52
     - 45.07, 45.08
     - 44.97, 47.33
   * - Worst of 40 samples
     - 43.27
     - 42.05
     - 43.34
     - 40.43
   * - cg_db at tt
     - -0.74
     - -1.45
     - -0.45
     - -1.02

The extracted figure at tt lies 1.08 dB (plan a) and 1.58 dB (plan b) below the prediction, against 1.9 and 2.5 dB before the routes were matched, and signoff's worst of 40 lies 1.2 and 2.9 dB below the tool's, against 2.6 and 3.0 dB before. Both stay outside the 1 dB target and are listed as ``miss:sizing:irr_tt_prediction`` and ``miss:sizing:irr_mc_prediction``. Signoff's 40 samples are not the tool's 40 draws, so the two worsts are compared only as figures of the same count.

5. Matched phases
=================

The table gives the drawn IN route of every phase and the extracted capacitance of each filter pin's net, summed over every capacitor that touches the net and its pieces, as ``tests/test_route_match.py`` read them from a fresh build of each plan on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Plan a
     - Plan b
   * - IN route, each phase
     - 146.55 um
     - 141.13 um
   * - OUT route, each phase
     - 36.53 um
     - 34.81 um
   * - Extracted IN0, IN1, IN2, IN3
     - 55.92, 56.18, 57.57, 58.50 fF
     - 48.64, 47.84, 50.01, 52.00 fF
   * - Extracted OUT0 (IFP), OUT1, OUT2 (IFN), OUT3
     - 14.94, 16.31, 15.60, 16.59 fF
     - 14.89, 16.34, 15.26, 16.65 fF

The routes agree to the drawing grid. The extracted nets do not agree within 2 %: IN3, whose long straight run passes the block ring and the Q mixer's edge, carries 2.6 % (plan a) and 4.8 % (plan b) more than the mean of the four, and the dummy-loaded OUT1 and OUT3 carry about 1.4 fF more than IFP and IFN. This is listed as ``miss:layout:extracted_caps_alike``. Equal capacitance to ground barely moves the image rejection of a symmetric filter, so these differences cost far less than the couplings below.

Three attempts were made to bring the extracted figure at tt within 1 dB of the prediction. Each was measured with ``signoff sim`` of the conversion bench at tt on plan a.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - No.
     - Change
     - irr_db at tt, plan a
   * - 0
     - Top cell as before, extracted without wire resistance
     - 43.17
   * - 1
     - Matched and shielded IN and OUT routes, mirrored filter, extracted without wire resistance
     - 43.38
   * - 2
     - Grounded Metal4 cover over the filter's OUT wire and its resistors 4 um below the IN channel, which cut the filter's own IN-to-OUT coupling from 0.316 to 0.220 fF per phase
     - not run alone
   * - 3
     - Grounded Metal5 plate over the filter's IN channel and over the IN riser under the OUT strap, which cut it to 0.131 fF; without and with wire resistance
     - 44.15 and 43.86

Metal2 over the block ring and its ground straps was tried after these and left the figure at 43.99 dB. Runs with chosen parasitics of the extracted netlist at tt on plan a show where the remaining gap lies. Removing the coupling from IN_k to OUT_k of each phase (0.13 to 0.16 fF) adds 0.56 dB, removing the resistance of the VSS wiring adds 0.38 dB, and wire resistance in all adds 0.28 dB. The direct coupling of a phase's input to its own output leaks the image round the filter even when all four phases carry the same amount, so symmetry alone does not remove it. The tool's model has no such coupling.

6. Run time
===========

With wire resistance one extracted conversion run (two transients) took 30.5 s on one core with the default solver and 13.2 s with KLU, against 6.7 to 8.7 s for the extraction without resistance. In the runs of Section 3 on eight cores the spec check took 160 s (plan a) and 192 s (plan b). The whole of ``.ci/run`` on a fresh clone, held to two cores with ``taskset -c 0,1``, took 38 min 48 s on 2026-12-22 with both plans and both configurations built and signed off. The spec check of the downconverter took 494 s for plan a there, and pytest 7 min 49 s.
