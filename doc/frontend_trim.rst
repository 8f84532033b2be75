Front-end offset trim: the plan, not built
==========================================

This is the plan for the second half of the front end's repairs (RL-3): keeping each summer
centred within its linear range under the path offset. It was written from small runs on the
cells of ``d8af2ef`` (R1 to R8 below) and then read by a review that had no part in it and was
given only the specification, the architecture and this plan. The review's findings, FT-1 to
FT-18, stand in the design review's table under "Review of the front-end offset trim plan".
Nothing of this plan is built yet: it is to be revised for those findings first, and the
pending row ``summer_range`` stays open until then.

We propose to centre each half-rate summer within its linear range by trimming the path offset at the summer's input, not at its output. The CTLE's second stage is split into two half-size copies, one for each summer, and each copy carries a 6-bit steered current DAC at its loads. During calibration each of these trims is walked on its own data slicer, after the slicers have been trimmed against a muted summer whose outputs sit at zero differential and at their working common mode. The slicer trims are then walked on the whole path as today.

The other cure, a summer whose linear range carries the eye plus four sigma of path offset, was tried and missed: PMOS bleeders and a degenerated pair gave 220 to 258 mV of 1 dB output swing against 303 to 349 mV needed, because the tails ran out of headroom.

The problem in figures
----------------------

The mismatch run of the fresh-clone CI of d8af2ef (offset bench, 20 fixed seeds, 15 mV threshold sigma a device) gives these rms values over the seeds at the trained boost code, at the summer output. Gain, main cursor and swing come from the model bench of the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Summer offset even / odd
     - Common to both
     - Per summer
     - Slicer's own even / odd / error
     - Summer gain
     - Main cursor
     - 1 dB swing
   * - tt
     - 34.7 / 43.1 mV
     - 26.0 mV
     - 29.2 mV
     - 18.0 / 20.1 / 26.1 mV
     - 1.796
     - 168.7 mV
     - 231.7 mV
   * - ss
     - 28.9 / 34.3 mV
     - 20.0 mV
     - 24.6 mV
     - 18.5 / 20.4 / 26.5 mV
     - 1.512
     - 123.0 mV
     - 207.8 mV
   * - ff
     - 37.8 / 45.1 mV
     - 27.8 mV
     - 31.0 mV
     - 17.6 / 19.5 / 25.7 mV
     - 1.916
     - 130.0 mV
     - 254.4 mV

The per-summer part is mostly the summer pair's own threshold difference. Once each summer's offset is fitted against its pair's drawn difference, the rest of the even and odd offsets correlates at 0.84 to 0.86, which is the CTLE's share. Referred to the summer input, four sigma of the worse path is 96, 91 and 94 mV at tt, ss and ff.

Where the trim acts
-------------------

The summer pair has no degeneration, so it compresses where its current runs out on one side, and an input offset moves that point whatever is done at the output. We ran the model bench's summer DC-transfer deck on a copy with a DC offset on one input (R1, R2 below). The swing is the 1 dB compression point on the short side, read from the zero-signal operating point.

.. list-table::
   :header-rows: 1

   * - Input offset
     - tt: cancelled at the outputs / not cancelled
     - ss: same
     - ff: same
   * - 0 (the same as cancelling at the input)
     - 231.7 / 231.7 mV
     - 207.8 / 207.8 mV
     - 254.4 / 254.4 mV
   * - 25 / 22 mV
     - 179.6 / 182.5 mV
     - 158.7 / 166.4 mV
     - 192.2 / 202.1 mV
   * - 50 / 45 mV
     - 134.9 / 139.4 mV
     - 121.0 / 130.0 mV
     - 144.4 / 156.2 mV
   * - 65 mV
     - 109.1 / 111.4 mV
     - 104.4 / 101.1 mV
     - 116.9 / 119.5 mV
   * - 100 mV
     - 64.9 / 67.1 mV
     - 66.5 / 68.6 mV
     - 69.6 / 72.2 mV

A DC current at the outputs centres the output but leaves the swing where no trim leaves it: 69 to 78 mV at four sigma of input offset, for 207 to 396 uA at 100 mV.

