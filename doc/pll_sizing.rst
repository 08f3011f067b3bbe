===================================
Sizing of the Charge Pump and Loop
===================================

1. Design
=========

The LO's PLL is a type-II charge-pump loop of third order. ``lagoon size`` sizes its charge pump and loop filter for every plan in the same run that sizes the downconverter. The pump current is tried from 10 uA upward, and the first current at which both the pump and the loop meet their targets is kept, because the filter capacitance grows with the current at a given loop. Both shipped plans size at 10 uA. Sizing runs no simulator. The pump reads the characterised current-source stacks, and the loop is placed in closed form, checked over the VCO gain range with a linear model and checked for lock with an event model. The drawn and extracted pump and filter are then locked in ngspice against a behavioural VCO and divider at every corner and at VCO gains of 1 and 6 GHz/V.

The table below gives where each part lives.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Part
     - Source
   * - Pump current, pump sizing and its predictions
     - ``lagoon/pll.py`` and ``lagoon/pump.py``
   * - Stack characterisation decks
     - ``lagoon/stacks.py``, called by ``lagoon characterise``
   * - Filter impedance (sympy), open loop, margins, placement and search
     - ``lagoon/loop.py``
   * - Event model of the loop and the lock figures
     - ``lagoon/lock.py``
   * - Schematics and layout generators
     - ``xschem/charge_pump.sch``, ``xschem/loop_filter.sch``, ``layout/charge_pump.tcl``, ``layout/loop_filter.tcl``
   * - Benches and their post step
     - ``xschem/current_match.sch``, ``xschem/lock.sch``, ``lagoon/measure.py``
   * - Extracted cells with parallel units merged
     - ``lagoon/reduce.py``, run by ``make extract``
   * - Sign-off configuration
     - ``signoff/pll.toml``

2. Charge pump
==============

2.1 Circuit
-----------

IREF is mirrored by cascoded nMOS sources into the DN stack and into a leg that feeds the pMOS reference, which is mirrored into the UP stack. Each cascode is biased by an rppd in the reference branch (a Sooch cascode), so the source devices keep their drain voltage near that of the reference while the output moves over the window. The stacks steer their current either to OUT or to a dump node through switch pairs driven by UP and UPB, DN and DNB. A follower holds the dump node (DUMP) at OUT, so the off side's current keeps flowing and no charge is shared with OUT when a switch turns on.

The follower is a two-stage amplifier in unity feedback with both an nMOS and a pMOS input pair, because neither pair alone covers the window of 0.25 to 0.75 vdd (0.27 to 0.81 V at 1.08 V, 0.33 to 0.99 V at 1.32 V). The pMOS pair MP7, MP8 (tail MP9 on PBIAS) works into the nMOS mirror MN12, MN13. The nMOS pair MN9, MN10 (tail MN11 on NBIAS) works into the pMOS diodes MP10, MP11, which MP12 and MP13 mirror into the same two nodes, so the two pairs' currents add at DRIVE. DRIVE sets the common-source nMOS MN14 against the pMOS source MP14 (on PBIAS) at DUMP, and the Miller capacitor CC (cap_cmim) runs from DRIVE to DUMP. MP14 carries twice the pump current, so MN14 can sink or source the steered pump current with its gate near the mirror's own gate voltage, which keeps the systematic offset small. The follower takes about 26 uA from VDD at vdd/2 (tt, ss and ff), no new pin and no bias of its own.

The bias devices are 1 um long against the pump's source lengths, so their widths come from ngspice runs at every corner rather than from the sources' W/L. At 10 uA the open loop has 47 to 58 dB of gain and a phase margin of 60 to 65 degrees at 13 to 29 MHz on the schematic (an AC run with the loop broken at the inverting inputs), and DUMP stays within 5 mV of OUT over the window in both switch states (Section 5).

The pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Pin
     - Function
   * - UP, UPB
     - UP asserted steers the pMOS stack into OUT; UPB is its complement
   * - DN, DNB
     - DN asserted steers the nMOS stack out of OUT; DNB is its complement
   * - OUT
     - Pump output, to VCTRL
   * - IREF
     - Reference current in, at the value in ``sizes.json`` (charge_pump.current_a)
   * - VDD, VSS
     - Supply and ground

2.2 Characterisation
--------------------

``lagoon characterise`` runs, at tt, ss (1.08 V, 125 C, rppd wcs) and ff (1.32 V, -40 C, rppd bcs), the nMOS and pMOS stacks as they are drawn (reference branch with its rppd, source, cascode and switch) at 10 uA for source W/L of 2, 4, 8 and 16 and source lengths of 1 to 16 um, with OUT swept from 0.2 to 0.8 vdd. The cascodes are W/L 64 (nMOS) and 128 (pMOS) at 1 um, and the bias drop across the rppd is 0.14 V (nMOS) and 0.10 V (pMOS). The nMOS drop was chosen from a scan of 0.05 to 0.22 V, because it sets the balance between source and cascode at the ss low edge. The kit's mismatch library gives the spread of a simple mirror pair of each geometry (200 pairs, fixed seed), and the off current of each switch kind is taken at ff and 125 C with 0.1 V across it. Every width scales with the pump current, so a stack at another current keeps its current density and its fractional errors.

2.3 Sizing rule
---------------

DN is the nMOS stack over the window. UP is the pMOS stack's output ratio times the nMOS leg, whose drain sits at the pMOS reference node. The corner-worst systematic mismatch over the window is added to the worst of 40 random samples of the devices alone (fixed seed), and the smallest source gate area for which the sum is at most 1.5 % is taken. Each sample draws the three nMOS and two pMOS sources, each with half the variance of its characterised pair, scaled with the root of the current. The cascodes, switches and follower are left out of the random part. The pump is refused where the switches' off leakage at ff and 125 C exceeds 0.1 % of the pump current.

The rule refuses the 40 um by 1 um source at 50 uA of finding R7, which is W/L 8 at 1 um at the characterised density (``tests/test_pump.py``).

3. Loop
=======

The filter is R in series with C1, both in parallel with C2. Its impedance is solved from the nodal equations with sympy and lambdified. The open loop is Icp Z(s) Kvco / (N s) with Kvco in Hz/V. Every margin is stated with the sampling delay of the phase detector, wc T_ref / 2.

The loop is placed at the design gain of 2.45 GHz/V (the geometric mean of 1 and 6 GHz/V) with its zero and pole symmetric about the crossover, which gives R, C1 and C2 in closed form for a crossover and b = C1/C2. A grid of crossovers and b is checked for a margin of at least 45.2 degrees at 21 gains from 1 to 6 GHz/V, at tt, ss and ff, and a crossover at 6 GHz/V of at most one tenth of the reference at tt. At each corner the pump current is the characterised stacks' mean of UP and DN at mid-window, and R and the capacitors take the kit's rppd and cap_cmim values of that corner (ss is about 12 % high in R and 10 % in C, which raises the crossover and costs about 6 degrees at 6 GHz/V). A filter sized at tt alone kept 45.2 degrees at tt but only 38.9 degrees at ss, so the corner check made C1 + C2 of plan a grow from 14.4 to 20.9 pF. The 0.2 degree over the target of 45 degrees keeps the filter inside the target after R and the capacitors are rounded to drawn geometry. The candidates that pass are taken in order of C1 + C2, and the first whose event model locks within 5 us at 1 and at 6 GHz/V, with the per-cycle error below 0.05 % over the last 2 us of a 20 us run, is kept. The drawn filter is then evaluated again and must meet every target.

