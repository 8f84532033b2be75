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
     - The ``offset`` bench at every corner: 20 seeds, each slicer's whole path from the
       termination with ``cal`` closed, the tap off and the level at zero, the trims found by
       ``wurrel_train`` on the model of each sample, and the residual on transistors with those
       trims (``offset_residual_mv``). Every ``*_normal`` case of the logic bench checks the
       three trims against its table's offsets. The ``*_ctle_offset`` cases at tt, ss and ff give
       every path one CTLE input offset scaled by the DC gain of each code, so that trims found at
       code 15 miss at the trained boost by 5 to 7 codes, and check the trims after the second
       calibration.
   * - DR-4
     - Mismatch drawn per instance path differs between a block bench and the lane, so trims
       found on the model cancel offsets that the lane does not have.
     - misses a row
     - Every bench that draws mismatch instantiates the blocks under their lane names inside
       ``wurrel_rx``.
     - The offset bench lists every device's draw from the whole ``wurrel_rx`` as the lane deck
       places it and sets those draws by name in its front-end and slicer decks. It prints
       ``draw_mismatches``, which must be 0, and
       ``tests/test_offsets.py::test_one_seed_draws_the_same_slicer_in_the_offset_decks_and_in_the_lane``
       checks the 136 devices of ``xslice_e`` at one seed and tells two seeds apart.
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
       bench clock edge to 90% of the tap step (77.7 ps at ss in the run the README names, which
       leaves less than the 8 ps of setup in the budget).
   * - DR-7
     - The vertical budget took each term off the whole eye and left out the unsettled tap.
     - misreports the stretch row
     - Every term comes off half the eye, the tap residual is added, and the design aims at a
       105 mV peak-distortion eye at ss.
     - ``tests/test_link.py`` (``test_margin_*``) holds the arithmetic to a known answer, and the
       model bench prints ``pd_margin_mv`` at every corner.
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
     - The ``*_cal_dither`` cases of the logic bench, at each corner's table, with noise larger
       than a trim step. A scratch copy of the first RTL with the old rule (stop only at an even split) ended
       all three in a calibration time-out.
   * - DR-10
     - Sign-sign LMS on quantised codes dithers between two codes, so "every code within one
       step" is never met.
     - misses training_time
     - The boost freezes after a set count of reversals at the code it held longer, then the tap
       and the level freeze the same way.
     - The ``*_normal`` cases of the logic bench converge and hold their codes at each corner,
       and the model bench trains to converged at tt, ss and ff.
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
     - The logic calibrates first at boost code 15 and again at the trained code; the harness
       prints ``cal1_boost`` and the cases check it. The offset bench prints
       ``offset_sigma_start_mv`` and ``offset_sigma_trained_mv`` and the trims' reach against
       four times the larger (``trim_cover_ratio``).
   * - R2-2
     - The order of ``d[7:0]`` between the demux and the logic was undefined, so the logic could
       count each slicer's ones wrongly and scramble the word with every row passing.
     - scrambles the word
     - ``d0`` is the oldest bit, even-slicer bits are ``d0 d2 d4 d6``, and ``err`` belongs to the
       bit on ``d0``.
     - The lane bench replays its captured ``d[7:0]`` and ``err`` into ``wurrel_dig`` under
       Verilator (``wurrel_replay``) and counts ``bit_errors`` on the 32-bit words it assembles.
       ``tests/test_replay.py`` holds the order of the words to a known pattern.
   * - R2-3
     - No edge or delay was defined for the 1.5 GHz capture, so a hold miss between the demux and
       the logic's capture flops would pass every row.
     - corrupts the word
     - ``rx_demux`` changes ``d`` and ``err`` on the falling edge of ``clk_1g5``, and the logic
       captures on the rising edge. The clock-to-data delay at each corner sets the flow's
       input delays.
     - The lane bench captures ``d[7:0]`` on the rising edge of ``clk_1g5`` at each corner and
       fails on any sample between the rails. The ``demux`` bench measures every output's delay
       from the falling edge of ``clk_1g5`` at each corner, and the rows
       ``demux_sdc_min_margin`` and ``demux_sdc_max_margin`` of ``signoff/wurrel.toml`` hold the
       flow's input delays (``flow/wurrel_dig/demux_delays.sdc``, written by
       ``make demux-delays``) around them. The ``flow`` bench times them at slow and fast.
   * - R2-4
     - ``converged`` could be set, and training time stop, before the final calibration, so the
       firmware could read stale trims with the input still shorted.
     - misses training_time
     - ``converged`` is set only after the second calibration succeeds and ``cal`` is released,
       and training time runs to that point.
     - Every converging case of the logic bench checks ``cal_passes``, ``cal_at_converged`` and
       ``idle_at_converged``. A scratch copy of the first RTL that set converged before the second calibration
       was caught by ``idle_at_converged``.
   * - R2-5
     - An LMS loop that settles at an end code never reverses, so it never freezes and ends in an
       LMS time-out although its code is the best one.
     - misses training_time at a crossing
     - A loop held at an end code for a set number of step requests freezes there.
     - The ``*_boost_top``, ``*_boost_bottom``, ``*_tap_top``, ``*_tap_bottom``, ``*_level_top`` and
       ``*_level_bottom`` cases at each corner. A scratch copy of the first RTL without the end-hold freeze ended
       all six end-code cases in an LMS time-out.
   * - R2-6
     - Calibration did not wait for the far end to fall idle or to resume, so live data could
       stop a trim search at a wrong code with no flag.
     - wrong trims with no flag
     - The sequencer drives the idle request and waits a programmable time after asserting and
       after releasing it. The harness's link partner answers with a delay both ways.
     - The ``*_slow_partner`` cases, whose partner takes 0.9 of each wait, and the harness's
       ``cal_bits_live`` and ``steps_while_idle`` counts.