.. list-table::
   :header-rows: 1

   * - Candidate
     - What stays off-centre
     - Verdict
   * - A. Current DAC at each summer's outputs
     - the pair, by its whole input offset (96 mV at four sigma)
     - no swing gained (R1), and its switches load the tap-loop node by several fF
   * - B. One common trim in the CTLE
     - the per-summer part, 98 to 124 mV at four sigma at the output
     - misses at tt and ss, no room at ff
   * - C. Common CTLE trim plus output DACs
     - the pair's own threshold difference, 85 mV at four sigma
     - as A
   * - D. Series resistor and DAC current at each summer's gates
     - nothing in the summer, but each DAC's current returns through the shared CTLE output (253 ohm a side) and moves the other summer
     - workable but coupled, and adds RC at the gates
   * - E. Split second stage, DAC at each copy's loads (proposed)
     - each CTLE stage's own offset, as today
     - centres each summer pair

For E the stage-2 devices are halved (160 fins, half the tail and switch multiplicities, half of each Cs) and its resistors doubled, so each copy drives one summer with the same RC, and one boost code drives both copies. An AC run of pads, CTLE and both summers (R3) gave the same gain as the shared stage to within 0.01 dB at 10 MHz and 6 GHz at codes 0 and 15 at every corner, the same CTLE power (1.608 mW at tt) and the same summer input common mode (0.509, 0.489 and 0.530 V at tt, ss and ff). The two copies get their own mismatch draws, so the offset run is measured again.

Range, step, current and load
-----------------------------