The event model has a phase-frequency detector with a reset delay of 300 ps, the pump's UP and DN currents at tt and vdd/2, the pump's measured net charge per cycle spread over the reset pulse, the filter's exact state solution between events and the VCO and divider as a phase integrator started 3 % below the LO. Each divider edge is found by root finding on the closed-form phase, and lock time is the last edge at which the per-cycle divided frequency is more than 0.1 % off.

The pump's net charge per cycle comes from ``python3 -m lagoon.pumpcharge``, which drives the extracted charge_pump of plan a from the lock bench's phase detector with REF and DIV edges together and OUT held at vdd/2, and takes the charge into OUT over 20 reference periods after 10 of settling. A second run with DIV 4 ns late checks the sense and scale: it adds 0.7 of Icp times the delay, because the DN switch's charge sharing after a long UP pulse differs from that of coincident edges. The result is written to ``lagoon/data/pump_charge.json``, which sizing reads. With the rail-to-rail follower the pump takes -1.41 fC per cycle at tt (-1.29 fC at ss, -1.32 fC at ff). In the event model this charge is cancelled at lock by a pulse of Icp for q / Icp, so it sets the static phase offset (141 ps predicted), and the model's VCTRL gives the predicted reference spur with the bench's own measurement.

C1 and C2 are drawn as arrays of equal cap_cmim squares of at most 30 um, and R as an rppd 0.5 um wide.

4. Sizes and predicted figures
==============================

The sizes below are the output of ``lagoon size plans/a.toml`` and ``lagoon size plans/b.toml`` at commit a42603e, run on 2026-12-23. The pump's sizes do not depend on the plan, so both plans carry the same pump.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Size or figure
     - Plan a (N = 50)
     - Plan b (N = 74)
   * - Pump current (IREF)
     - 10 uA
     - 10 uA
   * - nMOS sources MN1, MN3, MN5
     - 63.98 / 16 um, 7 fingers
     - same
   * - nMOS cascodes MN2, MN4, MN6
     - 63.98 / 1 um, 7 fingers
     - same
   * - pMOS sources MP1, MP3
     - 63.98 / 4 um, 7 fingers
     - same
   * - pMOS cascodes MP2, MP4
     - 128.05 / 1 um, 13 fingers
     - same
   * - Switches MN7, MN8, MP5, MP6
     - 8 / 0.13 um
     - same
   * - Follower pairs MN9, MN10 and MP7, MP8; tails MN11, MP9
     - 4 / 0.5 um and 8 / 0.5 um; 3 / 1 um, 4.5 / 1 um
     - same
   * - Follower mirrors MP10 to MP13 and MN12, MN13; output MN14, MP14
     - 2 / 1 um and 2 / 0.5 um; 16 / 0.5 um (2 fingers), 34 / 1 um (4 fingers)
     - same
   * - Miller capacitor CC (cap_cmim)
     - 16 um square, 0.387 pF
     - same
   * - Bias rppd RBN, RBP (0.5 um wide)
     - 27.3 um (14.0 kohm), 19.42 um (10.0 kohm)
     - same
   * - Loop filter R (rppd 0.5 um wide)
     - 27.54 kohm, 53.95 um
     - 40.75 kohm, 79.98 um
   * - C1
     - 20.48 pF, 16 squares of 29.16 um
     - 13.84 pF, 11 squares of 28.91 um
   * - C2
     - 0.374 pF, one square of 15.74 um
     - 0.253 pF, one square of 12.93 um
   * - Loop filter capacitor area
     - 13,853 um2
     - 9,361 um2
   * - Crossover at 1 / 2.45 / 6 GHz/V (tt, 10 uA)
     - 0.901 / 2.108 / 4.936 MHz
     - 0.901 / 2.108 / 4.936 MHz
   * - Margin with delay at 1 / 2.45 / 6 GHz/V (tt, 10 uA)
     - 66.1 / 67.2 / 51.5 degrees
     - 66.1 / 67.2 / 51.5 degrees
   * - Least margin over 21 gains at tt, ss and ff
     - 45.27 degrees at ss, 6 GHz/V
     - 45.26 degrees at ss, 6 GHz/V
   * - Predicted lock time at 1 / 6 GHz/V
     - 1.50 / 0.34 us
     - 1.50 / 0.34 us
   * - Settled control voltage at 1 / 6 GHz/V
     - 0.600 / 0.600 V
     - 0.600 / 0.600 V
   * - Pump off leakage at ff and 125 C
     - 0.0095 % of the pump current
     - same