Review of the plan for training, mismatch and the flow
------------------------------------------------------

These rows were found in the plan before the logic and the model bench were built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RB-1
     - With the model, offset and flow benches and four faults added, CI would need at least
       180 CPU minutes at the first lane's cost of 5.5 CPU seconds a bit.
     - breaks CI time
     - A ledger of measured CPU minutes of each bench at each corner. The clock-to-sample search
       runs in the lane alone, in one ngspice session. The lane simulates 200 bits, not 240.
     - Every bench prints ``cpu_minutes``, and the README's ledger takes them from the CI run it
       names. The offset bench takes the path offsets from operating points of the front end with
       each sample's draws and checks each found trim with one bracket, the three slicers in one
       session, and prints its CPU split. The lane's independent runs go at once, one ngspice
       process each. The flow bench alone takes about 44 CPU minutes, so its planted fault, which
       reruns it, runs under ``signoff run --release`` and not in CI (``fault_flow_release_only``
       in ``signoff/pending``).
   * - RB-2
     - On the victim's own bit grid the aggressors' far-end crosstalk passes through zero near
       t*, so the lane never meets the alignment that the model's worst case assumes.
     - passes dishonestly
     - The lane runs each aggressor at the delay within one UI that the model finds worst for the
       lane's own victim pattern, and the model's eye on the lane's bits uses the same delays.
     - The lane bench prints ``aggressor1_delay_ps`` and ``aggressor2_delay_ps`` from
       ``python -m model.lane aggressor-delay``; ``tests/test_link.py`` holds the pick to unequal
       eyes in both orders.
   * - RB-3
     - Training freezes every loop within counts that the logic sets, so a circuit slip that moves
       the codes leaves ``training_time`` met.
     - leaves a requirement unbuilt
     - A training that ends without converged or with a time-out prints a ``training_time_us`` no
       lower than its time-out, past 100 us, and the bench exits 0.
     - ``model/train.py`` refuses a failed training reported inside the limit, and
       ``tests/test_train.py`` holds it. The model bench trains on the front end's own offsets
       without mismatch (``systematic_offset_*_mv``), so a one-sided slip in the front end
       reaches calibration. The planted fault ``summer_pair_flavour`` (one input device of the
       summer of another threshold flavour) ends calibration in a time-out and fails
       ``training_time`` at tt, ss and ff.
   * - RB-4
     - A miss at a crossing or at doubled wire loads cannot stay as a pending row that is met at
       the locked corners.
     - passes dishonestly
     - Such misses are listed under keys with no colon that name them.
     - The datasheet's crossed-corner and doubled-load tables, from ``make crossed`` and
       ``make wire2`` (``scripts/corners.tcl``), and the keys with no colon in
       ``signoff/pending`` that name each miss there.
   * - RB-5
     - A level full scale of 1.2 times the largest main cursor is nearly out of reach, and the tap
       and boost loops keep their sign for any level inside the spread of the sampled ones.
     - wastes design time
     - The level stays six bits. The model bench prints the share of ``err`` ones at the trained
       level, which must lie between 0.2 and 0.8.
     - The model bench prints ``err_share_at_level`` at every corner (0.57, 0.41 and 0.50 at tt,
       ss and ff in the CI run the README names).

Review of the first lane
------------------------

