Design review
=============

The plan was broken by reading and hand calculation before any circuit was drawn, and the
plan was changed for every finding. A second review of the plan followed, whose cases are
the rows R2-1 to R2-6. Each row names the test or run that covers it. Where that test comes
with a part that is not built yet, the row says so and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - An AC-coupled transmitter that starts at its first bit in the operating point leaves the
       coupling capacitors charged, and about 360 mV of standing offset reaches the pads.
     - blocks the lane
     - Every transmitter holds zero differential through the operating point and steps into its
       pattern at t = 0. The victim's coupling is 10 nF into 100 ohm, a 1 us time constant.
     - The lane bench prints ``ctle_input_t0_mv``. ``tests/test_lane.py`` holds the stimulus
       writer's first point at zero.
   * - DR-2
     - With exactly 127 bits simulated, the first ones are lost to channel memory and demux
       latency, so 127 bits can never be compared.
     - misses a row
     - A lead-in of 32 bits, then 136 compared bits, then 40 bits for the demux latency.
     - Row ``prbs_bits``.
   * - DR-3
     - Calibration that shorts only the summer output cancels the slicer alone. The CTLE and the
       summer add about 37 mV sigma at the summer output.
     - blocks the lane under mismatch
     - Each slicer is trimmed against its whole path, with the far end idle, the input shorted at
       the termination (``cal``) and the tap off. The trims cover four times the path sigma in
       steps of 8 mV or less, and calibration runs again at the trained boost.
     - Not built yet: the offset bench and the logic. ``rx_term`` has the ``cal`` switch and
       ``rx_summer`` turns its tap off under ``cal``.
   * - DR-4
     - Mismatch drawn per instance path differs between a block bench and the lane, so trims
       found on the model cancel offsets that the lane does not have.
     - misses a row
     - Every bench that draws mismatch instantiates the blocks under their lane names inside
       ``wurrel_rx``.
     - Not built yet: the offset bench and its test on one slicer. The lane's own benches
       already instantiate ``wurrel_rx``.
   * - DR-5
     - A bench clock set to the pulse peak at the summer output samples about 30 ps late,
       because of the clock buffer and the StrongARM's integration.
     - blocks the lane
     - The lane bench measures the delay from the clock pin to the slicer's sampling instant at
       each corner and advances the bench clock by it.
     - The lane bench prints ``sample_delay_ps`` and reads its eye at the model's instant.
   * - DR-6
     - A NAND SR latch with its real load takes 23 to 38 ps at ss, so the direct tap loop needs
       91 to 100 ps against one UI of 83.3 ps.
     - blocks the lane at ss
     - The SR latch drives only the two tap pairs and one demux buffer. The budget at ss is
       34 ps for the StrongARM, 25 ps for the latch, 15 ps of tap settling and 8 ps of setup.
     - The lane bench prints ``tap_loop_delay_ps`` from a block run at each corner, from the
       bench clock edge to 90% of the tap step (60.2 ps at ss in the run the README names).
   * - DR-7
     - The vertical budget took each term off the whole eye and left out the unsettled tap.
     - misreports the stretch row
     - Every term comes off half the eye, the tap residual is added, and the design aims at a
       105 mV peak-distortion eye at ss.
     - Not built yet: the model bench and its known-answer test of the margin arithmetic.
   * - DR-8
     - A lane bench that repeated every block bench would take about 154 minutes of CI.
     - breaks CI time
     - Benches ac, offset, model and lane are separate. Per-code responses come from AC runs.
     - CI time and each bench's CPU time are recorded in the README.
   * - DR-9
     - Calibration that stops only when a slicer toggles evenly dithers under noise until the
       time-out, and flags a good part.
     - misses logic rows
     - Step while the majority sign holds, stop at the first reversal and keep the code nearer
       half. Flag only at a trim end still one-sided or at the timer.
     - Not built yet: the logic bench case with noise.
   * - DR-10
     - Sign-sign LMS on quantised codes dithers between two codes, so "every code within one
       step" is never met.
     - misses training_time
     - The boost freezes after a set count of reversals at the code it held longer, then the tap
       and the level freeze the same way.
     - Not built yet: the logic cases at each corner.
   * - DR-11
     - Slow devices with resistors and capacitors 20% low move the zero up and leave about
       10.4 dB of top boost against 11 dB.
     - misses a row at a crossing
     - The top code is sized for that crossing, which is kept as a row.
     - Row ``boost_top_ss_low_rc`` in the ac bench.
   * - R2-1
     - The trim range is sized at the trained code, but a calibration at the bottom boost code
       sees at least 2.2 times the DC gain, so about 4% of good slicers would run out of trim.
     - misses a row on good parts
     - Calibration and LMS start at the top boost code, where the DC gain is lowest. The offset
       run measures sigma and residual at the start code and at the trained code, and the trims
       are sized for the larger.
     - Not built yet: the offset bench and the logic. The rule stands in ``signoff/pending``.
   * - R2-2
     - The order of ``d[7:0]`` between the demux and the logic was undefined, so the logic could
       count each slicer's ones wrongly and scramble the word with every row passing.
     - scrambles the word
     - ``d0`` is the oldest bit, even-slicer bits are ``d0 d2 d4 d6``, and ``err`` belongs to the
       bit on ``d0``.
     - The lane bench compares ``d0`` first, so a wrong order fails ``prbs_errors_tt``. Not built
       yet: replaying the lane's ``d[7:0]`` and ``err`` into the RTL.
   * - R2-3
     - No edge or delay was defined for the 1.5 GHz capture, so a hold miss between the demux and
       the logic's capture flops would pass every row.
     - corrupts the word
     - ``rx_demux`` changes ``d`` and ``err`` on the falling edge of ``clk_1g5``, and the logic
       captures on the rising edge. The clock-to-data delay at each corner sets the flow's
       input delays.
     - The lane bench captures ``d[7:0]`` on the rising edge of ``clk_1g5`` at each corner and
       fails on any sample between the rails. Not built yet: the flow's input delays.
   * - R2-4
     - ``converged`` could be set, and training time stop, before the final calibration, so the
       firmware could read stale trims with the input still shorted.
     - misses training_time
     - ``converged`` is set only after the second calibration succeeds and ``cal`` is released,
       and training time runs to that point.
     - Not built yet: the logic. The rule stands in ``signoff/pending``.
   * - R2-5
     - An LMS loop that settles at an end code never reverses, so it never freezes and ends in an
       LMS time-out although its code is the best one.
     - misses training_time at a crossing
     - A loop held at an end code for a set number of step requests freezes there.
     - Not built yet: the logic and a case for each end. The rule stands in ``signoff/pending``.
   * - R2-6
     - Calibration did not wait for the far end to fall idle or to resume, so live data could
       stop a trim search at a wrong code with no flag.
     - wrong trims with no flag
     - The sequencer drives the idle request and waits a programmable time after asserting and
       after releasing it. The harness's link partner answers with a delay both ways.
     - Not built yet: the logic. The rule stands in ``signoff/pending``.