Both plans land on the same crossover and b, because N only scales R and the capacitors. At both plans the loop sits on the margin target of 45.2 degrees at ss and 6 GHz/V and on the crossover limit of 5 MHz at tt and 6 GHz/V (the next crossover of the grid would give 5.03 MHz), and lock does not decide the choice.

5. Measured figures
===================

The measured figures come from ``signoff run signoff/pll.toml`` and ``signoff run signoff/pll.toml -D plan=b`` on 2026-12-22 with the rail-to-rail dump follower, on the extracted charge_pump (capacitance only) with its parallel transistor units merged (Section 8). Both plans give the same figures, because the pump is the same. mismatch_pct and dump_offset_mv are taken over the window of 0.25 to 0.75 vdd, icp_error_pct at vdd/2. The predictions are those of ``sizes.json``, which come from the characterised stacks, not from the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Predicted
     - Measured
     - Limit
   * - mismatch_pct at tt / ss / ff
     - 0.41 / 0.80 / 0.47 %
     - 0.42 / 0.82 / 0.48 %
     - at most 3 %
   * - mismatch_pct, worst of 40 samples at tt
     - 1.05 %
     - 0.94 %
     - at most 3 %
   * - mismatch_pct, median of 40 samples at tt
     - 0.54 %
     - 0.47 %
     -
   * - icp_error_pct at tt / ss / ff
     - 0.43 / 0.88 / 0.46 %
     - 0.42 / 0.84 / 0.46 %
     - at most 10 %
   * - dump_offset_mv at tt / ss / ff
     -
     - 3.3 / 4.9 / 2.5 mV
     - 10 mV, a figure of the post step, not a row
   * - dump_offset_mv, median and worst of 40 samples at tt
     -
     - 5.8 mV, 18.4 mV
     -

The stretch row of 1 % is met at every corner (0.82 % at ss). The worst of 40 samples is 0.94 % (1.13 % with the five-transistor follower, whose DUMP sat 60 mV above OUT at vdd/2). The prediction and the measurement draw different samples, so only their spread can be compared. On the extracted netlist before its units were merged, the worst sample was 1.33 % and the median 0.51 %, because each unit then drew its own mismatch. The charge_pump cell is 144.9 um by 165.5 um (24,003 um2 from sign-off, against 19,871 um2 with the five-transistor follower); the follower's two rows and the capacitor's row under the sources add the height. The loop_filter cell places C1 and C2 as one array of cap_cmim squares beside R, 131.8 um by 146.8 um for plan a (19,351 um2) and 100.1 um by 128.3 um for plan b (12,839 um2), as ``make layout`` draws them at commit a42603e. Its Metal5 and TopMetal1 cover 82 % and 71 % of the cell for plan a and 90 % and 72 % for plan b, over the kit's chip-level density limits of 60 % and 70 %, which sign-off does not judge on this cell and which must be met when the PLL is placed beside the mixer.

dump_offset_mv is the largest distance of DUMP from OUT over the window and both switch states. It holds 10 mV at every corner, but over the 40 mismatch samples 10 lie above 10 mV, because the follower's pairs and mirrors are drawn small (1 to 4 um2 of gate each). The follower's devices are not in the pump's random sizing (Section 2.3).

The current match bench runs each sweep from an operating point that it finds at 0.25 vdd. With the ideal IREF that point once landed on a non-physical solution (IREF at 1e15 V, UP current 3 nA) in one mismatch sample. The post step refused that run, and the bench now sets IREF's start to 0.45 V with a nodeset, after which all 40 samples give values.