- Reach is 31 codes each way of 3.3 mV at the summer input, 102 mV against four sigma of 91 to 96 mV. At the summer output a step is 5.9, 5.0 and 6.3 mV at tt, ss and ff, within the 7 mV that the slicer trims are held to, and quantisation adds 1.7 mV rms.
- The step is a current into an ideal resistance, so mismatch moves it by about 1% (the slicer trims' gains run from 0.73 to 1.38), and it does not change with the boost code.
- The offset grows at low boost codes (rms of the worse path 59, 44 and 66 mV at code 0 against 41, 33 and 45 mV at code 15, same run). The reach holds four sigma down to code 7 at tt, 4 at ss and 8 at ff. Below that, a sample beyond the reach ends in a flagged calibration time-out.
- The DAC is offset binary, each bit steered to one side, about 3.3 uA a unit and 205 uA a path at tt. The total is the same at every code, so the common mode holds. Two paths draw 0.29 mW, 0.024 pJ/bit against today's 0.261 pJ/bit at tt, and its average of about 100 uA a side is what each side's pull-down divider draws today (106 uA), so it can take the divider's place.
- The DAC loads the CTLE copy's output, which already carries a 160-fin drain pair and the summer's 40-fin gates, and adds nothing to the summer outputs. The mute branch below adds, by our estimate, 0.3 to 0.45 fF to each. The lane's tap-loop deck at ss with capacitance added on all four summer outputs (R5) gave 68.5, 69.0, 69.5 and 70.5 ps to 90% at 0, 0.5, 1 and 2 fF, which is 1 ps a fF against the 70 ps row. The mute branch takes about a third of the 1.5 ps of room, which leaves about 1 ps for the second tap's pair and the edge slicers' inputs.

Calibration: observer, order and residual
-----------------------------------------

The slicers are the only observers, and a trim walked on a slicer nulls the summer output against that slicer's threshold. The summer is then off by that slicer's own offset and must carry the main cursor plus four sigma of it. From R2, the largest residual sigma it carries is 13.8, 18.7 and 28.2 mV at tt, ss and ff with the swing read at the offset, or 15.7, 21.2 and 31.1 mV by the linear rule (main cursor plus four sigma within the centred swing).

.. list-table::
   :header-rows: 1

   * - Observer
     - Residual sigma at the summer output
     - Verdict
   * - O1. Data slicer alone
     - 18.0 / 20.1 (tt), 18.5 / 20.4 (ss), 17.6 / 19.5 mV (ff), even / odd
     - misses at tt, and at ss on the odd path
   * - O2. Even path on its data and error slicers pooled
     - 15.4, 15.7, 15.1 mV; the odd path has one slicer until the edge slicers come
     - misses at tt
   * - O3. Slicers first trimmed with the summer tail off, outputs at vdd
     - 82.6 to 94.2 mV (R4): at a 0.7 V input common mode a trim code moves the threshold only 0.22 to 0.27 as far
     - rejected
   * - O4. Slicers first trimmed against a muted summer at its working common mode
     - 5.7 / 5.6 / 5.0 mV at tt (R6) and 6.0 / 5.9 / 6.3 mV at ss (R7) for even, odd and error, with a 30 mV common-mode error (trim steps 0.79 to 0.84 of nominal, worst sample 16.5 mV)
     - proposed

With O4 the summer carries the main cursor plus 23 to 24 mV, so at tt its swing at that offset is 203 mV against a main cursor of 169 mV (R2). Pooling the error slicer on the even path takes O4's residual to 3.4 mV at tt and 4.4 mV at ss, and costs no pins, so we take it.

To mute, one ``mute`` net pulls both summer gates of each path to vss at the CTLE copy's output and closes a resistor of about 1 kohm from each summer output to the summer's tail node, the resistor at the output and its switch behind it. The pair is then off and the tail draws its normal current through both loads equally, so the outputs sit at the working common mode by construction and at zero differential, since the resistors are ideal.

Today each calibration pass walks the slicers, checks that the far end is idle (no err ones over a window at a mid-scale level), and walks them once more from the codes it found, so the codes kept come from a walk that began after a clean check. A check that sees err ones sends the pass back to zero codes. Each walk becomes three, each as today's (step toward the minority, stop at the first reversal, keep the code nearer half):

1. With cal closed, the tap off, level 0 and mute on, the three slicer trims are walked. The line does not reach the slicers here, so a live far end cannot bias this step.
2. With mute off, each path's front-end trim is walked on its data slicer (pooled with the error slicer on the even path), with the slicer trims held.
3. The three slicer trims are walked on the whole path, from their muted codes.

The idle check follows the first such walk as it does today, and a failed check clears the front-end trims with the others. Sign-sign LMS then adapts as today. At the trained boost the muted codes are restored and the pass repeats, because the summer offset moves with the boost code (up to 9.4 mV at tt from code 15 to the trained code, same run).

The slicer trims then see their own offset plus the front end's residual. The trim-resolution repair keeps their reach at four sigma of path offset and their step at 7 mV or less, so this plan leaves their design to that item. If their reach were set by what they then see (error slicer, four times 26.5 mV), a 5-bit magnitude would step 3.4 mV and the trim-spread row would close. That choice is still open.

Ports, registers and logic
--------------------------

.. list-table::
   :header-rows: 1

   * - Where
     - Change
   * - rx_ctle
     - ports ``inp inn outp_e outn_e outp_o outn_o b0..b3 e0..e5 o0..o5 mute vdd vss``, with e and o the paths' trims in offset binary
   * - rx_summer
     - adds ``mute``
   * - wurrel_dig
     - adds outputs ``fe_even_o[5:0]``, ``fe_odd_o[5:0]`` (offset binary) and ``mute_o``
   * - CODES
     - two fields for the front-end trims, two's complement, read back and writable under override
   * - CTRL
     - a mute bit, honoured under override only
   * - STATUS
     - unchanged; a front-end trim at its end still one-sided sets the calibration time-out

The front-end walk reuses the slicer trim walker (``wurrel_trim``, 6-bit two's complement, ends at 31), fed by its path's data count, with the error count added on the even path. The sequencer needs either four more states, which fill 15 of its 16 state codes, or a three-phase count within each calibration state. A walk costs about 0.22 us a code (the lane's training trace at tt, 14 codes in 3.1 us), so a front-end walk of 29 codes, a muted walk of 15 and the short walks at the trained boost add at most about 11 us to the 21.3 us of today's training, against the 100 us row. The model bench's training time measures it.

Model, harness and benches
--------------------------

- The model already splits each path offset into a summer part and a slicer part. The summer part gains a front-end trim row per path, from a DC sweep of the front end over the 63 codes at the corner, and each sample's gain from one more operating point.
- While mute is set, the harness gives each slicer its own muted threshold and the seeded noise.
- The offset bench adds each slicer's threshold behind the muted summer for every sample, the operating point at each found front-end code on transistors, and the summer's DC sweep at each sample's residual. It prints the summer offset after front-end calibration (rms and worst, each path), the largest front-end step, the least reach and the summer headroom.
- The front-end trim sweep and the mute operating point go in the ac bench, the cheapest, so that a circuit fault aimed at them would cost seconds.

Rows, limits and the planted fault
----------------------------------

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
   * - summer_headroom (offset): 1 dB swing less main cursor less four sigma of the post-trim summer offset
     - at least 0 mV at every corner; replaces the listed summer_range
   * - fe_step_max (offset): largest front-end step at the summer output over the samples
     - at most 7 mV
   * - fe_reach_min (offset): least reach over the samples
     - at least four sigma of the summer offset at the trained code
   * - fe_monotonic (ac): steps that move against the code
     - 0
   * - mute_offset (ac): differential at the muted summer output
     - at most 0.5 mV
   * - mute_cm_shift (ac): muted less working common mode
     - within 30 mV

tap1_loop_ss (70 ps), energy, training_time and offset_residual keep their limits. We add no fifth planted fault, because the specification names four. ``logic_trim_end_not_failed`` patches ``wurrel_trim``, which the front-end walk reuses, so a new logic case whose front-end offset exceeds the reach, and which expects a flagged calibration time-out, fails under that fault too.

CI cost
-------

The muted thresholds repeat the offset bench's own-threshold pass, 7.8 of its 14.8 CPU minutes at tt; R4, R6 and R7 cost 10.6, 9.0 and 10.8 CPU minutes for the same pass alone. With the gain probe that adds about 8 CPU minutes a corner, and at trim 0 alone about 4. The DC sweeps and the other benches add about 1 a corner. That is 15 to 27 CPU minutes on top of the 136.7 of b47f9f6's ledger, 152 to 164 against 180, before the lane and flow savings of the same repairs.

Risks and open questions
------------------------

- The mute branch and the gate pull-down were not simulated. R6 and R7 moved the common mode with ideal sources, so the muted circuit's own error is open, and its load on the summer outputs is an estimate.
- The DAC's devices at the CTLE copy's output may shift the boost or the 6 GHz gain, so the ac bench must hold the boost rows at both trim ends.
- Whether the CTLE stages' own offsets lower the large-signal limit is unmeasured, today as after.
- Calibration runs with the tap off, where the summer output's common mode is 0.540 V at tt, against 0.522 V at the trained tap code 9 and 0.507 V at tap code 21, where the offset bench measures the slicer trims (R8). By R6 a trim code moves the threshold about a fifth less at 30 mV more common mode, so a trim walked with the tap off over-corrects with the tap on. Today that error scales with the whole path offset. With this plan it scales with the slicer's own offset, but it is in neither the model nor the offset bench, and it should be measured for both.
- With four more states, one state code remains for the second tap and the clock recovery, so the sequencer's state widens then.
- Splitting the second stage and adding ``mute`` change the ports of two blocks, which the architecture fixes. That is the change under review.

Runs behind the figures
-----------------------

All on d8af2ef's cells and corner headers in a scratch folder, ngspice 45, one thread, no mismatch except R4, R6 and R7, which replay the CI run's 20 draws.

.. list-table::
   :header-rows: 1

   * - Run
     - What
     - Corners
     - CPU
   * - R1
     - summer DC sweep with an input offset of 0 to 100 mV, cancelled by a DC current at the outputs
     - tt, ss, ff
     - about 2 min
   * - R2
     - the same, not cancelled
     - tt, ss, ff
     - under 1 min
   * - R3
     - AC of pads, CTLE and summers, shared against split second stage, codes 0 and 15
     - tt, ss, ff
     - under 1 min
   * - R4
     - the offset bench's own-threshold deck of the CI run, slicer input common mode 0.7 V instead of 0.507 V
     - tt
     - 10.6 min
   * - R5
     - the lane's tap-loop deck with 0, 0.5, 1 and 2 fF on each summer output
     - ss
     - 2 min
   * - R6
     - as R4, common mode 0.537 V
     - tt
     - 9.0 min
   * - R7
     - as R4, common mode 0.517 V instead of 0.487 V
     - ss
     - 10.8 min
   * - R8
     - operating point of the front end and the even summer at boost 15: cal closed, then tap codes 9 and 21
     - tt
     - seconds

