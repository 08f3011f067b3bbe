=======================================
Design Review of the Receiver Front End
=======================================

1. Scope
========

The architecture was reviewed before design work started, against the statement of work and the locked limits. Each finding below was shown with a concrete failing case. The plan was then changed, and each finding names the test or run that covers it. Where that test or run does not exist yet, the table says so and the item stays open in ``signoff/pending`` under the row given.

2. Findings
===========

The table lists each finding with its failing case, severity, fix and coverage.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One filter resistor 30 % too large does not reliably break the irr row. A second-stage resistor leaves 37 to 58 dB, the best first-stage one only 28 to 30 dB at ss, and lengthening an rppd by 30 % raises it by only 27 % because of its heads.
     - serious
     - The tool predicts the faulted image rejection for all eight resistors at every corner and names the worst. The fault raises that resistor by 30 % with its heads. Among pole orders with the same nominal minimum the one with the deeper fault is taken. The source impedance is held at most 0.1 R1. A second fault is planted against irr_mc. The filter is never retuned to catch the fault.
     - The source impedance rule: ``tests/test_switch.py`` (test_source_rule_holds_with_fewest_fingers). The fault prediction and the two ``[[fault]]`` entries are not written yet (``planned:sizing:fault_prediction*``, ``planned:downconverter:fault_r30*``).
   * - R2
     - Plan b ran in CI from the start, but both plans shared one report folder and no pending row could be narrowed to one plan.
     - serious
     - The configurations are named ``downconverter-$plan`` and ``pll-$plan``. Both plans are sized, built and signed off from the first landing, with R1 set from the source impedance and the IF load.
     - ``.ci/run``, which runs each configuration for plan a and with ``-D plan=b``.
   * - R3
     - A four-stage ring VCO does not reach 3.7 GHz at ss, and the VCO gain range of 1.0 to 2.5 GHz/V was too narrow for a ring.
     - serious
     - The VCO is a two-stage differential ring. The loop filter is proven for 1 to 6 GHz/V.
     - The lock_time and lock_error rows at 1 and 6 GHz/V. The lock bench and the VCO are not written yet (``pll:spec:lock*``, ``planned:pll:vco*``).
   * - R4
     - The mean on-resistance over an LO period is set by the off half, and an operating point misses it by 3 to 25 times. The coupling divider cuts the gate swing to at most 0.91 of vdd/2.
     - serious
     - The switch is sized on R_eff = 1/mean(g) over VG + a (vdd/2) cos(theta), with a the coupling divider ratio.
     - ``tests/test_switch_ngspice.py`` (test_effective_resistance_against_dc_sweep), and the divider ratio against a hand calculation in ``tests/test_switch.py``.
   * - R5
     - The filter RC spread left out the rppd temperature coefficient, so the ss edge lost about 3 dB.
     - minor
     - The spread is derived from the kit models at each corner temperature, for the drawn geometry with heads.
     - Not written yet (``planned:sizing:filter_prediction*``).
   * - R6
     - rppd mismatch alone put the 40 dB mismatch stretch row at even odds.
     - minor
     - Resistor area is sized from the kit mismatch coefficient for a predicted worst of 40 samples of at least 43 dB.
     - Not written yet (``planned:sizing:filter_prediction*``, ``downconverter:spec:irr*``).
   * - R7
     - At ss, 125 C and 1.08 V, cascoded 40 um by 1 um sources droop 3 to 6 % at the window edges.
     - minor
     - The current-source stacks are characterised at the ss low edge and the ff high edge and sized against the corner-worst error plus the 40-sample mismatch.
     - Not written yet (``planned:sizing:pll_prediction*``, ``pll:spec:cp_mismatch*``).
   * - R8
     - The input range rejected both shipped plans and accepted impossible ones.
     - minor
     - Each field has its own range. IF, image and N are derived. The common frame must be at least 50 MHz and the image at least one IF away from the RF and the IF.
     - ``tests/test_plan.py``, with a case just past each edge.
   * - R9
     - The image rejection expression is a power ratio, but was read with 20 log10.
     - minor
     - The expression is taken with 10 log10.
     - ``tests/test_rejection.py``. The comparison with ngspice is not written yet (``planned:sizing:irr_prediction*``).
   * - R10
     - The rotation sense was flipped in both the filter and the mixer order, so for plan b the flips cancelled.
     - minor
     - The sense is chosen only at the top level, by the order of the Q mixer outputs. The polyphase filter is the same for both plans.
     - The tool states the order in ``sizes.json`` (``tests/test_output.py``). The test that the predicted image rejection exceeds 40 dB for both LO sides is not written yet (``planned:sizing:irr_prediction*``).
   * - R11
     - freq_error_ppm was a signed mean under a lone maximum, so a locked loop could fail at random.
     - serious
     - The figure is the magnitude of the mean.
     - Not written yet (``pll:spec:lock*``).