6. Lock
=======

6.1 Bench
---------

The lock bench drives the extracted charge_pump and loop_filter from a phase detector of XSPICE digital models: two d_dff clocked by the reference and the divider, cleared through a d_and whose rising delay of 300 ps keeps both pumps on in every cycle, and dac_bridge outputs with 50 ps edges from 0 to vdd into UP, UPB, DN and DNB. The VCO and divider are one integrator of the divided phase against the reference, a behavioural current into a capacitor whose voltage is in cycles, with f = f_LO + Kvco (VCTRL - vdd/2). Because the integrator holds only the difference from the reference, its value stays small and the simulator's tolerances keep it exact. The reference and divider edges are the same steep smooth step at each whole phase, fed to the phase detector through adc_bridge. Both filter nodes start at the control voltage that puts the VCO 3 % below the LO, and the transient runs 20 us with steps of at most 1/400 of the reference period and never over 50 ps: 50 ps at the shipped plans' 50 MHz, as before, and 12.5 ps at 200 MHz. The deck takes the reference from sizes.tcl and writes the step into the tran line. A behavioural source holds the VCO gain in Hz/V as a node voltage, and the deck writes it into the record beside VCTRL, so that the post step knows the gain that each run used.

The post step finds each divider edge by interpolating the divided phase between time points, and takes lock_time_us and freq_error_ppm from the per-cycle divided frequency as Section 8 of the architecture defines them. It also prints the mean VCTRL over the last 2 us and the static phase offset, the mean time of the divider edge after the reference edge over the last 2 us. These two are figures, not rows.

ref_spur_dbc is 20 log10(Kvco A / (2 f_ref)), the narrowband FM sideband at the reference offset, as Section 4 of the architecture defines it. A is the amplitude of VCTRL at the reference frequency over the whole reference periods that end the run inside its last 2 us (100 periods at 50 MHz). The post step takes VCTRL as linear between the simulator's points, removes its mean over that window and integrates its product with the complex exponential exactly over each segment, so the uneven time points need no resampling. A record shorter than 2 us, one whose steps in the window are longer than 1/16 of the reference period, one without the gain column or with a gain that is not one positive constant, and a missing or garbled record each fail with a one-line message.

The phase detector sees each edge at the first time point past it, so its edges carry up to one step (0.25 % of the reference period) of timing noise, which appears as a per-cycle error of up to about 0.05 % at 6 GHz/V after lock (``miss:bench:lock_edge_jitter``). The divided phase that the figures are taken from is interpolated and carries none of it. Before the step followed the reference, a plan at 200 MHz ran with the same 50 ps, 1 % of its period, and missed lock_time at 4 of 6 points; with 12.5 ps its schematic at 6 GHz/V locks in 0.05 us and its worst per-cycle error over the last 2 us of a 4 us run is 0.026 %. A comb of forced time points (breakpoints of a repeating pwl source, 1.25 ps apart within 125 ps of each reference edge) brought the same run to 0.001 %, but took 2.2 times as many points, and at the shipped plans' 50 MHz it would cost well over their present run time.

6.2 Results
-----------

