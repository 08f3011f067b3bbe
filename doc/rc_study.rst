=======================================
Filter R and C Variation Study
=======================================

1. Design
=========

The polyphase filter places its two notches around the IF so that the least image rejection over the RC spread of the locked corners is largest. The study below offsets all eight filter resistors, or all eight capacitors, by -20, -10, 0, +10 and +20 % at tt and plots the image rejection against the IF frequency from near zero to twice the IF. It repeats, with this design's numbers, the study of filter R and C variation in Section 4.9.4 of the reference thesis "Design of a 28 GHz Image Rejection Receiver".

The study is made by ``lagoon study rc --plan plans/PLAN.toml --out build/PLAN/study``, which sizes the plan and writes ``rc_study.csv`` and ``rc_study.png``. The image rejection comes from the gain and phase error of the two paths through the filter model, with the mixer source and the IF load of the sized design. CI runs the study for both plans.

2. Results
==========

The table gives the image rejection at the IF and the centre of the rejection band (the geometric mean of its two notches) for each offset. Resistor and capacitor offsets give the same image rejection, because a source and load that are equal on every phase leave it unchanged and only the RC products remain. The figures come from ``lagoon study rc`` for plans a and b, run on 2026-12-21 at the commit that adds this page.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Offset
     - Plan a at 300 MHz
     - Plan a band centre
     - Plan b at 200 MHz
     - Plan b band centre
   * - -20 %
     - 43.85 dB
     - 373.9 MHz
     - 44.13 dB
     - 248.7 MHz
   * - -10 %
     - 50.58 dB
     - 332.3 MHz
     - 50.22 dB
     - 221.0 MHz
   * - 0
     - 45.11 dB
     - 299.0 MHz
     - 45.04 dB
     - 198.7 MHz
   * - +10 %
     - 50.12 dB
     - 271.5 MHz
     - 50.18 dB
     - 181.0 MHz
   * - +20 %
     - 50.39 dB
     - 249.2 MHz
     - 50.15 dB
     - 166.1 MHz

The plot for plan a is below (``doc/rc_study_a.png``, written by the same run).

.. image:: rc_study_a.png

The filter's conversion loss at the IF moves by less than 0.15 dB over the whole range, rising with the resistors and falling with the capacitors.

3. Comparison with the reference thesis
=======================================

The band moves down in frequency when the resistors or the capacitors rise and up when they fall, in proportion to 1/(1 + offset). A fall of 20 % costs the most at the IF, 1.3 dB below the nominal figure, because an RC product of 0.8 lies just outside the corner spread (0.806 to 1.23 of nominal) for which the notches were placed, and both notches then sit above the IF. Offsets of 10 % and a rise of 20 % bring a notch closer to the IF and raise the figure to about 50 dB, so no offset in the range takes this design below 43.8 dB.

The thesis reports that a 20 % fall of the capacitors and a 10 % or 20 % fall of the resistors move its image rejection toward lower frequency, and it takes the measured shift of its receiver to come from such variation. This design agrees that R and C offsets move the rejection band in frequency and that resistors and capacitors act alike, and it disagrees on the direction: here a fall moves the band up. The thesis's figures are not in the text copy, so the axis that its statement refers to (RF, IF or image frequency) could not be read, and the cause of the difference was not found.

4. Checks
=========

Three points of the study were run in ngspice on the filter schematic, with the offsets drawn as longer resistors (heads included) or a smaller capacitor, the tool's source and the IF load, in ``tests/test_study_ngspice.py``. The nominal filter read 45.11 dB against 45.11 dB, resistors +20 % read 50.33 dB against 50.39 dB and capacitors -20 % read 44.03 dB against 43.85 dB. ``tests/test_study.py`` checks that the band centre falls as R or C rise.
