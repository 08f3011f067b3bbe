.. Generated file, written by scripts/sweep_table.py on 2026-12-22 at commit 54f640c with uncommitted changes.
.. Command: python3 scripts/sweep_table.py --out /tmp/sweep.rst sweep_if150 sweep_if200_high sweep_if300 sweep_if400 sweep_lo_low sweep_odd_n sweep_ref10 sweep_ref200 sweep_rf_high
.. Run make sweep to write it again instead of editing it.

====================
Frequency plan sweep
====================

1. Method
==========

The sweep sizes, builds and signs off each frequency plan of tests/cases/plans/sweep_*.toml in turn. ``make sweep`` runs every plan, and ``make sweep SWEEP_PLANS="NAME ..."`` runs some of them. ``make sweep-plan PLAN=NAME`` runs one plan alone, so that several plans can run side by side, and ``make sweep-table`` then writes this page.

A plan that does not size stops there. A configuration whose files do not build is not signed off, while the plan's other configuration still is, and the table says which steps did not run. Each figure is the worst value of its specification row over the corners, the mismatch samples and the VCO gains, as the signoff report gives it. A value past its limit, or of a row that signoff does not pass, carries the word miss. The drawn size is the bounding box of the built downconverter top cell, and the estimate is the tool's own size of the block for its IF routes. Either size carries the word miss where a side exceeds the 150 um box.

2. Results
===========

This page comes from a partial run of 9 of the 12 sweep plans, and a run of make sweep over every plan replaces it.

The table below gives the verdicts and worst figures of the 9 plans of this run.

.. list-table::
   :header-rows: 1

   * - Plan
     - RF (GHz)
     - LO (GHz)
     - IF (MHz)
     - LO side
     - Reference (MHz)
     - N
     - Downconverter
     - PLL
     - Top cell drawn (um)
     - Top cell estimate (um)
     - irr (dB, min 30)
     - irr of 40 (dB, min 30)
     - cg (dB, min -20)
     - lo_if_iso (dB, min 40)
     - lock_time (us, max 10)
     - lock_error (ppm, max 100)
   * - sweep_if150
     - 2.15
     - 2
     - 150
     - low
     - 50
     - 40
     - PASS
     - FAIL
     - 140.1 x 149.6
     - 140.0 x 149.6
     - 43.9
     - 41.0
     - -1.18
     - 87.6
     - 1.86
     - 0.5
   * - sweep_if200_high
     - 0.8
     - 1
     - 200
     - high
     - 20
     - 50
     - FAIL
     - FAIL
     - 134.1 x 147.3
     - 134.0 x 147.2
     - 38.4
     - 37.3
     - -0.96
     - 73.9
     - 4.20
     - 4.1
   * - sweep_if300
     - 3.3
     - 3
     - 300
     - low
     - 60
     - 50
     - PASS
     - FAIL
     - 142.5 x 146.0
     - 142.4 x 145.9
     - 42.2
     - 40.1
     - -2.54
     - 77.8
     - no value, miss
     - no value, miss
   * - sweep_if400
     - 3.4
     - 3
     - 400
     - low
     - 100
     - 30
     - PASS
     - FAIL
     - 164.8 x 151.8 miss
     - 164.8 x 151.8 miss
     - 43.7
     - 41.5
     - -3.84
     - 73.8
     - no value, miss
     - no value, miss
   * - sweep_lo_low
     - 0.55
     - 0.5
     - 50
     - low
     - 25
     - 20
     - PASS
     - PASS
     - 213.8 x 356.7 miss
     - 213.8 x 356.6 miss
     - 42.9
     - 39.6
     - -0.38
     - 90.4
     - 3.36
     - 3.6
   * - sweep_odd_n
     - 2.7
     - 2.45
     - 250
     - low
     - 50
     - 49
     - PASS
     - FAIL
     - 136.0 x 146.0
     - 135.9 x 145.9
     - 44.0
     - 42.0
     - -1.84
     - 84.5
     - 1.88
     - 0.9
   * - sweep_ref10
     - 2.8
     - 2.5
     - 300
     - low
     - 10
     - 250
     - does not size
     - does not size
     -
     -
     -
     -
     -
     -
     -
     -
   * - sweep_ref200
     - 2.7
     - 2.4
     - 300
     - low
     - 200
     - 12
     - PASS
     - FAIL
     - 142.5 x 147.6
     - 142.4 x 147.5
     - 43.0
     - 41.1
     - -2.30
     - 74.6
     - no value, miss
     - no value, miss
   * - sweep_rf_high
     - 6
     - 5.8
     - 200
     - low
     - 100
     - 58
     - PASS
     - FAIL
     - 136.0 x 144.5
     - 135.9 x 144.4
     - 41.0
     - 39.5
     - -2.97
     - 76.1
     - no value, miss
     - no value, miss

The notes below give the message of each step that failed.

- Row lock_time of plan sweep_if300 has no value, and signoff says: 2 of 6 runs gave no value: at ff kvco=1000000000.0, ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/pll-sweep_if300/spec/lock/ff_kvco_1000000000.0/run.log
- Row lock_error of plan sweep_if300 has no value, and signoff says: 2 of 6 runs gave no value: at ff kvco=1000000000.0, ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/pll-sweep_if300/spec/lock/ff_kvco_1000000000.0/run.log
- Row lock_time of plan sweep_if400 has no value, and signoff says: 6 of 6 runs gave no value: at tt kvco=1000000000.0, ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/pll-sweep_if400/spec/lock/tt_kvco_1000000000.0/run.log
- Row lock_error of plan sweep_if400 has no value, and signoff says: 6 of 6 runs gave no value: at tt kvco=1000000000.0, ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/pll-sweep_if400/spec/lock/tt_kvco_1000000000.0/run.log
- Plan sweep_ref10 does not size, and lagoon size says: lagoon: no pump current from 10 to 100 uA serves the loop; at 10 uA: no loop of crossover 0.01 to 1 MHz and b 2 to 200 (the 40 smallest that hold the margin and crossover) locks within 5 us at 1 and 6 GHz/V with the per-cycle error below 0.05 % over the last 2 us (best 7.4010 us and 0.00023 % at 1 GHz/V)
- Row lock_time of plan sweep_ref200 has no value, and signoff says: 6 of 6 runs gave no value: at tt kvco=1000000000.0, ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/pll-sweep_ref200/spec/lock/tt_kvco_1000000000.0/run.log
- Row lock_error of plan sweep_ref200 has no value, and signoff says: 6 of 6 runs gave no value: at tt kvco=1000000000.0, ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/pll-sweep_ref200/spec/lock/tt_kvco_1000000000.0/run.log
- Row lock_time of plan sweep_rf_high has no value, and signoff says: 6 of 6 runs gave no value: at tt kvco=1000000000.0, ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/pll-sweep_rf_high/spec/lock/tt_kvco_1000000000.0/run.log
- Row lock_error of plan sweep_rf_high has no value, and signoff says: 6 of 6 runs gave no value: at tt kvco=1000000000.0, ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/signoff/pll-sweep_rf_high/spec/lock/tt_kvco_1000000000.0/run.log