The figures below come from ``signoff run`` of pll-a and pll-b on 2026-12-22 at commit 654c69b with the pump charge data of the next commit, with the rail-to-rail dump follower and the loop sized for its margin at every corner (Section 3), on the extracted cells with their units merged. Every lock row is met for both plans, and the reference spur row is met at every corner and gain of plan a. Plan b misses the spur row at 6 GHz/V at ss and ff by 0.01 and 0.17 dB, and pll-b ends SIGNOFF OPEN on ``pll-b:spec:ref_spur*``. The predictions are the event model's at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - a, 1 GHz/V
     - a, 6 GHz/V
     - b, 1 GHz/V
     - b, 6 GHz/V
     - Limit
     - Predicted (a and b)
   * - lock_time_us at tt / ss / ff
     - 1.88 / 1.86 / 1.68
     - 0.70 / 0.42 / 0.78
     - 1.94 / 1.92 / 1.72
     - 0.74 / 0.52 / 0.82
     - at most 10
     - 1.50 (1 GHz/V), 0.34 (6 GHz/V)
   * - freq_error_ppm at tt / ss / ff
     - 0.18 / 0.59 / 0.63
     - 0.35 / 0.39 / 0.14
     - 0.04 / 0.08 / 0.01
     - 1.03 / 0.30 / 0.79
     - at most 100
     -
   * - ref_spur_dbc at tt / ss / ff
     - -68.0 / -68.4 / -66.3
     - -52.5 / -52.9 / -50.8
     - -65.6 / -65.6 / -65.4
     - -50.0 / -50.0 / -49.8
     - at most -50
     - -62.0 and -46.5 (a), -58.6 and -43.0 (b)
   * - Static phase offset at tt / ss / ff (ps)
     - +109 / +112 / +103
     - +110 / +112 / +103
     - +126 / +120 / +143
     - +126 / +120 / +143
     -
     - +141

The current match bench of the same runs gives cp_mismatch 0.42 / 0.82 / 0.48 %, icp_error 0.42 / 0.84 / 0.46 % and dump_offset_mv 3.29 / 4.93 / 2.53 mV at tt / ss / ff for both plans, so the follower holds DUMP within 10 mV of OUT over the whole window at every corner. Over the 40 mismatch samples at tt the dump offset spreads more, with a median of 5.8 mV and a worst of 18.4 mV, which no target covers yet.

The divider edge lags the reference edge by 103 to 143 ps at lock. With the five-transistor follower, whose DUMP sat 60 mV above OUT, it led by 62 to 96 ps. The figure below is written by ``lagoon plot-lock`` from the tt runs of pll-a with the five-transistor follower and the loop sized at tt alone, and has not been drawn again.

.. image:: lock_a_tt.png

The spur was reduced in the steps below, each measured by ``signoff run`` of both plans on 2026-12-22. The loop keeps at least 45 degrees of margin with the sampling delay at every gain from 1 to 6 GHz/V in each step.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Step
     - Plan a, worst at 6 GHz/V
     - Plan b, worst at 6 GHz/V
   * - Five-transistor follower, loop sized at tt (C2 0.47 and 0.31 pF)
     - -40.4 dBc (ff)
     - -38.0 dBc (ff)
   * - Rail-to-rail follower, loop sized at tt
     - not measured by itself
     - not measured by itself
   * - Rail-to-rail follower, loop sized at every corner (C1 20.5 pF, C2 0.37 pF for plan a)
     - -50.8 dBc (ff)
     - -49.8 dBc (ff)

A larger C2 or a third pole was not tried. The margin at ss and 6 GHz/V is the binding target (45.3 degrees), and a third pole at half the reference would take about 12 degrees from it at the ss crossover of 5.4 MHz, so either needs a slower loop and more capacitance.

6.3 Event model against the bench
---------------------------------

The event model now takes the pump's measured net charge per cycle (Section 3). Against the extracted bench at tt of Section 6.2 it locks in 1.50 us at 1 GHz/V against 1.88 us (a) and 1.94 us (b), and in 0.34 us at 6 GHz/V against 0.70 and 0.74 us, each outside the 20 % that ``tests/test_lock_prediction.py`` asks (``miss:sizing:lock_time_extracted``). It settles 141 ps late, against the bench's 110 ps (a, outside 20 %, ``miss:sizing:static_offset_prediction``) and 126 ps (b, inside). Its spur at 6 GHz/V, -46.5 and -43.0 dBc, lies 6.1 and 7.0 dB above the bench's -52.5 and -50.0 dBc (``miss:sizing:spur_prediction``, 3 dB asked), so the prediction errs on the safe side. The model spreads the pump's charge evenly over the 300 ps reset pulse, while the extracted pump delivers it as edges at the switch transitions, some of whose fundamental cancels. The schematic comparison of ``tests/test_lock_ngspice.py`` (1 GHz/V held within 15 %, 6 GHz/V listed under ``miss:sizing:lock_time_fast``) was last read on the loop sized at tt alone.