These rows were found by reading the first lane's decks and the figures of its CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1-1
     - The lane's AC deck wired a copy of the receiver less the demux, so the model took its
       pulses from a netlist that the lane never runs.
     - model off the product
     - The AC runs on ``wurrel_rx`` itself, with 100 Mohm from every node to ground, source
       stepping first, and 100 Mohm pulls that start the SR latches in one state. The copy is
       deleted.
     - The lane and model benches at every corner. At tt on the first lane's blocks the top boost
       at the summer output moved from 14.30 to 14.23 dB and the main cursor from 178.7 to
       178.0 mV.
   * - L1-2
     - The slicers kicked back about 46 mV into the summer output at the sampling instant, a
       quarter of the tt eye, which the model did not know.
     - eye and model agreement
     - A dummy device on each slicer input, switched by the slicer clock through 1 kohm, returns
       the charge that the input pair draws.
     - The model bench prints the dip (``kickback_*``) at every corner: 46 mV before and 9 mV
       after at tt for 150 mV of input.
   * - L1-3
     - The error slicer's level reached 164 to 183 mV against a main cursor of 179 mV, so the
       level loop could end at its top code.
     - wrong sign of the LMS error
     - The level stays six bits. After the kickback repair the level units are slvt and reach
       229 to 254 mV over the corners.
     - The model bench's slicer-step run prints the level's full scale, and
       ``err_share_at_level`` lies between 0.2 and 0.8 at every corner.
   * - L1-4
     - CI took 29 to 37 minutes, almost all of it the lane, before any bench of the training
       existed.
     - breaks CI time
     - The clock-to-sample search runs in one ngspice session on the front end, clock buffer and
       two slicers. The lead-in (16 bits) comes from the victim pulse's settling (12 UI at ss)
       and the tail (24 bits) from the demux latency (14.7 UI).
     - The README's ledger.
   * - L1-5
     - The model read ngspice's AC output in three places and wrote its own mixed-mode algebra.
     - repeated code
     - ``model/acdata.py`` is the one reader. The channel's figures come from a scikit-rf network
       of the channel's AC run, also written as ``channel.s4p`` in the run folder.
     - ``tests/test_acdata.py`` and ``tests/test_channel.py``; the ac bench's channel figures
       are unchanged (16.24 dB and 24.75 dB).

Findings of the mismatch and corner runs
----------------------------------------

These rows were found by the offset bench, the lane on a mismatch sample and the crossed-corner
runs. The fixes stay inside the blocks and benches of the plan, whose blocks, ports and budgets
are unchanged, so no new review of the plan was held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M-1
     - A slicer's trim gain spreads from 0.70 to 1.37 of nominal with its own draws, so trims
       found on a model with the nominal trim steps left up to 24 mV of residual.
     - misses a row
     - The offset bench measures each sample's trim gain with its own threshold, in one session,
       and trains each sample on its own trim rows. The lane does the same for its sample.
     - ``offset_residual_mv`` and ``trim_gain_min``/``trim_gain_max`` of the offset bench. The
       miss left at ss stands in ``signoff/pending``.
   * - M-2
     - The trims reached 131 to 152 mV against four times the path sigma (154 to 181 mV), with
       steps as uneven as 1.25 times the mean, because their weight fell by a fifth from ss to ff.
     - misses a requirement of the plan
     - The trim units' gates sit on a divider from vdd, which evens the weight over the corners.
     - The model bench's slicer-step figures (``trim_*_top_mv``, ``trim_*_step_max_mv``) and the
       offset bench's ``trim_cover_ratio``.
   * - M-3
     - The tap DAC's units in weak inversion made it non-monotonic on 12 to 13 of 20 seeds.
     - wrong sign of the tap step
     - Switched resistors set each bit's current. The DAC now compresses its top codes, so the
       tap step is measured at every code.
     - ``tap_monotonic_samples`` and ``tap_dnl_min_lsb`` of the offset bench, and the model
       bench's tap table of 64 codes.
   * - M-4
     - Under mismatch the lane's eye pooled both half-rate paths, whose offsets differ, although
       each slicer is trimmed against its own path.
     - misses a row dishonestly
     - The eye is each path's own eye, the smaller of the two.
     - ``tests/test_measure.py::test_eye_scan_judges_each_path_on_its_own`` and the lane bench's
       ``eye_height_mv`` against ``model_eye_mv``.
   * - M-5
     - The front end's boost lay below 1 GHz, over the channel's own low-frequency droop, and
       left a long negative tail that closed the ss eye to 41 mV.
     - closes the ss margin
     - The degeneration zero moves from 0.4 to 0.8 GHz in both stages.
     - The model bench's ``pd_margin_mv`` at ss and the ``ac`` bench's boost rows.

Review of the landed receiver
-----------------------------

