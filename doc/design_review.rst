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
     - The tool predicts the faulted image rejection for all eight resistors at every corner and names the worst. The fault raises that resistor by 30 % with its heads. Among pole orders with the same nominal minimum the one with the deeper fault is taken. The source impedance is held at most 0.1 R1. The second fault against irr_mc was withdrawn by R13. The filter is never retuned to catch the fault.
     - ``tests/test_filter.py`` (test_named_fault_is_a_decibel_below_the_limit, test_pole_order_pick, test_source_within_a_tenth_of_r1), the ``[[fault]]`` entry filter_resistor_30 of ``signoff/downconverter.toml`` (caught by spec:irr at ss for both plans), and ``tests/test_fault.py`` (the patch raises only the named resistor, and signoff's figure lies within 2 dB of the prediction).
   * - R2
     - Plan b ran in CI from the start, but both plans shared one report folder and no pending row could be narrowed to one plan.
     - serious
     - The configurations are named ``downconverter-$plan`` and ``pll-$plan``. Both plans are sized, built and signed off from the first landing, with R1 set from the source impedance and the IF load.
     - ``.ci/run``, which runs each configuration for plan a and with ``-D plan=b``.
   * - R3
     - A four-stage ring VCO does not reach 3.7 GHz at ss, and the VCO gain range of 1.0 to 2.5 GHz/V was too narrow for a ring.
     - serious
     - The VCO is a two-stage differential ring. The loop filter is proven for 1 to 6 GHz/V.
     - The lock_time and lock_error rows at 1 and 6 GHz/V, met at every corner for both plans with a behavioural VCO. The ring VCO is not designed yet (``planned:pll:vco*``).
   * - R4
     - The mean on-resistance over an LO period is set by the off half, and an operating point misses it by 3 to 25 times. The coupling divider cuts the gate swing to at most 0.91 of vdd/2.
     - serious
     - The switch is sized on R_eff = 1/mean(g) over VG + a (vdd/2) cos(theta), with a the coupling divider ratio.
     - ``tests/test_switch_ngspice.py`` (test_effective_resistance_against_dc_sweep), and the divider ratio against a hand calculation in ``tests/test_switch.py``.
   * - R5
     - The filter RC spread left out the rppd temperature coefficient, so the ss edge lost about 3 dB.
     - minor
     - The spread is derived from the kit models at each corner temperature, for the drawn geometry with heads.
     - ``tests/test_filter.py`` (test_spread_comes_from_the_device_data) and the RC product against one rppd and one cap_cmim at ss and ff in ``tests/test_passives_ngspice.py``.
   * - R6
     - rppd mismatch alone put the 40 dB mismatch stretch row at even odds.
     - minor
     - Resistor area is sized from the kit mismatch coefficient for a predicted 2.5th percentile of 400 mismatch draws of at least 43 dB. The worst of the first 40 is reported beside sign-off's 40 samples.
     - ``tests/test_filter.py`` (test_percentile_meets_the_target_at_the_narrowest_width) and ``tests/test_prediction.py`` (test_worst_of_forty_against_signoff, a listed miss under ``miss:sizing:irr_mc_prediction``: signoff's extracted worst of 40 is 40.6 to 41.7 dB).
   * - R7
     - At ss, 125 C and 1.08 V, cascoded 40 um by 1 um sources droop 3 to 6 % at the window edges.
     - minor
     - The current-source stacks are characterised over the whole window at tt, ss and ff, for 20 source geometries, and sized against the corner-worst systematic mismatch plus the worst of 40 samples, with a target of 1.5 %.
     - ``tests/test_pump.py`` (test_r7_source_is_refused: the 40 um by 1 um source at 50 uA is refused by the rule; test_target_just_met_and_just_missed), ``tests/test_pump_ngspice.py`` (stack currents at the ss low edge and the ff high edge against a direct run, mismatch at ss and ff against the bench on the schematic), and the cp_mismatch and cp_mismatch_mc rows of ``signoff/pll.toml``.
   * - R8
     - The input range rejected both shipped plans and accepted impossible ones.
     - minor
     - Each field has its own range. IF, image and N are derived. The common frame must be at least 50 MHz and the image at least one IF away from the RF and the IF.
     - ``tests/test_plan.py``, with a case just past each edge.
   * - R9
     - The image rejection expression is a power ratio, but was read with 20 log10.
     - minor
     - The expression is taken with 10 log10.
     - ``tests/test_rejection.py``, ``tests/test_bench_models.py`` (the conversion bench on an ideal model with 1 degree or 1 % of error) and ``tests/test_prediction.py`` (the predicted figure against the conversion bench).
   * - R10
     - The rotation sense was flipped in both the filter and the mixer order, so for plan b the flips cancelled.
     - minor
     - The sense is chosen only at the top level, by the order of the Q mixer outputs. The polyphase filter is the same for both plans.
     - ``tests/test_filter.py`` (test_rejection_exceeds_forty_for_both_lo_sides), ``tests/test_output.py`` for the stated order, and ``tests/test_top_layout.py`` for the netlisted order.
   * - R11
     - freq_error_ppm was a signed mean under a lone maximum, so a locked loop could fail at random.
     - serious
     - The figure is the magnitude of the mean.
     - ``tests/test_lock_model.py`` (test_freq_error_is_the_magnitude_of_the_mean) and ``tests/test_lock_measure.py`` (test_offset_of_either_sign_reads_its_magnitude, +50 and -50 ppm through the post step), and the lock_error rows.

3. Review of the sizing change after the first cell
===================================================

The first cell showed that the switch rule could not size every plan in range. The sizing of the switch, the filter and the input range was changed, and the change was worked through again with a nodal model and transistor-level rings before the filter was built. The table lists the findings with the same columns as above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - A filter capacitor of ten times the IF load, with the source held at 0.1 R1, capped the IF near 310 MHz with one coupling capacitor. A 50 ohm LO source left out of the divider overstated the gate swing (0.91 instead of 0.83 at plan a).
     - serious
     - Both stages take the smallest equal capacitor within 2 dB of an ideal-source unloaded filter. The source stays at most 0.1 R1. The divider includes the LO source and both gates on each LO pin, and a coupling capacitor may be split over several cap_cmim.
     - ``tests/test_polyphase.py`` (test_source_and_load_leave_rejection_unchanged), ``tests/test_filter_ngspice.py`` (the model against an AC run, and source and load in ngspice), ``tests/test_switch_ngspice.py`` (the divider against a transient from 50 ohm), and the high-IF plans of ``tests/cases/plans`` in ``tests/test_sizing_range.py``.
   * - R13
     - A fault against irr_mc is not caught, because the deepest fault at tt stays within 1 dB of the limit.
     - serious
     - The fault is planted against the irr row only, on the resistor named over all corners. The tt case is predicted and kept as a listed miss.
     - ``tests/test_filter.py`` (test_named_fault_is_a_decibel_below_the_limit, and test_tt_fault_is_a_decibel_below_the_limit under ``miss:sizing:fault_tt``), the ``[[fault]]`` entry against spec:irr, and ``tests/test_fault.py``.
   * - R14
     - At a 600 MHz IF and a 6 GHz LO the coupling capacitors fill most of the area budget.
     - minor
     - The tool reports the device area and a block estimate for every plan.
     - ``sizes.json`` (downconverter area), ``tests/test_area.py`` (the estimate against the drawn block of plan a), ``tests/test_sizing_range.py`` (test_coupling_holds_ten_gates_at_the_if_edge).
   * - R15
     - The plan said that R1 rises with the IF, while the capacitor rule makes it fall.
     - minor
     - The text was corrected.
     - None needed.
   * - R16
     - The IF floor of 20 MHz could not be reached, because the IF is a multiple of a common frame of at least 50 MHz.
     - minor
     - The IF range starts at 50 MHz and ends at 600 MHz.
     - ``tests/test_plan.py`` (if_below, if_above and the edge plans if_low_edge and if_600_edge).

4. Review of the charge pump and loop plan
==========================================

The loop was worked through with a continuous-time model and an event model, and a transistor pump was run in a 20 us ngspice lock, before the pump and loop were built. The table lists the findings with the same columns as above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The open loop carried 2 pi too many, so the loop was proven at 6 to 38 GHz/V. The smallest filter the old targets accepted kept 21 degrees of margin at 1 GHz/V and locked in 9.7 us.
     - serious
     - The open loop is Icp Z(s) Kvco / (N s) with Kvco in Hz/V.
     - ``tests/test_loop.py`` (test_place_first_model, test_open_loop_has_no_extra_two_pi) and ``tests/test_lock_model.py`` (test_linear_loop_matches_event_model, met at 1 GHz/V and a listed miss at 2.45 and 6 GHz/V under ``miss:sizing:loop_linear_fast``; test_linear_loop_with_two_pi_misses_event_model), and the lock rows.
   * - R18
     - The margin left out the sampling of the phase detector, about wc T_ref / 2, so 51 degrees in continuous time was about 39.
     - serious
     - Every margin is stated with the delay, the 45 degree target holds with it at every gain from 1 to 6 GHz/V, and a crossover above one tenth of the reference is refused.
     - ``tests/test_loop.py`` (test_phase_margin_with_delay_by_hand, test_crossover_just_past_fails).
   * - R19
     - Divider edges taken at time points made a locked loop read 16 to 18 us instead of 1 to 8 us.
     - serious
     - Edges are interpolated from the divided phase, and the figures use the per-cycle divided frequency.
     - ``tests/test_lock_model.py`` (test_nearest_point_edges_read_a_locked_loop_as_unlocked, test_event_model_edges_are_the_phase_crossings) and the lock bench's post step, which interpolates the divided phase (``tests/test_lock_measure.py``). The phase detector of the bench still sees each edge up to one 50 ps step late (``miss:bench:lock_edge_jitter``).
   * - R20
     - A lock target at 1 GHz/V alone missed a loop that had not settled after 19 us at 6 GHz/V.
     - serious
     - The predicted lock time is held to 5 us at both 1 and 6 GHz/V, with the per-cycle error below 0.05 % over the last 2 us.
     - ``tests/test_loop.py`` (test_sized_loop_meets_every_target, and a case just past each target; a 10 MHz reference misses the lock target under ``miss:sizing:loop_reference_10mhz``), ``tests/test_lock_ngspice.py`` (the event model against the lock bench on the schematic: 1 GHz/V within 15 %, 6 GHz/V a listed miss under ``miss:sizing:lock_time_fast``), and the lock rows at 1 and 6 GHz/V.
   * - R21
     - Unequal IF routes in the top cell cost about 2 dB of image rejection after extraction. The four mixer-to-filter routes were 7 to 112 um long and OUT1 carried about 1 fF more than the other outputs. Extracted tt was 43.2 and 42.5 dB against 45.1 and 45.0 dB on the schematic, and the worst of 40 was 40.5 and 40.1 dB against a sized 43.1 dB.
     - minor
     - The four IN routes are drawn to one length on Metal5 over a grounded Metal4 strip and the four OUT routes to one length on Metal3 under a grounded Metal4 cover, each ending in the same stack and TopMetal1 feed. The filter is placed mirrored so that its north pins need no crossing, the filter's OUT wire is covered and its IN channel shielded, and its resistors stand 4 um below the IN channel. The downconverter is extracted with wire resistance. The tool's node allowance is built from the drawn cells and routes and the kit's extraction rules, and the resistor width is sized on the 2.5th percentile of 400 draws.
     - ``tests/test_route_match.py`` (the four IN routes of the built top cell within 0.5 um of each other for both plans; the extracted capacitance of IN0 to IN3 and of OUT0 to OUT3 within 2 %, a listed miss under ``miss:layout:extracted_caps_alike``), ``tests/test_parasitics.py`` (the allowance against the extracted capacitance of one node), ``tests/test_prediction.py`` (extracted tt and signoff's worst of 40 within 1 dB of the tool, listed misses under ``miss:sizing:irr_tt_prediction`` and ``miss:sizing:irr_mc_prediction``), and the ``[[fault]]`` entry filter_resistor_30, still caught on both plans.
   * - R22
     - The PLL sizing page gave the pump's window as 0.27 to 0.99 V at every supply and its loop table sized at tt alone (38.9 degrees at ss).
     - minor
     - Window given in vdd; loop rows regenerated.
     - No test; documents only.
   * - R23
     - Four Metal4 strip ends of the top cell stood 0.21 um from the IF rail stubs in every plan, and IN1's teeth 0.225 um under the RF rails in one plan, both lines wider than 0.39 um and side by side over 1.7 to 5.6 um, against 0.24 um of M4.e. The kit's deck that signoff runs flags M1.e, M1.f, Mn.e and Mn.f only beside a narrow line, so sign-off passed them.
     - serious
     - Strip ends beside a rail stub and the teeth's ceiling under the RF rails keep 0.24 um. ``python3 -m lagoon.spacing`` judges the four rules with the kit's values on every layout, and the rules stay open in ``signoff/pending`` as 'tool:' rows.
     - ``tests/test_spacing.py`` (each rule just inside and past its width, space and run, wide lines in either order, a notch, the first reported strip end, the kit's values, and agreement with the kit's deck where it flags), ``tests/test_layout_range.py`` (the corner plans' top cells), and ``make spacing`` for both plans in ``.ci/run``.