The VCO and divider alone give the divided period of a fixed control voltage exactly (19.920319 ns at 1 GHz/V and 19.531250 ns at 6 GHz/V, 10 mV above vdd/2, against N / (f_LO + Kvco 0.01 V)), and a higher VCTRL gives a shorter period (``tests/test_lock_ngspice.py``).

6.4 Reference at 200 MHz
------------------------

The sweep plan at the top of the reference range (``tests/cases/plans/sweep_ref200.toml``: RF 2.7 GHz, LO 2.4 GHz, N = 12) was sized, built and extracted, and its lock deck run through ngspice at each corner and gain for 4 us rather than 20 us, in run folders outside signoff. With the 12.5 ps step every point locks, where the 50 ps step had missed lock_time at 4 of 6 points.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt, 1 GHz/V
     - ss, 1 GHz/V
     - ff, 1 GHz/V
     - tt, 6 GHz/V
     - ss, 6 GHz/V
     - ff, 6 GHz/V
   * - lock_time_us
     - 0.571
     - 0.381
     - 0.631
     - 0.066
     - 0.041
     - 0.061
   * - freq_error_ppm
     - 0.020
     - 0.108
     - 0.015
     - 0.079
     - 0.038
     - 0.004
   * - Worst per-cycle error, last 2 us (%)
     - 0.003
     - 0.002
     - 0.004
     - 0.018
     - 0.013
     - 0.035
   * - Static phase offset (ps)
     - -58
     - -44
     - -48
     - -58
     - -44
     - -48
   * - ref_spur_dbc
     - -50.6
     - -53.5
     - -48.6
     - -35.0
     - -37.9
     - -33.1

7. Checks against ngspice and hand calculations
===============================================

The table lists what is compared, at which point, and the result of the run at commit 1ac97c4.

.. list-table::
   :header-rows: 1
   :widths: 45 30 25

   * - Comparison
     - Test
     - Result
   * - Stack currents of plan a at the ss low edge and the ff high edge against a direct ngspice run, within 1 %
     - ``tests/test_pump_ngspice.py``
     - nMOS 10.0088 / 10.0087 uA at ss, 10.0529 / 10.0529 uA at ff; pMOS 10.0034 / 10.0034 uA, 9.9970 / 9.9970 uA
   * - Pump current at tt and vdd/2 against the schematic bench, within 2 %
     - ``tests/test_pump_ngspice.py``
     - 10.0430 predicted, 10.0434 uA simulated
   * - mismatch_pct at ss and ff against the schematic bench, within 0.5 points
     - ``tests/test_pump_ngspice.py``
     - 0.802 / 0.822 % at ss, 0.465 / 0.474 % at ff
   * - Off leakage against the idle pump at ff and 125 C, within a factor of 2
     - ``tests/test_pump_ngspice.py``
     - 0.0095 predicted, 0.0093 % simulated
   * - sympy filter impedance against an AC run of the loop filter schematic at 0.2, 2 and 20 MHz, within 1 % and 1 degree
     - ``tests/test_loop_ngspice.py``
     - passed
   * - Margin with the sampling delay against a hand calculation
     - ``tests/test_loop.py``
     - passed
   * - Event model against the linear closed loop, peak overshoot and its time within 10 %
     - ``tests/test_lock_model.py``
     - met at 1 GHz/V; a listed miss at 2.45 and 6 GHz/V
   * - current_match post step on known sweeps
     - ``tests/test_current_match.py``
     - passed