Once every row of the specification was met, the landed blocks, benches, logic, firmware, harness
and flow were read again as a receiver designer and a logic verification engineer would read
them, with a few small runs of the error slicer alone and of the logic under Icarus and
Verilator. The rows RL-1 to RL-10 are those findings, and RC-5 comes from the review of the plan
for the second tap and the clock recovery. Where the repair did not land, the row says so and the
case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RL-1
     - The error slicer at ss with wire 2 and trim -31 moves its threshold by about 3 mV with its
       previous decision, which stops the slicer-step search of ``make wire2`` at ss.
     - misses a row at wire 2, biases LMS
     - The drains and regeneration nodes did not recover between decisions, and the data
       slicer's latch pull-ups kept a gate charge that depended on the stored bit. Both slicers
       have slvt precharge and clocked equalisers across the regeneration nodes (the error slicer
       also across its drains), the data slicer a two-fin rvt capacitor from each output to the
       opposite latch node, and both a larger latch to keep the tap loop within 70 ps. The memory
       is 0.42, 0.37 and 0.27 mV at tt, ss and ff, and 0.30 mV at ss with wire 2 (slicer bench on
       the slicer branch, 84ab3e2).
     - Row ``slicer_memory`` (slicer bench, every corner), and ``make wire2`` at ss.
   * - RL-2
     - Trim gates behind two one-fin pass gates settle over several ns, while the threshold
       decks read two or three decisions after the operating point.
     - passes dishonestly
     - A divider 20 times stiffer with wide pass gates and 100 fF on the reference, and every
       threshold deck reads its probes after four warm-up decisions. Two reads 30 decisions apart
       at trim -31 move by at most 0.04 mV at any corner (slicer bench, 84ab3e2).
     - Row ``trim_settling`` (slicer bench, every corner).
   * - RL-3
     - The CTLE's first stage at ss runs its tail near triode, so the large-signal limit falls
       to 204 mV against 299 mV at tt, and the summer output swings off-centre under the path
       offset.
     - shrinks the ss margin
     - Not landed. Halving the CTLE's tail resistors with twice the tail fins raised the limit at
       ss to 250 mV, but tt rose with it (ratio 0.69 against 0.68), and the path offset grew until
       the worst residual after trim reached 15.4 mV at tt, so the CTLE stays as landed. The
       summer's linear range does not yet carry the eye plus four sigma of path offset.
     - ``limit_ratio`` and ``summer_range`` in ``signoff/pending``, with the attempts in
       ``doc/failures.rst``; the model bench prints ``pulse_limit_mv`` at every corner.
   * - RL-4
     - The calibration short passes 70 to 81% of the signal, so calibration relies on the far
       end being idle and a neighbour's crosstalk reaches the slicers.
     - biases calibration in a real link
     - A PMOS short at the pads, sized to pass at most a tenth of the signal at every corner
       (RV-5).
     - Rows ``cal_leak`` (model) and ``return_loss`` (ac).
   * - RL-5
     - The tap-1 loop at ss takes 77.7 ps of the 83.3 ps UI.
     - the tap is unsettled at t* at ss
     - The summer runs at 600 ohm with 2.5 times the current, a 40-fin input pair and an slvt tap
       pair. The lane prints the settled share at t*, and the model's unsettled-tap term and the
       harness take it from the tap-loop run.
     - Row ``tap1_loop_ss`` (lane) and the model bench's ``budget_tap_settled``.
   * - RL-6
     - A level pinned at its top starves the tap and boost loops, and STATUS still reports
       converged with the reset codes.
     - passes dishonestly
     - STATUS bit 14 (stuck) for a tap or boost frozen starved, or a level frozen at an end, and
       converged withheld while it is set. A tap or boost at an end code is still a trained code.
     - The ``*_level_top`` and ``*_level_bottom`` cases of the logic bench, which expect stuck.
   * - RL-7
     - A write of the loop limits during calibration lets a count run on to its 16-bit wrap.
     - false time-out
     - Every window and block count ends at its limit or beyond.
     - The ``*_limit_write`` cases of the logic bench.
   * - RL-8
     - A partner that goes idle late leaves calibration on live data with converged and no flag.
     - misses offset_residual in a real link
     - An idle check after each calibration with the error slicer trimmed and the tap at code 0,
       one window at level code 16 that must see no err one and one window 12 trim codes below
       zero that must see no err zero. A live check clears the trims, and a calibration time-out
       before a clean check sets STATUS bit 15 (no_idle). A check above zero alone was read
       quiet by a live line once a calibration on it had carried the error trim up by 9 codes.
     - The ``*_slow_partner``, ``*_partner_past_wait`` and ``*_late_partner`` cases of the logic
       bench.
   * - RL-9
     - The harness returns decisions on the next edge and applies the whole tap at once, so a
       settle count below the lane's latency still converges.
     - hides a latency bug
     - The harness holds each capture for the decision latency and each code for the code
       latency, and scales tap 1 by its settled share. The model tables take the decision
       latency and the logic's part of the code path as budgets, and add the slowest code step
       of the model bench's own run at each corner.
     - The ``*_settle_short`` cases of the logic bench, which expect ``stale_words`` above zero.
       The demux bench's ``decision_latency`` row and the flow bench's ``code_path`` row hold
       the budgets, and the model bench's code-step run gives the rest at every corner.
   * - RL-10
     - START while busy is dropped, and START with SOFT_RESET only stops the sequencer.
     - restart refused
     - START restarts from the top in any step.
     - The ``*_restart`` cases of the logic bench.
   * - RC-5
     - CI with three planted faults already took 30.7 minutes and 172 CPU minutes, and the lane
       will grow by about half.
     - breaks CI time
     - The lane's transmitters and clocks are functions of time under KLU with a 3 ps ceiling,
       and it finds its latency on the compared bits (168 bits rather than 200). The pulse run
       and the offset bench's threshold rounds go straight to source stepping. The flow runs
       every step but detailed routing on one thread, leaves M2 to pin access and writes no
       per-step reports. CI with all four planted faults took 25.1 minutes and 129.2 CPU minutes
       (fresh-clone run of ``0944f7d``). The flow still costs 23.3 CPU minutes against its own
       row of 15.
     - Rows ``lane_cpu`` and ``flow_cpu``, the layout fault in CI, and the README's CPU ledger;
       ``flow_cpu`` stands in ``signoff/pending``.

