.. Generated file, written by scripts/sweep_table.py on 2026-12-22 at commit dfa54e2.
.. Command: python3 scripts/sweep_table.py --out doc/sweep.rst sweep_if300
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

This page comes from a partial run of 1 of the 12 sweep plans, and a run of make sweep over every plan replaces it.

The table below gives the verdicts and worst figures of the plan of this run.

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
   * - sweep_if300
     - 3.3
     - 3
     - 300
     - low
     - 60
     - 50
     - PASS
     - OPEN
     - 142.5 x 146.0
     - 142.4 x 145.9
     - 42.2
     - 40.1
     - -2.54
     - 77.8
     - 2.32
     - 1.0