8. Extracted netlists with merged units
=======================================

The layout draws every matched transistor as interleaved units with dummies, 118 transistors for the 19 of the schematic. A 20 us lock transient of that netlist took about 12 minutes on one core, against under 2 minutes for the schematic, which would not fit Section 11's budget for twelve runs. ``make extract`` therefore takes signoff's own extraction of charge_pump and loop_filter (``signoff extract``) and merges each set of parallel units, those on the same gate, bulk and length between the same two nets, into one device with the widths, diffusions and fingers summed. Dummies with all four terminals on one net are dropped, and every parasitic capacitor and every other element is kept. The signoff configuration names these netlists as the cells' extracted views. A 0.5 us piece of the run took 18.7 s on one core before the merge and 3.4 s after it, so a whole run takes about 2.3 minutes.

The merged device carries its units' drain current exactly. Its gate-to-drain charge differs, because the model's fringe term is taken per finger: by 0.3 % at 16 um and 4.3 % at 1 um, which applies to the cascodes (``miss:extraction:merged_gate_charge``). The mismatch draws of a merged device are one draw for the whole device, which has the same spread as the sum of its units.

9. Limits and listed misses
===========================

A 10 MHz reference, inside the plan range, does not size (``miss:sizing:loop_reference_10mhz``). The crossover at 6 GHz/V is held to one tenth of the reference, so the crossover at 1 GHz/V is near one fiftieth of it, and lock takes about 60 reference cycles at 1 GHz/V. At 10 MHz the best candidate locks in 7.40 us against the 5 us target. With the margin held at ss and ff too, 12 MHz and 12.5 MHz fail with the message of the lock target (6.17 and 5.92 us, ``miss:sizing:loop_reference_12_5mhz``, ``tests/test_sizing_range.py``), each from ``lagoon size`` at commit a42603e.

The linear closed loop with a Pade delay overstates the event model's per-cycle overshoot by 13 % at 2.45 GHz/V and by 2.2 times at 6 GHz/V, with the peak times within 8 % (``miss:sizing:loop_linear_fast``). The event model was held to a fixed-step integration of the same equations (edges within about 4 ps), so the gap lies between the two models, not in the arithmetic.

The event model does not reproduce two figures of the review of the loop plan. The first model's loop (10 uA, 1.5 MHz, b = 30) locks in 1.76 us at 1 GHz/V, as reviewed, but in 0.54 us at 6 GHz/V against the reviewed 2.8 us. The loop of finding R20 (2 MHz, b = 30) settles in 0.40 us at 6 GHz/V, where the review found no settling after 19 us. The review's model included a transistor pump, which this event model does not. The lock bench on the extracted pump of this design locks in 0.44 to 0.54 us at 6 GHz/V and settles at every corner (Section 6.2), nearer the event model than the review.

10. Run time
============

``.ci/run`` on a fresh clone of main at commit f3ded72, held to two cores with ``taskset -c 0,1`` and an empty HOME, took 31 min 38 s and ended with exit 0, with SIGNOFF PASS for downconverter-a, downconverter-b, pll-a and pll-b and 836 tests passed and 11 listed as expected failures. The spec check of each pll run, with its six lock transients and 43 current match sweeps, took 7.0 minutes (pll-a) and 6.8 minutes (pll-b). Before the lock bench, at commit 1ac97c4, the same run took 15 min 44 s.

``lagoon size`` of a whole plan, pump and loop included, took 1.2 to 1.4 s on one core for plans a and b (``taskset`` to one core, OMP and OpenBLAS threads at one, three runs each, 2026-12-22). ``python3 scripts/size_speed.py`` printed ``size_a_s = 0.447``, ``ngspice_filter_ac_s = 0.030`` and ``size_over_ngspice = 15.0`` on the same day. Its figure for ``lagoon size`` is the best of three runs in one process, so it leaves out the imports and sympy's first use, about 0.8 s of the command's time.