Review of the repairs
---------------------

Before the repairs were built, the plan for them was read by a review that had no part in it,
given the specification, the architecture and the planned change. It worked by reading and hand
calculation, with figures taken from the landed decks, and simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The memory at the trim's end sits on the unit gates, which recover through the 8.2 kohm
       divider (about 1.3 ns at a 6-bit code), whatever the pass gates.
     - misses the memory row
     - Partly right. Probing every node at ss with wire 2 showed the unit gates within 0.3 mV
       after a 1 and after a 0, so the gates only drifted (RL-2). The memory sat on the drains,
       the regeneration nodes and the data slicer's latch pull-ups (RL-1).
     - Rows ``slicer_memory`` and ``trim_settling``.
   * - RV-2
     - A 6-bit trim magnitude cannot show every step within 7 mV at a gain of 1.38 while the
       weakest sample reaches four sigma, and one gain per sample hides the carry steps.
     - misses the trim resolution
     - A 6-bit magnitude on a seventh pin (``4f19ba7``): the data slicers keep 32 trim fins a
       drain, each bit on its own source resistor with a half-unit bit 0, and step at most 4.78
       mV over 259 to 266 mV; the error slicer steps 7.13 mV at its 31 to 32 carry at ss. On the
       offset bench's seeds the largest step with a sample's own gain is 5.4 to 8.2 mV, and on
       seeds 501 to 520 the worst residual is 15.0 mV at tt, where the model's trim rows, probed
       at a few codes, miss the small bits' weights. The carry and the model's probes are not
       mended yet.
     - ``trim_spread_samples`` and ``fresh_seed_residual`` in ``signoff/pending``;
       ``make offset-fresh`` and its page.
   * - RV-3
     - The slicer-step writer carries five magnitude bits, so a wider trim would be written
       silently short.
     - wrong trims, no flag
     - The step writer carries the six magnitude bits of the widened trims and refuses codes past
       -63 and +63.
     - ``tests/test_slicer.py`` and ``tests/test_lane.py`` (a trim past its pins is refused).
   * - RV-4
     - With the summer's gain and common mode kept, its linear range cannot carry the main cursor
       plus four sigma of path offset.
     - compressed eyes
     - Not mended: 209 mV of 1 dB swing at ss against 319 mV needed. An offset trim ahead of the
       summer is the remaining cure.
     - ``summer_range`` in ``signoff/pending``.
   * - RV-5
     - A short passing 10% leaves the return loss no margin.
     - binding row with no margin
     - 2496 fins in 64-fin devices: -10.09 dB and a 0.097 leak at ss, read at 6 GHz itself (CI
       of ``7cd2563``).
     - Rows ``cal_leak`` and ``return_loss``.
   * - RV-6
     - Half the load resistance doubles the tap current that the latch must steer.
     - misses 70 ps
     - The tap pair is slvt of the same eight fins, and the loop measured 68.2 ps at ss.
     - Row ``tap1_loop_ss``.
   * - RV-7
     - ngspice refuses ``.noise`` under KLU, and the noise run leaves out the slicers.
     - run fails, budget optimistic
     - The noise deck uses the default solver. The slicers' own noise is not added yet.
     - The model bench's ``noise_mv`` at every corner.
   * - RV-8
     - Withholding converged for a loop pressed against an end code fails every end-code case
       and training at ss with R and C 20% low.
     - fails the logic bench
     - Stuck is set only for a loop frozen starved or a level at an end. A tap or boost at an end
       code still converges.
     - The ``*_boost_top``, ``*_boost_bottom`` and ``*_tap_bottom`` cases of the logic bench.
   * - RV-9
     - An idle check before the error slicer is trimmed flags good parts with large offsets and
       lets live data pass at a low main cursor.
     - false flags, missed live data
     - The check follows each calibration, with the error slicer trimmed, at level code 16 and
       then 24 trim codes below zero (12 on the 6-bit trims).
     - The ``*_offset_beyond_trim`` and late-partner cases of the logic bench.
   * - RV-10
     - CI's last run failed on wall time, not CPU, and the checks run in series.
     - breaks CI time
     - Both are kept in the ledger from each CI run.
     - ``ci_wall_budget`` in ``signoff/pending`` while it is missed.

Review of the front-end offset trim plan
----------------------------------------

