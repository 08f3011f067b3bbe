=====================================
Downconverter Results After Extraction
=====================================

1. Design
=========

The downconverter is measured on the netlists that signoff extracts from the layouts of both frequency plans. Two benches drive it as Section 4 of the architecture sets out: a 100 ohm differential RF source, AC coupled, at -30 dBm available, a sine of vdd/2 peak from 50 ohm on each LO pin with Q lagging I by 90 degrees, VG at half of vdd, and 50 fF on IFP and on IFN.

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

The figures below come from ``signoff run signoff/downconverter.toml`` for downconverter-a and with ``-D plan=b`` for downconverter-b, on 2026-12-21, after the coupling capacitors' bottom plates were moved to the LO side. Mismatch columns give the worst of 40 samples at tt. Every binding row and every stretch row is met for both plans.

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
     - 43.17
     - 48.45
     - 47.74
     - 40.46 (42.98)
     - at least 30 (40)
   * - irr_db, plan b
     - 42.47
     - 50.59
     - 46.23
     - 40.08 (42.31)
     - at least 30 (40)
   * - cg_db, plan a
     - -0.96
     - -0.43
     - -1.85
     - -0.99 (-0.97)
     - at least -20
   * - cg_db, plan b
     - -0.55
     - -0.07
     - -1.22
     - -0.59 (-0.55)
     - at least -20
   * - lo_if_iso_db, plan a
     - 94.17
     - 91.49
     - 96.36
     - 68.51 (77.90)
     - at least 40 (50)
   * - lo_if_iso_db, plan b
     - 89.22
     - 86.74
     - 91.28
     - 67.73 (74.81)
     - at least 40 (50)

4. Predictions
==============

The tool predicts image rejection from the gain and phase error of the two paths through the filter model, and conversion gain from both rings under the sine LO (a conversion-matrix solution over twelve LO harmonics) through the filter with the RF source, the DC returns and the IF load. The table sets them beside ``signoff sim`` of the conversion bench on the schematic at tt and beside the extracted figures above.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Plan a predicted
     - Plan a schematic, extracted
     - Plan b predicted
     - Plan b schematic, extracted
   * - irr_db at tt
     - 45.11
     - 45.09, 43.17
     - 45.04
     - 44.93, 42.47
   * - cg_db at tt
     - -0.32
     - -0.48, -0.96
     - 0.07
     - -0.04, -0.55
   * - irr_db at ss and ff
     - 45.43, 44.91
     - 48.45, 47.74 (extracted)
     - 45.10, 45.10
     - 50.59, 46.23 (extracted)
   * - Worst of 40 samples
     - 43.09
     - 40.46 (extracted)
     - 43.12
     - 40.08 (extracted)

The schematic figures at tt agree with the predictions within 0.2 dB. Extraction costs about 2 dB of image rejection at tt and gains 3 to 5 dB at ss and ff, so the wiring moves the filter's notches, which the model's fixed 5 fF allowance per node does not follow. The tool's worst of 40 samples lies 2.6 dB (plan a) and 3.0 dB (plan b) above signoff's, so the resistor width that was sized for 43 dB gives 40.1 to 40.5 dB after extraction. The spread below the nominal figure is close in both (1.9 to 2.0 dB predicted, 2.7 and 2.4 dB extracted), and most of the gap is the extracted nominal figure at tt, which lies 1.9 and 2.5 dB below the schematic. That case is kept as the listed miss ``miss:sizing:irr_mc_prediction``. The stretch row of 40 dB over 40 samples is met with 0.08 dB to spare for plan b.

5. Run time
===========

The whole of ``.ci/run`` on a fresh clone, held to two cores with ``taskset -c 0,1``, took 15 min 31 s on 2026-12-21 before the filter resistor fault was added (1,644 s of processor time), and 16 min 28 s with it. Both plans and both configurations were built and signed off in each run, and pytest took 2 min 38 s and 2 min 54 s of them. The spec check of one plan took 398 to 428 s (plan a) with its 43 conversion and 43 leakage runs on the extracted netlist. One extracted conversion run (two transients) takes 6.7 to 8.7 s and one leakage run 3.5 to 4.9 s on one core, and signoff shares each run across the binding, mismatch and stretch rows.