The plan "Front-end offset trim: the plan, not built" was read by a review that had no part in it,
given only the specification, the architecture and the plan. It worked by reading and hand
calculation and ran nothing; where a finding rests on its own estimate of a device, the finding says
so. It found the trim's place sound (only a correction ahead of the summer pair gives its swing
back) and the plan not sound to build as it stands. Nothing of the plan is built, so no row below
has a fix in the design yet: each fix is what the plan must take before it is built, and the pending
row summer_range stays open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FT-1
     - The DAC has one binary-weighted current cell for each bit, in offset binary. Under the
       project's model each cell is one instance with its own 15 mV draw, whatever its fin count. A
       sink with 100 to 150 mV of overdrive under a 0.49 V common mode at ss moves 10 to 30% per
       cell, not the 1% the plan states. At the major carry, between two's complement -1 and 0 where
       every walk starts, the step error has a sigma of 2 x sqrt(32²+16²+8²+4²+2²+1²) x e = 73e
       units against a nominal 2 units. At e = 10% that is 3.7 LSB. About 40% of paths then step
       backwards at the carry, and about 60% step by more than 2 LSB (over 12 mV at the summer
       output at ff) against fe_step_max of 7 mV. A walk that stops across such a step leaves up to
       half of it in the summer.
     - Misses a row (fe_step_max), biases calibration
     - Build each weight from unit instances so that the weights average, thermometer-code the upper
       bits so that no carry swaps more than a few units, and degenerate the units with ideal
       resistors. Derive the step limit from the summer headroom budget rather than borrowing the
       slicers' 7 mV, because the nominal ff step of 6.3 mV leaves only 11% of room.
     - Offset bench prints each sample's 63-code table on transistors at every corner, with
       fe_step_max and the count of backward steps. A logic case walks a non-monotonic table.
   * - FT-2
     - With the tap off the summer outputs sit 0.16 V under vdd at tt (0.540 V), so I_tail x RL is
       about 0.32 V. When muted, each 1 kohm branch carries I_tail/2. To hold the tail node at its
       working voltage the switch may drop only a few tens of mV, which needs Ron under about 0.2
       RL. With its source near the tail node the switch has about 0.5 V of gate drive, where we
       estimate several kohm per fin. It therefore needs tens of fins, as many as the summer's own
       pair. Its junction sits behind 1 kohm with a time constant of a few ps against the loop's 6.5
       ps, so the output sees most of it, not 0.3 to 0.45 fF, and at 1 ps per fF the loop passes 70
       ps. A small switch instead leaves a muted differential with a sigma of about 13.6 mV x
       Ron/R_branch (6% Ron sigma per switch), which goes straight into step 1.
     - Misses a row (tap1_loop_ss), biases calibration
     - Size the switch against both limits and simulate the branch before build. Returning each
       branch to vss with the summer tail off gives the switch full gate drive and a larger branch
       resistance, which roughly halves both the fin count and the muted differential. mute_cm_shift
       then checks how the common mode tracks.
     - R5 deck with the branch drawn and counted at full value. Offset bench reads the muted
       differential over the samples (FT-4).
   * - FT-3
     - R3 compared the split stage without the DAC and without the gate pull-down, and as we read it
       with the divider still in. Each copy's output is now 506 ohm per side and also carries six
       steering drains and a pull-down. To turn the summer pair off the pull-down must sink several
       hundred uA against those loads, or about 1.4 mA per side if it pulls to vss as written. Both
       lower the copy's output pole, which sets boost_top_db at ss (at least 11 dB). The DAC's mean
       of 102.5 uA per side at 506 ohm also drops about twice what 106 uA dropped at 253 ohm. Unless
       the bias is reset, the summer input common mode falls by about 25 mV, and headroom is what
       sank the other cure.
     - Misses a row at risk (boost_top_db, summer headroom)
     - Rerun R3 on the circuit as proposed, at trim code 0 and both ends, with wire 1 and 2, and
       print the summer input common mode at each corner. Pull the gates only far enough to turn the
       pair off. Set the DAC mean or the copy's loads so that the common mode holds.
     - ac bench boost rows at both trim ends, the doubled-wire study, and a printed summer input
       common mode.
   * - FT-4
     - mute_offset and fe_monotonic sit in the ac bench, which draws no mismatch. With ideal
       resistors and no draw the muted outputs match and the DAC steps are equal by symmetry. Both
       rows read 0 whatever the sizing, although the faults they should catch (FT-1, FT-2) come only
       from the draw. Read honestly as the worst of 20 samples, a 0.5 mV limit would need Ron under
       2% of the branch.
     - Passes dishonestly
     - Move both rows to the offset bench over the samples and print the worst. Set the mute_offset
       limit from the residual budget together with the switch size.
     - Offset bench.
   * - FT-5
     - Each pass runs the idle check after its first walk. If that walk is the muted one, the check
       runs with the line cut off. A far end that is still sending then passes the check, and steps
       2 and 3 walk on live data and keep their codes.
     - Biases calibration
     - Run the check with mute off after the first full set of three walks, then repeat the set from
       the codes found. Write this order into the sequencer.
     - A logic case with the far end live through the first set, which must return to zero codes.
       The harness couples the line to the slicers only while mute is off.
   * - FT-6
     - The walks run with the tap off, where the summer output sits at 0.540 V at tt. The trained
       tap moves it to 0.522 V (code 9), and the offset bench finds and reads the trims at 0.507 V
       (code 21). By R6 a code moves the threshold about a fifth less for each 30 mV more common
       mode, so at code 9 the trims act about 12% harder than when they were walked. The error
       slicer's worst of 20 samples cancels about 2.1 x 26.5 = 56 mV. Up to 6.7 mV of error, plus up
       to 3.5 mV of quantisation at a 7 mV step, then reaches the 10 mV of the specification's
       residual row, and the bench never sees it.
     - Passes dishonestly (binding residual row)
     - Have the offset bench find each trim at the tap-off common mode and read the residual at the
       trained tap's common mode, and give the harness the same slope. If the row then misses, scale
       the slicer codes after LMS by the per-corner ratio of trim gain between the two common modes,
       or take the finer slicer step.
     - Offset bench offset_residual_mv, model bench.
   * - FT-7
     - Each copy has half the devices and twice the resistances at the same gain, so its output
       noise power is twice that of the shared stage. The sinks add the channel noise of 205 uA
       directly at the summer input. That is several times the current noise of the divider they
       replace (gm near 2 mS per side, against 1/(4.7 kohm)). The plan runs no noise analysis, and
       the model keeps 1.5 mV. If stage 2 gives half of today's noise power, the sigma becomes 1.84
       mV and 7 sigma takes 2.4 mV more off each half eye.
     - Misleads (model noise, rate estimate, pd_margin)
     - A .noise run of pads, CTLE and summer, with the split and the DAC, at each corner. Its result
       feeds the model's stated noise and the half-eye budget.
     - ac bench noise figure, model bench noise statement.
   * - FT-8
     - The two copies take their own tail and pair mismatch. A tail with 150 to 200 mV of overdrive
       moves 15 to 20% for a 15 mV draw. The paths' 6 GHz gain, where Cs bypasses Rs, therefore
       differs by roughly 10 to 14% sigma, on top of the summers' own spread. Boost, tap and level
       are trained on the even path alone, where the error slicer is. The odd path therefore runs
       with h1 mis-cancelled by about that share, about 3 mV at the ss h1 of 30 mV, and no budget
       line holds it. The model builds one front-end transfer for both paths.
     - Biases training (odd path)
     - Degenerate the copies' tails with ideal resistors. Measure each path's 6 GHz gain and h1 over
       the samples, model the two paths separately, and give the odd path's mis-cancelled tap a
       budget line.
     - Offset bench prints the even-to-odd gain ratio per sample. Lane at its mismatch sample. Model
       eye per path.
   * - FT-9
     - The architecture gives today's tap-1 loop as 78 ps to 90% at ss, and the plan's R5 gives 68.5
       ps against a 70 ps row. At 1 ps per fF, the 1 ps the plan leaves is about 1 fF per summer
       output. That 1 fF must hold the second tap's drain pair on both outputs and the edge slicers'
       input pair and kickback, which gives the odd output as much slicer load as the error slicer
       gives the even one. No item is counted in fF, and FT-2 may take the whole room.
     - Blocks later work (tap1_loop_ss when tap 2 and the edge slicers land)
     - Reconcile the two figures on one reference. Keep a capacitance ledger per summer output that
       lists today's items, the mute branch, tap 2 and the edge slicer, and show the sum within 70
       ps before build, or lower RL x CL now.
     - R5 deck with the drawn items, tap1_loop_ss.
   * - FT-10
     - The reach covers four sigma only from code 7 at tt, 4 at ss and 8 at ff. At code 0 at tt the
       worse path's 59 mV rms is 32.9 mV at the summer input. There 102 mV is 3.1 sigma, and about
       0.2% of paths would flag a time-out although they fit at the trained code. The plan does not
       name the boost code of the first pass. The two-tap mode picks the boost by scan, code 6 at ss
       and not yet known at tt and ff.
     - Spurious time-out
     - Run the first pass at the top boost code, where the offset is smallest, and state it. Check
       the reach at the two-tap codes when that mode is planned.
     - A logic case whose offset fits at the top code but not at code 0, which must converge.
   * - FT-11
     - A pass now holds a muted walk of up to 16 codes and a front-end walk of up to 32 before the
       slicer walk, about 10.6 us more at 0.22 us per code. If the calibration time-out in LIMITS is
       kept as it is, a legal sample near the reach can flag. The training time row comes from the
       lane's one mismatch sample, whose walks are short, so it hides the worst case, which we count
       at about 35 us.
     - Spurious time-out, training row measured on a benign case
     - Recompute the calibration time-out from the longest legal pass, with margin. Add logic cases
       one code inside the front-end reach in both signs, which must converge, and one outside,
       which must flag. Have the model bench also train a sample at the edge of the reach and print
       its time.
     - Logic bench, model bench training_time_us.
   * - FT-12
     - summer_headroom subtracts four sigma of the post-trim offset linearly from the centred swing.
       R2 shows that the swing read at the offset is lower, which allows a sigma of 13.8 against
       15.7 mV at tt, 18.7 against 21.2 mV at ss and 28.2 against 31.1 mV at ff. A sigma over 20
       samples also hides a single sample left off-centre by a large step (FT-1). The main cursor
       leaves out the h1 that the pair carries before the tap subtracts it.
     - Passes dishonestly
     - Read each sample's swing from its own DC sweep at its residual, which the bench already runs,
       and take the worst sample. State whether the swing must also carry h1.
     - Offset bench summer_headroom.
   * - FT-13
     - summer_headroom replaces the listed summer_range. A locked limit is never revised, and a row
       shown out of reach by analysis and three recorded attempts stays printed as unmet with its
       best figure. The needs the plan quotes for the other cure (303 to 349 mV) are also not main
       cursor plus four sigma, which gives 260 to 341 mV. The two rows therefore measure different
       things.
     - Breaks a project rule
     - Keep summer_range printed, as unmet with its best figure if that is its state, and add
       summer_headroom beside it. Define the needed swing once, for both rows.
     - Limits file, offset bench printing both rows.
   * - FT-14
     - The limit of fe_reach_min is four sigma of a figure that the same run measures, and a fixed
       limit cannot hold that. The offset-binary DAC also has no zero code. Two's complement 0 is
       one unit high, so with the walker ending at -31 the reach is 63 units (105 mV) one way and 61
       units (102 mV) the other, and code 0 leaves 1.7 mV at the summer input.
     - Cosmetic
     - Print the ratio of the least reach to the path sigma, on the shorter side, with a limit of at
       least 4.
     - Offset bench.
   * - FT-15
     - The muted pass repeats the own-threshold pass, which costs 7.8 CPU minutes at tt in CI and
       10.8 at ss in R7, so ss costs more than the 8 per corner assumed. Scaling tt's 14.8 minutes
       by R7 over R6 puts the offset bench at ss near 17.8 minutes today. With the pass added it
       runs 28 to 30 minutes as one job, the longest of the run and at the 30-minute target. Faults
       that rerun the offset bench pay this again, which the 152 to 164 minutes leave out.
     - Breaks CI time
     - Let the muted pass replace the own-threshold pass. It gives each slicer's threshold at the
       calibration common mode and its sigma, so the bench grows only by the gain probe and the
       sweeps. Otherwise split the offset bench by slicer, and record the measured minutes, fault
       reruns included, in the ledger.
     - CI ledger, wall time of the offset job at ss.
   * - FT-16
     - The model's trim row comes from a nominal sweep of the 63 codes, so the harness walks a
       perfect DAC while the transistors carry FT-1's steps. Its muted slicer has its own threshold
       and noise but no muted summer differential (FT-2) and no common-mode slope (FT-6). The codes
       found on the model, and the residuals and times it prints, then describe a circuit that the
       transistors are not. The plan also adds measurements (steps, reach, headroom, muted
       differential) without tests.
     - Passes dishonestly
     - Feed the model each sample's code table and muted differential from the offset bench, and the
       threshold's common-mode slope from the slicer data. Keep offset_sigma_mv as the sigma of the
       whole path before any trim. Give each new measurement a known-answer test, unequal values in
       both orders where it picks a worst, and a garbled input that must fail.
     - Model bench, offset bench, measurement tests.
   * - FT-17
     - The sinks of the two paths draw 410 uA (0.29 mW, 0.024 pJ/bit), about twice today's divider
       (2 x 106 uA). The plan does not say whether the figure is net of the divider or includes the
       DAC's bias branch. The row is safe at about 0.285 of 1.2 pJ/bit. Against the architecture's
       0.35 pJ/bit, with tap 2, three PIs and two edge slicers still to come, the DAC takes about a
       quarter of the 0.089 pJ/bit left.
     - Cosmetic
     - State the net figure, including the bias branch.
     - Lane energy_pj_per_bit at tt.
   * - FT-18
     - Four more states fill 15 of the 16 state codes, and the second tap, its boost scan and clock
       recovery each need several.
     - Blocks later work
     - Widen the state register now, while the reset test and the flow check the change.
     - Logic bench, Icarus reset test, flow slack.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that ``signoff run`` applies to a copy of the project
(``[[fault]]`` in ``signoff/wurrel.toml``). It must turn a met row into a failing one there.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Fault
     - Slip
     - Row that catches it
     - Run
   * - ``ctle_cap_decimal_point``
     - The CTLE's first-stage eight-step capacitor is 32.5 fF where 325 fF is meant, which moves
       that unit's zero from 0.8 to about 8 GHz.
     - ``boost_top_ss_low_rc`` (ac)
     - the ``faults`` check of every CI run
   * - ``summer_pair_flavour``
     - One device of the summer's input pair is of the regular threshold flavour, its partner
       super-low, so each summer output sits 180 to 230 mV off at rest.
     - ``training_time`` (model), calibration ending in a time-out
     - the ``faults`` check of every CI run
   * - ``trim_end_not_failed``
     - The trim search that reaches an end code still one-sided reports done without its fail
       flag.
     - ``cal_timeout`` (logic)
     - the ``faults`` check of every CI run
   * - ``flow_derate_swapped``
     - The SDC's early and late derates are swapped, so the timer speeds up late paths and slows
       early ones by 5%, and every slack row still passes.
     - ``flow_derate`` (flow), from the derate that the bench measures on the timer
     - the ``faults`` check of every CI run since ``0944f7d`` (before that ``signoff run
       --release`` only, because the flow then cost more than CI could hold)
