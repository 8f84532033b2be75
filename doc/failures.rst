Design failures
===============

Each note gives what failed, its cause and the fix. The runs named are the ones that showed it.

Lane bench on behavioural stand-ins
-----------------------------------

The lane was first closed on the stand-ins of ``tests/standins/standins.sp`` at tt
(``tests/standins/run.sh lane standins``): 136 bits compared, no errors.

- The stand-in demux read every even bit as unknown. Its shift register used the node name
  ``eb``, which is also the error slicer's input port, so two drivers met on one node. The
  internal nodes were renamed.
- The first run compared 104 bits instead of 136, because the first 32 received bits only find
  the latency. The bench now receives 32 more bits and simulates 240 in all.
- The energy figure refused the stand-ins, whose controlled sources draw nothing from vdd. The
  stand-in CTLE carries a 34 ohm load, the lane's 14.4 mW budget, so the measure has a real
  current to integrate.
- The clock-to-sample deck drove the pads DC-coupled from sources at 0 V, which pulled the
  termination's common mode (a 2 kohm divider in ``rx_term``) to ground and left the CTLE without
  bias, so the slicer never decided. The step is now AC-coupled like the lane's transmitter and
  rises to its first level after the operating point.
- ngspice's "singular matrix" note at the first iteration of an operating point, which gmin
  stepping then clears, was read as a failure. Only errors, aborts and a timestep too small fail
  a run now.
- The tap-step deck's ``alter`` read a control variable that lived in the first operating
  point's plot only. The supply is now copied into a string variable once.

Swapping blocks into the lane
-----------------------------

Each transistor block was put into the stand-in lane in turn at tt (``tests/standins/run.sh lane
swap:...``), with the codes from the model search.

.. list-table::
   :header-rows: 1

   * - Transistor blocks
     - Bits compared
     - Errors
     - Eye height (mV)
     - Eye width (UI)
   * - none
     - 136
     - 0
     - 1052
     - 0.86
   * - rx_clkbuf
     - 136
     - 0
     - 1052
     - 0.86
   * - rx_clkbuf, rx_term, rx_ctle, rx_summer
     - 136
     - 0
     - 317
     - 0.56
   * - rx_clkbuf, rx_term, rx_ctle, rx_summer, rx_demux
     - 136
     - 0
     - 317
     - 0.56

- With the transistor CTLE the model's linear analysis put a main cursor of 1.9 V at the summer
  output, where the summer saturates near 0.3 V. The first CTLE had about 20 dB too much gain at
  6 GHz and a linear range of about 100 mV against 0.4 V of low-frequency swing at the pads. Its
  gain plan is being re-targeted, so the eye heights above are those of a clipping front end.
- A lane run with every node saved grew to 360 MB and took 12 minutes with the transistor demux.
  The decks now save only the measured vectors.

Operating point of the whole receiver
-------------------------------------

- With the odd clock high through the operating point, the odd StrongARM evaluated a zero
  input and sat at its balanced point, where Newton's method fails. Every deck now holds both
  clocks low through the operating point, and the odd clock first rises as the even one falls.
- The SR latches hold either state, so the operating point also started from a balanced latch.
  A nodeset was meant to pick a state for each (ngspice took ``{vdd}`` there as zero, so the bench
  wrote the corner's supply as a number), but under ``rshunt`` gmin and source stepping dropped
  it and left the latches balanced at 0.337 V (below).
- With the demux in the netlist, gmin and source stepping still failed at some boost codes and
  in the tap-loop run, and ngspice fell back to a transient operating point that ran for many
  minutes. The lane's AC deck now leaves the demux out, since it loads only the latch outputs,
  and the transient decks give every node 100 Mohm to ground (``rshunt``), at most 7 nA a node,
  with which the operating point converged in 16 s.

Front end
---------

- The first CTLE had about 20 dB too much gain at 6 GHz and a linear range of about 100 mV,
  against 0.4 V of low-frequency swing at the pads, so the model's linear analysis put a 1.9 V
  main cursor at the summer output. The gain plan was moved to about -16 dB at DC and 0 dB at
  6 GHz at the top codes, with the first stage linear to 0.4 V.
- A single degenerated stage met that plan but the specification asks for two stages. The two
  stages now share one code. The second stage's pair dominates the offset (12 mV of 14.3 mV
  sigma at code 15 over 20 seeds at tt), because every device instance draws the same 15 mV.
- A direct split of the boost with slvt pairs put the rising-side input device in triode at ss
  (compression 12.6% at code 12). Stage 1 uses lvt devices and 190 ohm loads, stage 2 rvt.
- In the summer, single-fin DAC units gave 2.2 LSB of INL as the tap source node fell with the
  code. Stacked units bring it to 1.4 LSB.
- With mismatch on, the summer's tap DAC was not monotonic (DNL down to -10 LSB over 10 seeds),
  because an ``m`` factor shares one threshold draw. With each binary group drawing
  15 mV/sqrt(m) it was still monotonic on only 7, 8 and 8 of the offset run's 20 seeds at tt,
  ss and ff, with DNL down to -2.9 LSB at the carries, because each 1.6 uA unit sat in weak
  inversion, where 15 mV moves its current by about 30%. Degenerated current sources had no
  headroom (``tap_src`` is 0.21 V at code 63 at ss). Each bit is now a resistor from ``tap_src``
  through a code switch and an enable switch, so a 15 mV draw moves a bit by about 0.1%, and the
  DAC is monotonic on 20 of 20 seeds at every corner (front-end operating points with the offset
  run's draws, DNL -0.55 LSB at worst).
- The resistor DAC compresses its top codes as ``tap_src`` falls by about 0.23 V (top steps
  about half the mean, INL up to 12.7 LSB). A mirrored resistor DAC (INL 6.0 LSB), a regulated
  cascode (out of headroom at code 63), switches at the top (INL 9.8 to 12.4) and an slvt tap
  pair (INL 9.7) did not help enough. The model's tap table was straight between codes 0, 32
  and 63, which would have put the tap up to 8.9 mV off at ss, so the tap-step run now measures
  every code. The direct tap loop at ss went from 74.2 to 77.2 ps, because the resistive tail
  sags while ``tap_src`` dips as the feedback crosses over, and 20 to 60 fF on ``tap_src``
  slowed it to 81 to 83 ps, so none was added.

Front end at the slow corner
----------------------------

- At ss the peak-distortion eye was 41 mV at the top code (margin -14.3 mV) and grew little above
  code 10. The model bench's lane AC runs showed the front end's boost all below 1 GHz: at code 15
  the receiver rose 11 dB from 10 MHz to 1 GHz and was flat from 1 to 8 GHz, while the channel
  loses 4 dB below 1 GHz and 12 dB from 1 to 6 GHz. The low frequencies were lifted over the
  channel's own droop, which made the long negative tail (h5 to h40 summing to 64 mV), and h1
  stayed large. The cause was the degeneration zero at 0.4 GHz in both stages.
- Both stages' degeneration capacitors were scaled, the resistors kept, and the lane AC deck of
  the model bench run at ss for each scale, read by the model's search (pd eye at the best code):

  ===================  ==========  ===============================  ===============
  stage 1, stage 2     ss eye, mV  ss, R and C 20% low: eye, mV     receiver boost
                                                                    at 6 GHz, dB
  ===================  ==========  ===============================  ===============
  1, 1 (as built)      41.0        80.7                             12.2
  1, 0.25              126.1       not run                          not run
  0.25, 1              118.6       not run                          not run
  0.5, 0.5             141.4       66.3                             11.2
  0.35, 0.35           167.5       44.3                             10.2
  0.25, 0.25           152.1       27.6                             8.8
  ===================  ==========  ===============================  ===============

  The receiver's boost runs about 0.8 dB under the CTLE's own, which the ``ac`` bench measures
  for the locked row at ss with R and C 20% low (13.02 dB as built). Scales under 0.5 would miss
  that row, so both stages now have R*C = 200 ps (zero at 0.8 GHz). The ``ac`` bench at ss then
  gives 14.08 dB at the top code, 12.05 dB with R and C 20% low, and 0.75 dB at the bottom code,
  and the model bench at ss a pd eye of 141.3 mV and a margin of 38.6 mV at code 12. At tt and ff
  the same scale gave 228.7 mV (code 7) and 194.5 mV (code 10).
- With R and C 20% low at ss the front end loses about 5 dB of gain at every code, so the main
  cursor is only 49 mV and the eye 66 mV there. That case is a crossing, not a locked corner, and
  its figures are in the datasheet's crossed-corner table.

Slicers
-------

- A NAND SR latch straight on the StrongARM outputs loaded them according to the stored bit, so
  5 mV never flipped the decision. Inverters now buffer the StrongARM outputs, and q/qb are
  driven by pull-up and pull-down devices with a keeper.
- Trim units with a series code switch left floating nodes and 17 to 100 mV of hysteresis. Each
  unit is now switched at its gate between ground and the sensed input common mode.
- One-fin drain precharge left the drains at 0.5 to 0.6 V at the clock edge, so each decision
  moved the next. The precharge is 4 fins (6 in the error slicer).
- The error slicer's level reached 164 to 183 mV, not the 250 mV aimed at, with steps of 4 mV at
  the bottom and about 2 mV at the top. It was widened after the first lane (below).

Demux and clock buffer
----------------------

- Stacked-transistor delay cells in the demux's late clock failed their operating point at ff.
  A plain inverter chain replaced them.
- With ``ck`` and ``ckb`` at one level, as a bench may start, every demux flop was transparent
  and the dividers had no operating point. Both internal clock phases are now made from ``ck``
  alone.
- Flops of one-fin devices were slow under the wire loads (about 40 ps setup and 45 ps
  clock-to-q at tt). The forward path is two fins with one-fin keepers.
- With the two ripple toggle flops driving the word register directly, the register captured
  only 20 ps before the shift registers changed at ss. The divided clock is retimed by one more
  flop.
- The clock buffer, first sized for 16 fins of slicer clock, gave 35 ps edges on the real
  slicers, which present 60 and 80 fins. It is sized for those.
- A six-stage late clock sampled the latch outputs late against the real slicers' clock-to-q
  of 14 to 36 ps, so it has four stages.

Tap-loop run
------------

- The first tap-loop run flipped the odd slicer's trim sign to flip its decision. The trim
  gates are decoupled and settle slowly, so no decision flipped within the run. The run now
  drives the odd slicer from a bench step behind the summer's 1.5 kohm output resistance while
  the even summer's own input stays at rest.

Channel
-------

- The first ladder of 24 sections of 12.5 ps, with three skin and three dielectric branches and
  corners down to 0.2 GHz, took 16 to 22 UI to settle and read about 25 dB low at 20 GHz
  against the same line cut into 96 sections. It now has 28 sections of about 9.8 ps, two
  branches of each kind and corners of 1.2 GHz and above, and settles in 10.5 UI.
- With 25 sections of 10 ps the section cutoff, counting the branch elements at low frequency,
  fell to 17.7 GHz. Sections of 9 ps bring it to 20.2 GHz.
- ngspice notes an incomplete set of K couplings for every section, because only neighbouring
  lines couple. Decks that hold the channel set ``.option indverbosity=1``.

Slicers after the first lane
----------------------------

- The trim's sign was the opposite of the logic's: ``r5`` high raised the threshold, so a
  positive signed trim gave more ones. The first slicer-step runs showed trim +31 deciding one at
  every positive input. The sign-select gates of both slicers were swapped, and every trim table
  now falls with the signed code.
- The slicers kicked back about 46 mV into the summer output at 150 mV of input (37 to 47 mV
  over the corners, ``wurrel::kickback``). As the tail falls, each input pair draws its channel
  charge from the summer output, more on the higher input. Neutralisation capacitors to the
  opposite drains made the dip worse and a tail keeper changed nothing. Each input now has a
  dummy device whose source and drain sit on the slicer clock delayed through 1 kohm, so it
  returns the same charge as the pair turns on. The dip is now 2 to 9 mV.
- The dummies also removed a 55 mV common-mode dip that had been setting the weight of the trim
  and level units, so the ranges fell about 2.4 times (trim 98 mV, level 89 mV at tt). Two-fin
  units restored them but made the error slicer follow its previous decision at ss. The input
  pairs are lvt instead.
- After the kickback repair the error slicer's level reached only 165 mV at tt, under the
  179 mV main cursor. The level units are slvt and the error slicer's pair 23 fins, which gives
  229 to 254 mV over the corners.
- The slicer-step run first read the first decision after the operating point, which differs
  from later ones, and its threshold moved with the previous decision. Each probe now follows a
  warm-up decision and a 0.

Training logic
--------------

- The first LMS loops stepped when a running sum reached a threshold. With PRBS-7 and the tap at
  zero, the level came to rest in a gap between the two groups of sampled ones, where err
  balances over each period, so it never stepped or reversed and tap and boost never started. The
  loops now sum fixed-length blocks and step by the sign of each sum.
- The boost froze at 13 to 15 against a best code of 10 on 3 of 8 seeds, dithering while the tap
  was still far off. The boost now counts reversals only after the tap has reversed once.
- With ``rst_ni`` low from time zero the word clock never ran, so the word domain was never reset
  and Icarus read its registers as unknown. The word domain's reset now comes through the 1.5 GHz
  domain.
- With ``err`` nearly always 0 or 1 (the level pinned at an end), the boost froze after chance
  reversals 5 to 11 codes from its best. A block outside 1/8 to 7/8 of ``err`` ones now takes its
  sign from the minority side alone, blocks without a sign do not step, and a tap or boost loop
  that gets no sign for the end-hold count while the level is pinned freezes at its code.
- The level was trained before the second calibration moved the error slicer's threshold, so
  with mismatch the share of ``err`` ones left its band (0.094 on a behavioural analog side). A
  level-only pass now follows the second calibration, within the LMS time-out.
- The logic bench's case generator takes each case's windows from a reference LMS on the model
  table. That reference does not model the level pass after the second calibration, and it steps
  on gradients far below what 100 us of bits can resolve, so 9 checks fail on the current RTL
  (``signoff/pending``). The windows were first set at one code around the reference and widened
  to two after the first results, which is recorded here because they were not fixed in advance.
- The harness's link partner stopped its PRBS while idle, so after the first idle period the
  victim ran 29 bits behind the aggressors, while the case generator's reference assumed the
  seeds' alignment. At the real alignment the reference gives tap 19 to 20 at boost 12 to 13, as
  the logic found in tt_normal. The partner's generator now runs on while its output is idle.
- The reference trimmed the error slicer exactly at the top code and had no second calibration
  or level pass, so the level_bottom cases expected level 0 where the logic ends at 8 to 10, and
  ff_tap_bottom expected 40 to 45 where the level pass at the frozen boost 9 gives 39. The
  reference now models both calibrations on expected counts and the level pass, and the
  level_bottom cases check the level at the end of LMS (``lms_level_code``) against 0.
- With the level pinned, the reference stepped tap and boost on mean gradients of 1e-9 and
  below, where the logic's blocks hold no minority ``err`` sample and its loops freeze by the
  end-hold rule. The reference now holds such a loop when 8 blocks are more likely than not to
  carry no minority sample, and freezes it while the level is pinned.
- The level loop's 8-word block and 8-word settle repeat every 16 words, which is 4 PRBS-7
  periods and 4 bits, so successive blocks sampled two fixed quarters of the pattern and the
  level locked into a 30/31 dither at an ``err`` share of 0.33 (ss_tap_bottom on 4 of 10 seeds).
  The level block is now 32 words (LIMIT_LOOP[7:4] resets to 5), so every block takes each bit
  of the period once.
- With the tap pinned at code 0 from the start, the boost counted reversals while the level was
  still climbing and froze 2 to 3 codes high at ff. The boost now also waits for the level to
  reach its dither or an end.
- After these fixes the logic bench fails 0 of 636 checks. A sweep of seeds 1 to 70 over the 30
  cases, outside CI, still gave 5 failed checks: ff_level_bottom's boost (4, 4 and 12 against 5
  to 9) and ff_level_top's boost (13 twice against 7 to 11). In both the level is pinned, so tap
  and boost move only on rare ``err`` samples, and where they freeze depends on the noise and on
  which of two neighbouring trim codes calibration keeps. The committed seeds pass.
- With the cases made from the new design's tables, ff_tap_top froze the tap at 41 against
  63. At ff the trained boost leaves h1 at 2.5 mV, and a tap scaled to 0.6 of that pulls at most
  0.07 per bit decided 1, so noisy block signs gave six reversals mid-ramp. The generator had
  hard-coded 63 and discarded its reference's own tap of 0 to 1. ``tap_top`` now takes the
  cursors of the highest code whose tap pull at code 63 is at least 0.3, and the generator
  rejects a tap_top case whose reference tap is not 63.
- ss_slow_partner's tap (11) fell outside 5 to 10, because the reference stepped boost and tap
  together while the logic freezes the boost first and the tap then settles at that boost. At
  ss the best tap moves about 2 codes a boost code. The reference now holds each settled boost
  code while tap and level go on, and takes the tap and level ranges from those runs, which
  moved several windows (ss_slow_partner's tap to 5 to 11). The logic's tap 11 there sits at the
  top edge of its window, and over seeds 1 to 12 outside CI the boost froze at 12 five times,
  where a tap of 9 lies outside the reference at boost 11, so that case depends on its seed.
- ``make logic-sweep`` on the new design's tables failed 34 of 2100 runs (seeds 1 to 70 over 30
  cases). ff_tap_bottom ended at tap 1 or 2 against 0 on 18 seeds: its tap weights were set from
  h1 at boost 13 (2.5 mV), but at boost 12, which the case accepts, h1 is 7.0 mV, so code 0 did
  not over-cancel it and the tap rightly dithered between 0 and 1. ``tap_bottom`` now carries one
  code's cursors at every code, as ``tap_top`` does, with the tap weights at 1.5 times that
  code's h1, and the generator refuses the case unless its reference tap is 0.
- ff_level_bottom's boost ended at 9 to 11 against 12 to 15 on 14 seeds. The error slicer's extra
  offset at code 15 lay halfway between trims 18 and 19, so the first calibration kept either one
  with the noise, and with 18 the rare ``err`` samples walked the boost down. The offset now sits
  on a value that one trim code cancels exactly (112.1 mV at ff).
- After both, the sweep fails 2 of 2310 runs over 33 cases: ss_normal's and ss_slow_partner's tap
  ends at 12 against 5 to 11 on seed 52, where the boost froze at 11. The reference itself
  pushes the boost up at 11 and down at 12, and at boost 11 it predicts a tap of 11 or 12, so the
  case's tap window, taken from boosts 12 and 13, is too narrow where its boost window accepts
  11. This stays open in ``signoff/pending``. A reference that steps the boost every second step,
  as the RTL's longer boost block does, gave 0 of 2310, but it was found after seeing these
  results and moves the windows of about 15 cases, so it was not adopted. Seeds 71 to 140, run
  once from a scratch copy of the sweep after the fixes, failed 0 of 2310.
- The new ``*_ctle_offset`` cases give each path one CTLE input offset scaled by the DC gain of
  every code. A scratch copy of the RTL whose second calibration ends on its first cycle keeps
  the trims of code 15, and the bench then failed 30 checks, the ctle_offset cases missing by 5
  to 7 trim codes while the ``*_normal`` cases still passed. The logic bench now checks 711
  values over 33 cases.

Model and its bench
-------------------

- With ``cal`` closed, 70 to 81% of the victim's signal still reaches the summers, because the
  short of about 130 ohm sits across a 100 ohm termination. Calibration therefore relies on the
  far end going idle, and the harness plays that leak (``cal_leak`` in each table).
- The lane's AC deck on the whole ``wurrel_rx`` took 11 minutes at tt, because gmin stepping
  failed at every code and ngspice fell back to slower methods. Skipping the plain Newton
  iteration and gmin stepping (``noopiter``, ``gminsteps=0``) brings it to 2.4 to 3.5 minutes.
- ``bench/steps.tcl`` sourced inside a procedure defined its procedures one namespace too deep.
  It is now sourced at global level.
- The lane bench's first call of the aggressor-delay search passed the compared bits with the
  alignment bits already added, which the model adds itself, and read past the pattern.

- The AC-derived pulse overstated the summer output at full swing. A transient of the lane's
  first 20 bits at ss with the clocks held gave 0.80 of the AC prediction, the same share as the
  lane itself (0.803), so the compression is in the front end, which small-signal AC cannot
  show. The model bench now runs one transient pulse at the trained codes (``lane_pulse.sp``)
  and fits a limit v = V_L tanh(x / V_L) on it alone.
- A single scale factor fitted on that run (0.796 at ss) shrank h1 while the tap keeps its table
  weight, and put the model's eye 15.5%, 16.7% and 5.3% under the lanes of ``957df35`` at tt,
  ss and ff. Those lanes were used to choose the form of the model, not to fit it: a regression
  on their samples with an ``x|x|`` term returned the tap at its table weight, so the limit now
  acts on the victim and the crosstalk before the tap is added. On the same lanes that form gave
  +0.7%, +12.6% and -1.3%.
- A pulse run with the clocks running cost 145 CPU s against 91 s for 2 ns and put kickback and
  switching taps on the summer output. Held clocks gave the same compression as the lane.

Offset run
----------

- The first offset run put the residual after trim at 23.8, 16.2 and 20.5 mV at tt, ss and ff,
  with 3 to 4 of 60 slicers a corner above 10 mV. A slicer's trim gain depends on its own draws
  (0.75 to 1.37 of nominal, sigma 10 to 13%): in seed 4 at tt both even input devices drew about
  -41 mV and trim 8 moved the threshold 77 mV against 57 mV nominal. The model's table carried
  only the nominal trim steps, so calibration on the model picked the wrong code, where
  calibration on silicon sees the real slicer.
- A slicer's threshold was misread when a probe sat on the flip, because no delay's signs agreed
  and the reading fell back to the middle of the bracket (4.8 mV off on seed 4).
  ``model/slicer.py`` now takes the latest delay that still falls from the low probe to the
  high one and holds the result inside the bracket.
- The path sigma at the summer output is 43 mV at tt against the plan's 37 mV. The summer
  contributes 36 mV and the slicer alone 22 mV, because every device draws the same 15 mV
  whatever its size, so the summer's pair and its gain of about 1.8 dominate.
- The trims' slvt units, gated at the input common mode, reached 180, 195 and 152 mV (data
  slicers) and 152, 151 and 131 mV (error slicer) at tt, ss and ff, against four times the path
  sigma (173, 154 and 181 mV), with the step near code 0 1.25 times the mean. The trim weight
  fell by a fifth from ss to ff. lvt units at the common mode fell the same way, and unit gates
  at vdd reversed the trend, so the unit gates now come from a vdd divider, with rvt units at
  0.91 vdd in ``rx_slicer`` and lvt units at 0.845 vdd in ``rx_errslicer``. Two-fin lvt units at
  the common mode shrank the top steps to 2 mV a code at ss, so the units stay one fin.
- With the unit gates referred to vdd, the trim weight follows the summer's output common mode.
  A 9 to 10 mV drop from the tap DAC change raised the trim 6 to 9% and took the ss step to
  8.08 mV, and the dividers were retuned (0.925 to 0.91 vdd, and 0.86 to 0.845 vdd).
- The slicer-step search gave up on the error slicer's trim -31 at ss with R and C 20% low, and
  at ss with the new trims. Its probes bracketed the flip to 0.19 mV between rounds, but the
  slicer's flip moves slightly with its previous decision, so no single pair did within the
  three extra pairs a code may take, and the error slicer's other codes had used up the eight
  rounds a search may add. A code may now take five extra pairs and a search add 14 rounds, at
  no cost where the flips are found sooner, and the error slicer's first guess scales the even
  slicer's by 1.0, since their trims now match.
- Measuring each sample's trim gain (the flip at trim 0 and at one more code near where
  calibration should land, in the same session) and scaling the sample's trim rows by it brought
  the residual to 7.3 mV at tt and 6.8 mV at ff. At ss seed 1's odd slicer still missed by
  13.1 mV: the probe code was -13 (gain 0.837) and calibration picked -18, where the real gain
  is 0.935, because code -18 uses the 16-weight bit and -13 does not. One gain a slicer cannot
  hold mismatch between the trim bits. Choosing the probe code from the measured trim-0 flip, or
  probing two codes, is the next step.
- Starting the transient with ``uic`` to save the operating point left the trim code without
  effect (the gain-probe flips equalled the trim-0 flips) and moved trim-0 flips by up to 12 mV,
  so it was removed.
- The offset bench costs 12 to 19 CPU minutes a corner, over its 10-minute plan, because the
  gain probe adds a transient round to every sample (about 9.6 CPU s a round).

Lane bench after the first lane
-------------------------------

- The lane's AC deck on the whole ``wurrel_rx`` failed Newton and gmin stepping at most codes and
  took 15 to 50 s an operating point (566 s for every code at tt). It now goes straight to
  source stepping (``noopiter``, ``gminsteps=0``), 8 to 13 s each.
- Under ``rshunt`` the nodesets on the SR latches never held, and with balanced latches the tap
  DAC's inner nodes and the slicer tails moved (``tap_src`` 0.54 to 0.23 V), h1 rose 4% and the
  tt eye fell 3.5 mV. The lane deck starts the latches with ``.ic``, and the AC deck, which
  cannot, pulls each ``qb`` to vdd through 100 Mohm.
- With the kickback dummies in the slicers, source stepping failed at code 10 after codes 0 to 9
  in one AC session, though code 10 passed alone, and ngspice fell back to a transient operating
  point. ``itl2=200`` cures it.
- In the clock-to-sample search in one ngspice session, ``let x = a > 0`` redirected output to a
  file (``gt`` is the comparison), ``meas`` on ``v(a,b)`` failed in control mode, and ``reset``
  undid ``alter``. The loop uses ``alterparam``, ``let`` and ``gt``.
- The old search read its final bracket's late end, 1.9 to 2.8 ps after the flip, which had moved
  the slicers' own kickback notch off t*. The search now takes the middle of its last bracket.
- Fixed source steps, ``rshunt`` of 1e10 or 1e12, KLU (4% faster) and a 2 ps largest step (30%
  faster, but summer samples moved by up to 0.4 mV) were tried on the lane and not kept.

Lane on a mismatch sample
-------------------------

- The first lane on mismatch seed 1 at tt gave a 144.8 mV eye against the model's 231.5 mV
  (59.9%), because the eye pooled both half-rate summers' samples, and seed 1's odd path sits
  about 88 mV from the even one at the summer output. Each slicer is trimmed against its own
  path, so the eye is now each path's own eye, the smaller of the two, which gave 225.7 mV on
  the same waveform (2.6% under the model). The eye plot draws each path about its own centre.
- The model bench at ss with R and C 20% low stopped in its kickback run, because with about
  5 dB less gain the summer output reached only 122 mV of the 150 mV at which the kickback is
  stated. Where the summer cannot reach it, the kickback is now stated at the highest level it
  reached, and ``kickback_level_mv`` gives that level.

Doubled wire loads and crossed corners
--------------------------------------

- With every wire load doubled at ss, the model and lane benches stopped in the slicer-step run
  on the error slicer's trim -31. There the flip moves by about 3 mV with the slicer's previous
  decision (-0.1943 V decided 1 in one round and -0.1935 V decided 0 in another), so no single
  probe pair brackets it within the search's rounds. The bench stops rather than guess a flip,
  and the case is listed in ``signoff/pending``.
- The same search stopped at ss on a copy of the design with a front-end slip planted (see the
  planted faults below): across six rounds the error slicer's flip at trim -31 wandered between
  -0.155 and -0.150 V, each probe deciding as the one before it. The slicer keeps about 5 mV of
  memory of its last decision at its largest trim at ss. The clean design's runs at ss bracket
  it, but a small change of the summer's output common mode can lose it.

Logic through the stock flow
----------------------------

- The output buffer that placement put on ``clk_word_o`` sat on the word clock's root net, so the
  tree builder took that net as built and skipped it, which left 917 sinks on one buffer and
  -186 ps of setup. Only the inputs are buffered now (``BUFFER_PORTS_ARGS = -inputs``).
- Timed as a single-cycle path, ``hold_q`` into the word registers drew 1,069 hold buffers and
  still missed by 162 ps. The SDC now gives those paths the multicycle that the RTL builds: the
  register loads two 1.5 GHz cycles ahead of the word clock's sampling edge and holds two after.
- The word domain's reset release missed removal by 361 ps with 350 buffers added. Its
  synchroniser takes any release time, so the release has a one-period bound and no removal
  check.
- The repair after global routing chased estimates about 140 ps slower than the extracted
  routing for 20 CPU minutes and still missed. It is skipped (``SKIP_INCREMENTAL_REPAIR``), and
  the routed design meets timing on its extracted parasitics.
- The flow copies the SDC into its results folder before reading it, so the demux delays beside
  it were not found. ``flow/run.tcl`` passes their path. A period given through a Tcl variable
  left the flow's period extraction empty and synthesis without a target, so the SDC gives
  666.667 ps literally. With 666.7 ps the word clock would be 2666.8 ps, over its row.
- OpenSTA crashed in filtered path searches at the fast corner, so the bench's timing uses
  unfiltered searches and matches endpoints itself. With a minimum input delay of 0 on the APB
  ports, hold buffers were added there, because ``clk_word_o`` leaves the tree's root about
  200 ps ahead of the sinks; the budget now states a 10% minimum.
- The flow bench takes about 40 CPU minutes (14.5 minutes on four threads), against 5 in the
  plan, and the detailed router alone 29 of them for 9,105 cells. Lower density made no
  difference and area-mode synthesis gave more cells. The ORFS log of the platform's aes design
  (read, not run) shows a similar router cost per cell. With its planted fault the flow runs
  twice in CI.

Planted faults
--------------

- The model bench trained on a table with no offsets, so no slip in the front end could reach
  calibration, and training stayed converged under every change that a circuit slip could make
  to the table's cursors, tap, level and trims. An offset past the trims would have failed it,
  but the slicer-step search finds a flip only to about 79 mV from its guess. The model bench
  now takes the front end's own offsets at rest from operating points at all 16 codes (0.01 mV
  on the clean design) into its table.
- Four slips were then tried on the model bench. A CTLE tail resistor of 18.5 ohm for 185 gave
  97 mV of offset, which calibration trimmed away, so training converged. A summer load of
  150 ohm for 1500 failed ``training_time`` at tt and ff but stopped the bench at ss in the
  slicer-step search above, because it moved the summer's common mode. A CTLE load of 2830 ohm
  for 283 stopped the bench at tt in its kickback run, whose levels all lay above 150 mV with the
  offset, and at ss in the slicer-step search. The kickback is now read at the lowest level run
  in that case, as it already was at the highest. One input device of the summer of the regular
  threshold flavour, where its partner is super-low, gave 180 to 230 mV of offset, ended
  calibration in a time-out at tt, ss and ff with every figure printed, and became the planted
  fault ``summer_pair_flavour``.
- A CTLE capacitor of 32.5 fF for 325 fF in the first stage's eight-step unit fails
  ``boost_top_ss_low_rc`` (9.32 dB against 11) while ``boost_top_ss`` still passes at 12.00 dB.
  The ac rows judge only codes 0 and 15, so boost bits wired to the wrong weights pass them.
- A trim search that stops at its end code without its fail flag ends the three
  ``offset_beyond_trim`` cases converged, which fails ``cal_timeout`` and 15 checks of the logic
  bench. Keeping the code farther from half at a reversal is caught by only two checks, because
  the trim checks accept one code either way.
- Swapping the early and late derates in the SDC leaves every slack row met, and the slow
  corner's setup even looks better (0.149 against 0.049 ns), so only the measured derate
  (``derate_pct`` of -5) catches it. That is the planted fault ``flow_derate_swapped``.
- With all four faults in CI, the fresh-clone run of ``b4dd9af`` caught every one and ended
  ``SIGNOFF PASS``, but took 37.2 minutes and 206.6 CPU minutes against 30 and 180, because the
  layout fault reruns the whole flow (40.0 CPU minutes and 13.7 minutes after the specification's
  checks). On a 2-core machine that would come to about 115 minutes against CI's cut-off of 120.
  The layout fault now runs under ``signoff run --release`` only, and the run of ``451a6bd``
  took 30.7 minutes and 172.2 CPU minutes, still 0.7 minutes over the wall budget.

Logic after the review of the landed receiver
---------------------------------------------

The figures below come from ``signoff sim signoff/wurrel.toml logic --corner tt`` on the branch
that carries these fixes, with every case generated again by ``make logic-cases``.

- A table whose level range lay below the ones (``level_top``) pinned the level at 63 with
  every err 1. The tap and boost then got no sign, froze starved at their reset codes (boost 15,
  tap 0), and STATUS reported converged. Each loop now records whether it froze starved or
  against an end code. A tap or boost frozen starved in the LMS step, or a level frozen at an end
  in the level pass, sets STATUS bit 14 (stuck) and ends the training without converged. A tap or
  boost at an end code is still a trained code. The ``level_top`` and ``level_bottom`` cases
  expected converged and now expect stuck. In ``level_bottom`` the level sits at 0 through the
  LMS step, the tap and boost starve there, and the level pass that used to recover it is never
  reached, which is the right outcome for codes that were never trained.
- The calibration window and the LMS blocks ended on an exact count. A write of LIMIT_LOOP that
  shortened the window below the running count let the count run on to its 16-bit wrap. Every
  count now ends at its limit or beyond, and a calibration window that overran is dropped
  without a step, because its ones were counted over more words than its half assumes. The
  ``limit_write`` cases write a window of 8 words at status poll 560, in the first calibration,
  and with the old compare all three end in a calibration time-out (109.4 us).
- The far end's idle was an open-loop wait. A first idle check at a fixed level before any trim
  was tried on paper and dropped, because an untrimmed error slicer with an offset above the
  check level reads as a live line (the ``offset_beyond_trim`` case at ff has 1.4 times the
  trim range there), and mid-scale lies above every one at ff at the top boost code. Each
  calibration is now followed by an idle check with the error slicer trimmed, a quarter of the
  level range above its zero (code 16), for one window. A quiet check leads to one more
  calibration from the trims found, then a second check, so the trims kept come from a
  calibration that began after a clean check. The first version went back to calibrate from the
  trims it had after a live check, and on a live line at ff the error trim crept up by a few
  codes each time until the check no longer saw the line (trim_error_miss of 20 after 25
  calibrations). A live check now clears the trims. A calibration time-out before the far end
  was confirmed idle sets STATUS bit 15 (no_idle) and names no slicer. The bench counts a
  beyond-trim case as flagged only when its time-out names a slicer, because the planted fault
  ``trim_end_not_failed`` otherwise left the ff case flagged by the idle check instead.
- START was dropped while the sequencer was busy, and START with SOFT_RESET in one write only
  stopped it. START now restarts from the top in any step. The ``restart`` cases write both at
  status poll 2500, in the LMS step, and with the old rule none converges.
- The harness returned each capture on the next clk_1g5 edge and applied codes at once, and a
  settle count of 3 words then integrated no stale word. It now holds each capture for the
  lane's decision latency and each code for the code path's latency, and scales tap 1 by its
  settled share, with the rest of the tap still on d(n-3). A new figure, ``stale_words``, counts
  the words that a loop or the calibration integrated while one of their bits was decided under
  other codes. At settle 3 it is 399 with the table's latencies and 0 without them, and 0 from
  settle 4 up. The ``settle_short`` cases run at settle 3 and expect stale words.
- The logic's trims were widened to 7 bits, sign and magnitude, -63 to +63, with the model
  tables' measured trim rows mapped onto the new codes in half steps. The slicer circuits for
  that width never landed, and ``rx_slicer`` and ``rx_errslicer`` still take ``r0..r4`` with
  ``r5`` as the sign, so the widening was taken out again. The logic, firmware, harness, model
  tables and cases are back on 6-bit trims (-31 to +31) with the register fields as before, the
  trim rows are the measured ones, and the trim checks accept one code either side of the
  nearest. The logic repairs above were kept.
- On the 6-bit trims ``ff_late_partner`` misses one check (``cal_passes`` 2 against 1, logic
  bench at tt, ``build/sim_logic``). The far end stays live through the first pass, and each
  calibration on the live line moves the error trim up by up to 9 codes, about 67 mV at the
  6-bit step, twice the voltage of the same creep on the 7-bit codes. At 43 us a check at code 16
  reads quiet with the error trim at 5, the confirming calibration takes it to 9, the second
  check reads quiet too, and the LMS starts on a live line. The second pass then times out with
  ``no_idle`` set, so the outcome is still flagged, but after two passes. The case stays in as a
  miss and no fix has been tried yet.
- The model tables now carry ``noise_mv``, ``tap_settled``, ``decision_latency_ui`` and
  ``code_latency_ui``, and a table without any of them is refused. Until their runs write them,
  the committed tables hold 1.5 mV, 0.9, 6.4 UI and 32 UI, which are placeholders, not
  measurements. The decision latency is read off ``rx_demux`` and no run measures the code path
  yet.
- The seed sweep (``make logic-sweep`` on ``e1b3a06``, every case at seeds 1 to 70, outside CI)
  missed 7 of 3360 runs. In ``ss_level_top`` the odd trim lands three codes from the nearest on
  6 seeds. The harness reckons the nearest trim without the crosstalk that the calibration
  short passes, and at the top boost code, where these trims are kept, that crosstalk is the
  largest. ``ff_cal_dither`` misses its level window by one code on one seed. Both stay listed
  in the sweep. A first sweep on ``32c538f`` also found the restart at status poll 2500 landing
  after the LMS step on 2 seeds at ss, so the restart cases now write at poll 2000, which is in
  the LMS step at every seed and corner.
  Both sweeps ran with the 7-bit trims and were not repeated on the 6-bit trims.

Front end headroom, calibration short and tap loop
--------------------------------------------------

- The CTLE's tails took 90 mV on their resistors, so at ss the falling side's tail ran near
  triode and the front end's fitted limit V_L fell to 204 mV against 299 mV at tt. Halving the
  resistors and doubling the tail fins at the same current raised it to 250 mV at ss, but tt rose
  to 362 mV, so the ratio only moved from 0.68 to 0.69 (model bench, ``build/sim_model_ss`` and
  ``build/sim_model_tt``). In the pulse run both corners still lose about a quarter of the falling
  side's tail current, and the summer alone compresses by 1 dB at 155 mV of input at ss against
  150 mV at tt. The CTLE's own output, fitted the same way, limits at 247 mV at ss against 414 mV
  at tt (pulse runs of the front end alone), so the rest of the gap lies in the CTLE at ss.
  Its second stage can swing at most twice its tail current times its load, 0.12 V of drop
  behind the divider. Loads of 400 ohm with no pull-down and the degeneration 1.58 times larger
  (capacitors 1.58 times smaller) keep the output common mode and raise that swing by 58%, but
  also raise the gain by 2 dB, and the pulse runs gave 292 mV at ss against 391 mV at tt, a ratio
  of 0.75. It was not taken, and the limit ratio stays unmet.
- Each tail draws its mismatch once for its whole instance, so halving its resistor raised the
  path offset sigma at ss from 38.2 to 43.0 mV and the worst residual after trim from 7.0 to
  8.9 mV (offset bench at ss, ``build/sim_offset_ss``).
- A third attempt first looked for the gap in pulse runs of the termination, CTLE and both
  summers alone behind the bench channel, at each corner's trained codes, with a run at a tenth
  of the swing as the linear reference and the limit fitted at the same 13 bit instants as the
  model bench. On the landed CTLE these give 217 mV at ss against 313 mV at tt (0.69,
  where the model bench on ``69f441e`` gives 202.21 against 298.78 mV, 0.68). Ideal current
  sources in place of the first stage's tails reached only 0.73, and in place of every tail also
  0.73. With the CTLE replaced by a linear copy of itself (its small-signal output scaled up) the
  summers alone limit at 370 mV at ss against 428 mV at tt, 0.86. The row can therefore be met
  in the CTLE only if it stays as linear at ss as it is at tt, and every change below that made
  it more linear at ss made it more linear at tt too.
- An slvt first-stage pair sits about 60 mV higher on its sources and gives the tails that much
  more V_DS. The ac bench at ss met every row (boost 14.58 dB at the top code, 12.63 dB with R
  and C 20% low, return loss -10.09 dB), but the model bench gave 223.99 mV at ss against
  333.76 mV at tt, 0.67, and the margin at ss fell from 37.85 to 31.49 mV (working tree of
  wip-frontend). Not taken.
- With every resistor of the first stage's degeneration doubled, its capacitors halved and its
  loads raised from 190 to 304 ohm to hold the gain, the first stage is nearly linear at both
  corners. The ac bench at ss met every row (boost 13.17 dB at the top code, 11.53 dB with R
  and C 20% low, return loss -10.12 dB, 6 GHz gain at the top code -2.81 dB against -2.53 dB).
  The model bench gave 252.98 mV at ss against 396.34 mV at tt, a ratio of 0.64, and raised the
  margin from 37.85 to 47.48 mV at ss and from 77.33 to 90.56 mV at tt (working tree of
  wip-frontend). The second stage then compresses at ss and hardly at all at tt. It was not
  taken, because the ratio moved away from its row, and the offset bench was not run on it.
  In front-end runs of this design at ss, ideal tails in the second stage, twice its
  degeneration, an sram pair, 1.15 times the bias current and a 17 mV higher output common
  mode left the CTLE's own limit between 250 and 302 mV (287 mV as it stands), while the ss
  devices at a 0.70 V supply gave 353 mV at the CTLE and 322 mV at the summers, 0.79 of the
  407 mV at tt. The rest of the gap points to supply headroom at ss rather than the tails.
- In the same front-end runs, first-stage degeneration 1.5 times larger with 1.26 times the
  loads gave 0.71, an lvt second-stage pair 0.69 at lower limits on both corners (its rising side
  runs out of V_DS), an sram second-stage pair 0.70 with the output common mode 12 mV higher,
  and 1.11 or 1.25 times the tail current at ss raised the gain as much as the limit. The
  doubled first-stage degeneration with 400 ohm second-stage loads, no pull-down and 1.58 times
  the second stage's degeneration gave 0.75 at 2.3 dB more gain, and with first-stage loads of
  247 ohm, which take most of that gain back, 0.67.
- Behind the bench channel the input common mode is 0.447 V at ss and 0.481 V at tt, not the
  0.508 and 0.535 V of the termination's divider, because the channel's laminate leakage (1 Mohm
  a conductor in each of 28 sections, about 36 kohm a side) loads the divider's 2 kohm. In a
  copy of the channel without that leakage the front-end runs gave 234 mV at ss against 343 mV
  at tt, 0.68, so a higher common mode does not close the gap either. This third attempt leaves
  the limit ratio unmet at 0.68 with the landed CTLE.
- A calibration short of 64 fins passed 70 to 81% of the signal. Sized for 10% it needs about
  5 ohm at ss, where the terminations are 60 ohm, and its off capacitance then costs 2.6 dB of
  return loss. 2304 fins gave a leak of 0.105 at ss with -10.31 dB, and 2560 fins give 0.095
  with -10.08 dB (model and ac benches at ss). No size meets both rows with more margin, because
  the PMOS's on resistance times its off capacitance is fixed by the kit.
- Those return losses were read on a sweep of 100 points a decade from 1 MHz, whose last point
  inside the band is 5.888 GHz, where the reflection at ss still rises by about 1.2 dB/GHz. With
  a point on 6 GHz itself (``aa437a9``) the 2560-fin short gave -9.96 dB at ss, a miss, and
  -10.91 and -11.11 dB at tt and ff (ac bench). At ss a pad carried 312 fF at 6 GHz, of which
  200 fF is the pad, 98 fF the off short (71 fF of it diffusion sidewall) and about 14 fF the
  CTLE (hand AC runs of the ac deck at code 15 with the short, the pads and the junction areas
  taken out in turn). The short's gate and body sit at a differential ground whatever drives
  them, so only its size and shape move that capacitance. In the same hand runs, with the leak
  from the model bench's lane AC deck at code 15 alone: 2496 fins in 16-fin devices gave
  -10.02 dB and 0.0974, 2432 fins -10.08 dB and 0.0996, and 2560 fins in 64-fin devices, whose
  diffusion ends are fewer, -10.04 dB and 0.0952. 2496 fins in 64-fin devices were taken:
  -10.09 dB at ss (ac bench) and a leak of 0.0973 at ss (model bench), and the fresh-clone CI
  of ``7cd2563`` gave the same.
- The direct tap loop at ss took 77.7 ps, of which the SR latch's own 90% point takes 62 ps.
  A load of 1 kohm cut it to 72.7 ps, and one of 600 ohm at 2.5 times the currents with an slvt
  tap pair of the same eight fins to 67.7 ps (tap-loop deck alone at ss, boost 12, tap 9). A load
  of 500 ohm gave 67.2 ps and a tap pair of six fins no gain, because the latch dominates. With
  the 40-fin pair the lane at ss measured 68.17 ps at its trained codes (``build/sim_lane_ss``).
- With the input pair at 32 fins the summer's gain fell from 1.5 to 1.3 at ss and the main
  cursor at tt from 166 to 142 mV, which took 9 mV off the ss margin. 40 fins, the same current
  density as before, restored it.
- The summer's 1 dB output swing is 209 mV at ss and 239 mV at tt, against 319 and 344 mV for the
  main cursor and four sigma of path offset. PMOS bleeders with 1.4 times the tail current, and
  a degenerated pair with two tails, reached only 220 to 258 mV, because the tails run out of
  headroom below an input common mode of 0.475 V at ss. Not mended.
- The channel's Touchstone file carried S22, S33, S34, S43 and S44 as zero, because its AC run
  drove only the victim's near end and the two aggressors and never probed an aggressor's near
  end. The deck now drives each of the four ports in turn and probes all four, so every term is
  measured, and the simulated network is reciprocal to 1e-6 of its largest term.
- ``make lane`` in a fresh clone stopped after 38 s because the lane needs ``wurrel_replay`` and
  the target built only the Python environment. It now builds the logic first.
- The lane bench cost 18.3 to 18.7 CPU minutes a corner. Its transient ran at a 1 ps ceiling on
  the step with the default solver, and 32 of its 200 bits only found the latency. With KLU and
  a 2 ps ceiling the summer outputs moved by at most 2.0 mV over the first 3 ns at tt, and the
  latency is now found on the 128 compared bits themselves, which leaves 168 bits.
- Global routing runs pin access, and the detailed router ran it again, about 4 CPU minutes each
  on one thread. The router now takes the stored access points and gives the same violations.
  Its first iteration alone still costs 15 CPU minutes on one thread and leaves 1,936
  violations at 45% utilisation and 0.60 density (1,925 at 35% and 0.50), most of them
  end-of-line keep-out and recheck on M2, where the power rails' followpins also run.

CTLE tails taken back
---------------------

- With the CTLE's tail resistors halved, the offset bench on the merged repairs (before the
  merge was committed, alone with the lane runs on the machine) gave a path offset sigma of
  52.3 mV at tt and 56.5 mV at ff, against 43.6 and 45.1 mV before, and a worst residual after
  trim of 15.4 mV at tt against the 10 mV row, with the trims reaching only 0.65 of four sigma.
  The tails' own mismatch, drawn once an instance, is degenerated by half the resistor. The
  halved tails had moved the limit ratio only from 0.68 to 0.69, so the CTLE went back to its
  landed tails, and the ratio figure, which was held against a tt limit copied from one run of
  that front end, went with it.

Flow CPU row at every corner
----------------------------

- The first fresh-clone CI run of the repairs started the flow bench at tt, ss and ff, three
  whole flows side by side, because the new row ``flow_cpu`` named no corner and signoff runs a
  bench at every corner that one of its rows asks for. That run was stopped after 25 minutes.
  The row now names the flow's own corner, as every other flow row does.

Lane at ff with a trained tap of 0
----------------------------------

- In the fresh-clone CI run of ``3eab211`` the logic trained tap code 0 at ff (boost 14, where
  the first post-cursor is 0.4 mV), and the lane's tap-loop run, which uses the trained codes,
  saw a step of 0.09 mV. The settled-share figure refuses a step that small, so the lane bench
  stopped before its transient at ff. A tap of 0 steers no current and has nothing to settle, so
  the bench now times the loop at full scale when the trained tap is 0 and prints the code it
  used. ``signoff sim signoff/wurrel.toml lane --corner ff`` on the mended bench gave 0 errors in
  128 bits, an eye of 177 mV and a model error of 8.0%.
- The same run's flow missed setup at the slow corner by 59.6 ps on clk_word paths from the
  captured word into the even trim, through the ones count, the overrun drop and the trim step
  that the logic repairs lengthened. It is not mended yet and stands in ``signoff/pending``.

Setup at the slow corner and the late partner
---------------------------------------------

- The flow's setup miss at the slow corner (-59.6 ps, fresh-clone CI of ``3eab211``) ran from
  the captured word through the 16-bit ones count, the window's overrun drop and the trim step.
  The three ones counts, the window flags and the window length are now registered before the
  trims, which step one word later. The calibration window restarts its settle count on the
  trim's step, so the first word counted after a step is as far from it as before. With a settle
  count of 4 words no stale word is integrated at tt, ss or ff, and with 3 the ``settle_short``
  cases still integrate some (491 against 497 before), so the boundary has not moved.
- With only the calibration registered, a timing run of the flow's floorplan (slow corner,
  ideal clocks) left 33 ps on the tap loop of the LMS, from the captured word through the error
  products, the block sums and the sign into the held-time counters. The LMS sums are now
  registered as well, and a word taken on the edge of a code step is dropped, so the settle
  count again starts at the step. The same floorplan run then gave 528 ps on every clk_word
  path. The whole flow on ``20f9cb1`` (``signoff sim signoff/wurrel.toml flow --corner tt`` with
  ``NUM_CORES=2``, 25.4 CPU minutes) routed with no violation and gave setup slack of 0.2132 ns
  at the slow corner and 0.3273 ns at the fast corner, and hold slack of 0.0558 and 0.0221 ns.
  The worst setup path is now a clk_1g5 path from the divider into the hold register's enable,
  and the worst clk_word path at the slow corner, into the error trim, has 329 ps. The same run
  on ``89fdffd``, before the window counter was shared, gave 0.2493 ns at the slow corner.
- The calibration registers alone changed ``ff_late_partner`` from a flagged second pass to
  converged on live data (33.7 us, logic bench at tt on the working tree of wip-logic). The idle check at level
  code 16 above the error slicer's zero was read quiet whenever a calibration on the live line
  had carried the error trim up by enough codes (9 codes, about 63 mV at ff, against a largest
  one at the top boost code of about 132 mV), so the outcome depended on a random walk.
- The check now has a second window below zero, with the error trim lowered, in which every
  err must be 1. No single threshold lies above every one of a live line and below every zero,
  so a live line fails one of the two windows whatever trim it left. The first try lowered the
  trim by 4 codes (about 28 mV) with the trained tap left on. In the second pass the tap's own
  feedback swings an idle summer output by the tap weight either side of zero, and
  ``tt_normal`` and ``ss_normal`` needed 11 and 12 calibrations instead of 4. The tap is now at
  code 0 through the check. With 4 and then 8 codes, ``ss_tap_bottom``, whose table puts 58 mV
  on tap code 0, still needed 31 calibrations and passed by chance. The trim is now lowered by
  12 codes (about 85 mV at ss, against 94 mV for level code 16), every case is back at its 4
  calibrations, and ``ff_late_partner`` ends in one pass at 109.4 us with ``no_idle`` set and no
  slicer named (logic bench at tt on ``89fdffd``, 48 cases, no failure). A run of
  ``scripts/logic_sweep.py`` over the ``late_partner``, ``partner_past_wait``, ``slow_partner``,
  ``tap_bottom``, ``normal`` and ``trim_choice`` cases of every corner at seeds 1 to 70 (1,260
  runs on ``fef6815``) missed no check, and every case with an idle partner took its 4
  calibrations at every seed.
- An error slicer whose trim lies within 12 codes of -31 gets a shallower window below zero. On
  a tap whose code 0 carries no weight, two codes are enough to clear the residual and the noise,
  so a good part ends with a false ``no_idle`` only at trim -30 or -31, which lies beyond 3.8
  sigma of path offset because the trims reach four.
- Every trim check accepted one code either side of the nearest, so no case pinned calibration's
  choice at a reversal. The ``trim_choice`` cases put each path offset 0.3 or 0.7 of a step past
  a trim code, with noise of half a step, so that one code of each reversal is clearly nearer
  half, and expect that code exactly. A trim search patched to keep the code after every
  reversal, and one patched to step back at every reversal, each ended one code off at the odd
  and error slicers at tt, ss and ff (the training harness built from each patched copy).

CPU of the lane, offset and model benches
-----------------------------------------

We measured where each bench spends its CPU before cutting anything. On ``0554bef``, with the
machine at a load of about 5, ``signoff sim signoff/wurrel.toml lane --corner tt`` took 11.83 CPU
minutes, against 23.0 in the fresh-clone CI of ``3eab211`` on fully loaded cores. Read from the
process table while it ran, or from a run of the same deck again, its decks took about 330 CPU s
for the 168-bit transient, 85 s for the lane AC, 82 s for the slicer steps, 45 to 50 s for each of
the two tap-loop runs, 23 s for the noise run, 20 to 33 s for the pulse run, 26 s for the
clock-to-sample search, 20 s for seed 1's own thresholds and 9 s for the tap steps. The offset bench at tt took 8.61 CPU minutes (2.94 for
the corner's table, 3.59 for the own thresholds in 58 transient rounds, 1.69 for training and the
residual in 22 rounds) and the model bench 3.78.

- The lane transient spent 89% of its time loading the BSIM-CMG devices, and its first 3 ns at
  tt took 3271 time points under a 2 ps ceiling. The transmitters' PWL sources and the clocks'
  pulse sources set about ten breakpoints a UI, and ngspice cuts its step to a small share of the
  interval at each one. The sources are now B sources of time, which set no breakpoint: 1508
  points and 32.6 CPU s against 58.3 s, with the summer outputs within 0.5 mV. The 3 ps ceiling
  that was no faster with the breakpoints then gave 1010 points and 20.9 CPU s, with the summer
  outputs within 2.8 mV on the edges and 1.0 mV at the sampling instants, and the supply current
  within 0.03%. Both were taken. ngspice extends a B source's pwl along its last segment, so the
  last segment is held flat.
- The tap loop flipped the odd decision at 650 ps and ran to 950 ps at a 0.5 ps step. Flips at
  650, 480 and 400 ps gave 52.17, 52.33 and 52.00 ps on the lane's tt codes, with the same step and
  settled share, so the spread is the time step and not settling. The flip is now at 400 ps and the
  run ends two UI after the odd edge that follows it (617 ps): 22.6 CPU s against 29.3 s, run side
  by side.
- The pulse run's operating point failed Newton and both gmin stepping methods before source
  stepping converged. Going straight to source stepping, as the lane AC does, took the run from
  32.9 to 19.0 CPU s at the model bench's tt codes, and the waveform came out the same to 1e-5 mV,
  because .ic holds the latches.
- The offset bench's threshold rounds failed gmin stepping on 6 of 22 rounds of the residual
  session at tt. With ``option gminsteps=0`` ahead of the rounds the session took 62.1 CPU s
  against 95.7 s run beside it, with the same rounds, and every record within 0.07 mV.
- Not taken: the noise run at 20 points a decade took 13.1 against 23.2 CPU s but lowered
  ``noise_mv`` by 0.7%. KLU with a 2 ps ceiling on the pulse run took 17.1 against 24.3 CPU s,
  within 0.19 mV at the bit instants, but after the source-stepping change it would save about
  5 s, and an operating point can fail under KLU. The lane AC's 448 points a sweep stay, since the
  phase of the channel's delay is unwrapped between them. The 24 tail bits stay: the captures
  start 16 UI after the lead-in and 128 compared bits need 16 whole captures, so only the lead-in
  could shrink, from 16 to 12 bits where the victim pulse has settled within 1%, which is 2% of the
  transient.
- Not changed here: the corner's slicer-step run, which every model, offset and lane run repeats
  (82 CPU s at tt), fails gmin stepping six times and drives its clocks from PWL sources. With
  ``option gminsteps=0`` ahead of its rounds, a copy of the model bench's tt deck took 43.9 against
  58.6 CPU s run beside it, with the same 14 rounds and every record within 0.21 mV. It belongs to
  the slicers' part and is left to it.

The lane's figures moved by at most 0.8 mV of eye height, 0.001 UI of eye width, 0.4 points of
model error and 0.2 ps of tap loop. The old tt column comes from ``signoff sim`` on ``0554bef``
(load about 5), the old ss and ff columns from the fresh-clone CI of ``3eab211`` (ff from the lane
alone on the final commit of that work), whose CPU was read on fully loaded cores. The new columns
come from ``signoff sim`` on the working tree of ``wip-cost`` at ``8623f4d``, one bench at a time
while the other parts ran theirs, at loads of 4 to 7.
Slicer memory and trim settling
-------------------------------

The slicer bench reads the flip of the data and the error slicer at trim -31 and +31 after a
forced 1 and after a forced 0, from four decisions after the operating point and again 30
decisions later, and reads every flip of a block at one delay after the clock edge. Figures
below come from that bench on the working tree of wip-slicer, at wire 1 unless stated. Reading
each pair at its own latest linear delay had given 0.1 mV less memory, but one pair read 11 mV
outside its probes at tt gave -1.1 mV, so the delay is now common to a block.

- On the landed slicers at ss the reads after a 1 and after a 0 differed by up to 3.8 mV while
  the trim gates still moved, and by 1.4 to 2.2 mV in the error slicer 30 decisions later. The
  threshold moved 3.9 to 4.2 mV between the two reads, and 5.3 mV and 5.2 mV at tt. At ss with
  wire 2 the bench could not finish, because a decision forced with 40 mV went the other way,
  and at ff the error slicer at trim -31 decided 1 on every probe from -247 to -123 mV.
- The review of the repairs put the memory on the unit gates. A first run at ss with wire 2
  probed every node at the next clock edge. The unit gates differed by less than 0.3 mV after a
  1 and after a 0. The drains had recharged only to 0.45 to 0.5 V and setb and resetb stood at
  0.59 and 0.68 V in the order of the last decision, because the slicer clock's low half lasts
  about 60 ps there and the drains also recharge the tail through the input pair and the trim
  units. The unit gates were what drifted, by 3.8 mV of gate voltage over 40 decisions,
  recovering through the 100 kohm divider and two one-fin pass gates.
- A divider 20 times stiffer, 16-fin rail and 8-fin driver pass gates, 100 fF on the reference
  and half the bit capacitors took the drift to 0.4 mV but left 2 to 7 mV of memory (ss, wire
  2). lvt equalisers across the drains and across setb and resetb with 8-fin drain and 4-fin
  output precharge left 0.2 to 0.6 mV, but the tap-loop deck at ss (boost 12, tap 9) then took
  72.7 ps against 68.2 ps, over the 70 ps row. The error slicer drives no tap, so it keeps that
  precharge and both equalisers, in slvt, and is left with 0.11 to 0.19 mV (0.22 to 0.27 mV
  once its latch was enlarged, below).
- In the data slicer slvt precharge devices with a two-fin equaliser across setb and resetb
  still left 0.7 to 0.8 mV at ss, at wire 1 and at wire 2. At the next edge every StrongARM
  node agreed within 0.1 mV after a 1 and after a 0, and only the latch differed. Driving the
  latch pull-ups from an ideal copy of setb and resetb, in a scratch copy only, left 0.02 mV,
  so the pull-up's gate charge, which depends on the bit its drain holds, was the cause.
- A PMOS capacitor from each StrongARM output to the opposite latch node cancels it. One lvt fin
  left -0.06 mV at ss but -0.70 mV at ff, one rvt fin 0.49 mV at ss, and two rvt fins 0.23 mV
  at ss and -0.02 mV at ff, which is what the data slicer has.
- Two-fin set and reset inverters, four-fin pull-ups and three-fin pull-downs in the data slicer
  win back the delay, and the tap-loop deck at ss gives 68.17 ps, as before.
- On the stiff reference the slicer bench read the data trims at 195, 213 and 234 mV at ss, tt
  and ff with the gates at 0.895 vdd, and the gates went down to 0.875 vdd to keep the step at
  ff under 8 mV. The model bench's slicer-step run then read 162, 160 and 152 mV for the data
  and 163 to 166, 160 and 147 mV for the error slicer at ss, tt and ff, under four sigma of
  path offset at tt and ff (173 and 181 mV). The two benches disagree on the trend over the
  corners: the slicer-step deck still drives its slicers through the summer's old 1.5 kohm
  where the slicer bench uses its 600 ohm, and that was not resolved. The gates now sit at
  0.905 vdd in rx_slicer and 0.825 vdd in rx_errslicer, which the slicer-step run reads as
  193, 194 and 185 mV with largest steps of 7.30, 7.27 and 7.10 mV (data) and 195, 198 and
  181 mV with 6.81, 6.89 and 6.42 mV (error) at tt, ss and ff, on the working tree of
  wip-slicer after ``1b3360c``. The datasheet's run had 182, 176 and 176 mV (data) and 193, 176
  and 183 mV (error). With these trims the model bench trained to converged at every corner
  (19.2 to 20.2 us), with ``pd_margin_mv`` of 78.1, 37.6 and 56.7 mV and a kickback of 9.0, 8.7
  and 7.5 mV at 150 mV. The error slicer's level reaches 292, 318 and 259 mV at tt, ss and
  ff against 258, 250 and 231 mV in the datasheet's run, which was not analysed further.
- With the neutralising capacitors and the larger latch devices together, the operating point
  of the whole receiver in the model bench's AC run failed source stepping and then the
  transient operating point at five of the first six boost codes at ss, and the model bench
  stopped. Either change alone converged. Two-fin NMOS keepers cured it but took the tap-loop
  deck to 69.7 ps; two-fin PMOS keepers cure it at 68.7 ps, which the data slicer has.
- The model bench's slicer-step search then gave up on the odd slicer's trim +31 at ss. Its flip
  lay within 10 uV of a bound that had decided barely, and the next pair, centred between the
  bounds with a 3 mV half-width, put a probe on that bound three times, where the latch could not
  decide by its read. A probe no longer lands on a bound: bounds closer than about one pair are
  straddled, and a wider pair keeps a quarter of its half-width inside them.
- With every wire load doubled at ss, the model bench's slicer-step search then gave up on the
  error slicer's trim 0 and -31, because a probe 3 mV above the flip left the latch at only 0.13
  to 0.45 V by the end of the half cycle that the lane gives a decision. The heavier precharge
  and equalisers slow the error slicer's flip there, with lvt devices as well as slvt. Two-fin
  set and reset inverters, four-fin pull-ups, three-fin pull-downs and two-fin PMOS keepers, as
  in the data slicer, let that run finish. On ``84ab3e2`` the model bench at ss with wire 2
  trains to converged in 19.1 us with ``pd_margin_mv`` at 36.8 mV, trims of 195 mV (data) and
  203 mV (error) and largest steps of 7.31 and 6.90 mV. The lane at ss with wire 2 was not run.
- Read with no warm-up, the first flips after the operating point at trim +31 at ss were 2.7 mV
  off the settled ones, 0.9 mV off two decisions later and within 0.2 mV from the fourth
  decision. The slicer-step deck, which the model and offset benches use, read its probes at
  the second and third decision, so its probes now follow four warm-up decisions, which makes
  each of its rounds about twice as long.

The slicer bench on the landed blocks and on the repaired ones, in mV:

.. list-table::
   :header-rows: 1

   * - Slicer bench, blocks of ``0554bef`` (landed) and the working tree after ``1b3360c`` (now)
     - tt
     - ss
     - ff
     - ss, wire 2
   * - ``slicer_memory_mv`` landed
     - 5.28
     - 3.77
     - did not finish
     - did not finish
   * - ``slicer_memory_mv`` now
     - 0.415
     - 0.368
     - 0.274
     - 0.304
   * - ``trim_settling_mv`` landed
     - 5.16
     - 4.19
     - did not finish
     - did not finish
   * - ``trim_settling_mv`` now
     - 0.026
     - 0.034
     - 0.009
     - 0.038

.. list-table::
   :header-rows: 1

   * - Lane figure
     - tt old
     - tt new
     - ss old
     - ss new
     - ff old
     - ff new
   * - Bit errors in 128 compared bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Eye height (mV)
     - 227.4
     - 226.6
     - 145
     - 145.2
     - 177
     - 177.7
   * - Eye width (UI)
     - 0.950
     - 0.951
     - 0.93
     - 0.931
     - 0.90
     - 0.900
   * - Energy (pJ/bit)
     - 0.237
     - 0.237
     - 0.178
     - 0.178
     - 0.322
     - 0.322
   * - Model error (%)
     - 1.3
     - 0.9
     - 5.4
     - 5.3
     - 8.0
     - 7.7
   * - Tap-1 loop (ps)
     - 52.2
     - 52.0
     - 68.2
     - 68.0
     - 42.2
     - 42.0
   * - Lane bench CPU (min)
     - 11.83
     - 6.07
     - 21.4
     - 5.44
     - 23.0
     - 6.46

The offset and model rows held as well. Old figures are from the fresh-clone CI of ``3eab211``,
new ones from the same runs of ``8623f4d`` (offset at tt at a load of about 6, model at tt at a
load of about 4).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt old
     - tt new
     - ss old
     - ss new
     - ff old
     - ff new
   * - Worst residual after trim (mV)
     - 7.4
     - 7.36
     - 9.0
     - 9.01
     - 6.3
     - 6.32
   * - Path offset sigma (mV)
     - 43.8
     - 43.84
     - 38.6
     - 38.59
     - 45.5
     - 45.47
   * - Largest trim step (mV)
     - 8.96
     - 8.96
     - 9.54
     - 9.54
     - 8.33
     - 8.33
   * - Calibration time-outs
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Offset bench CPU (min)
     - 24.88
     - 7.13
     - 21.91
     - 6.39
     - 23.45
     - 8.09
   * - Training time (us)
     - 20.2
     - 20.19
     - 19.4
     - 19.38
     - 20.3
     - 20.27
   * - Peak-distortion margin (mV)
     - 75.0
     - 74.98
     - 35.1
     - 35.12
     - 56.7
     - 56.69
   * - Calibration short's leak
     - 0.068
     - 0.068
     - 0.095
     - 0.095
     - 0.055
     - 0.055
   * - Model bench CPU (min)
     - 10.41
     - 3.13
     - 7.48
     - 2.40
     - 10.72
     - 3.21

The CPU columns are not alike: CI read the same benches two to three times higher on fully loaded
cores. Run one after the other at a load of about 4, the model bench at tt took 3.54 CPU minutes
on ``0554bef`` and 3.13 on ``8623f4d``. The offset bench at tt took 8.61 on ``0554bef`` and 7.13
on ``8623f4d``, and the lane 11.83 and 6.07, at loads of 5 to 7.

Flow CPU
--------

The figures below come from ``signoff sim signoff/wurrel.toml flow --corner tt`` with
``NUM_CORES=2`` on the working tree of wip-flow, on a machine shared with other runs, and from
single steps of the stock flow rerun on copies of that run on one thread.

- As landed (``0554bef``) the bench cost 31.6 CPU minutes. Detailed routing took 20.5 of them,
  in four passes of 8.3, 8.0, 3.1 and 0.6 CPU minutes that left 1,851, 143, 71 and 0 violations.
  Global routing took 3.4 (its pin access 2.3), the clock tree 2.8, placement 2.0, fill and the
  final report 1.1, synthesis and the floorplan 0.6 each, and the bench's own timing 0.5.
- The steps ahead of detailed routing cost far more CPU on two threads than on one and ran no
  faster. The clock tree took 165 against 65 CPU seconds (81 against 65 s of wall time) and
  global placement 58 against 29. The detailed router ran almost twice as fast on two threads
  for about 4% more CPU (its first pass 5.7 against 5.4 CPU minutes). ``flow/run.tcl`` now runs
  only detailed routing on ``NUM_CORES`` threads and the rest on one, and the flow no longer
  writes its own timing and power reports after each step, which the bench does not read.
  Synthesis to global routing came down from 9.4 to 4.7 CPU minutes, and fill and the final
  report from 1.1 to 0.5.
- Global routing now leaves 0.7 of M2 to pin access instead of the platform's 0.25. The detailed
  router's passes then left 1,526, 116, 39 and 0 violations, and its first pass took 5.4 CPU
  minutes on one thread against 6.7 as landed. The whole detailed route took 14.0 CPU minutes on
  one thread and 14.5 on two.
- Three other changes did not pay and were not taken. Padding every cell by one site in global
  and detailed placement (density 0.70) left 1,642 violations after the first pass, which took
  6.3 CPU minutes against 6.7. ``MAX_ROUTING_LAYER = M5`` made the first pass no faster (667
  violations and 3.5 CPU minutes at 60% of it, against 678 and 3.4). One tie cell for all 1,035 asynchronous set pins
  (``SKIP_REPAIR_TIE_FANOUT``) took 1,061 cells out, but the resizer left that net unbuffered
  across the whole die, where a glitch would set flops, so it was stopped before routing ended.
- With the first two changes the bench cost 20.55 CPU minutes against the 15 of ``flow_cpu``
  (detailed routing 14.9, global routing 2.4, the clock tree 0.8, placement 0.7, synthesis 0.45,
  fill and the final report 0.5, the bench's timing 0.5, the floorplan 0.3), with 0 violations
  and the same slacks within 2.3 ps. The router's first two passes took 12.0 CPU minutes of
  it, and the second costs about as much as the first while its violations lie all over the
  die, so the row cannot be met unless the first pass leaves few violations. None of the
  settings above came near that.
- The planted fault ``flow_derate_swapped``, applied to a copy of the same tree, still fails
  ``flow_derate`` with a measured derate of -5%, while every slack row is met (setup at the
  slow corner 0.1271 ns). That run cost 21.29 CPU minutes.

We took the row up again on ``d8af2ef``. The figures below come from the same bench, run on
scratch copies of the working tree of wip-flow with ``NUM_CORES`` as stated, on a machine shared
with other runs, and from the router's first pass alone (``-droute_end_iter 0``) rerun on copies
of those runs on one thread.

- On ``d8af2ef`` the bench cost 26.89 CPU minutes (``NUM_CORES=2``). Detailed routing took 21.4
  of them, in passes of 5.8, 6.9, 3.0, 0.4, 0.1 and 4.8 CPU minutes that left 1,681, 153, 47, 5, 5
  and 0 violations. The last pass is the router's own search around violations that the passes
  before it did not move, and for five violations it cost more than the third pass. Global
  routing took 2.4 (its pin access 2.2), placement 0.8, the final report 0.4, synthesis 0.4, the
  clock tree 0.3, the floorplan 0.3, fill 0.2 and the bench's timing 0.6. A rerun of the first
  pass gave the same 1,681 violations.
- The router's first three passes reroute every net of each tile of about 4 um that holds a
  violation, so the second pass costs as much as the first unless most of the 169 tiles are
  clean, which needs fewer than about 150 violations after the first. Of the 1,681, 570 were
  end-of-line keep-out on M2, 639 were rechecks on 85 nets (most of them the reset buffers' nets
  of 30 to 60 flops and the clock leaves) and 151 were spacing on M1. Counted by the cells whose
  pins on a violating net lie within 0.3 um of the violation, AO221, OA33, OA222, FA, AO32 and
  OA211 came to 1.1 to 6 violations a cell and the flops to 0.6, against 0.02 to 0.3 for
  inverters, NANDs, NORs, half adders and tie cells.
- Keeping AO221, AO222, AO32, OA211, OA222, OA33, OA22, OR4, OR5 and AND5 out of synthesis
  added 1.6% cells and cut the first pass to 1,196 violations, 225 of them keep-out on M2. The
  bench then cost 23.98 CPU minutes on one thread, with detailed routing 18.4 in passes of 6.2,
  7.3, 2.2, 0.4, 0.1 and 1.8 that left 1,196, 82, 32, 1, 1 and 0, setup slack of 0.1734 and 0.3291
  ns and hold slack of 0.0588 and 0.0237 ns at the slow and fast corners. This was taken. The
  second pass cost as much as before, because the violations still lay in every tile.
- Four more changes did not pay. Also keeping AO33, AND4 and NAND3 out left 1,230
  violations. Dropping the platform's adder cells as well gave 19% more cells from synthesis,
  so that run was stopped there. Clock routing from M2 instead of M4 left 787 violations at 80%
  of the pass against 788. Padding each cell by one site at 0.70 density left 1,176 after a pass
  of 6.3 CPU minutes, and that run was stopped in the second pass.
- At 60% utilisation and 0.70 density the first pass left 1,346 violations, 12% more, on 4%
  less wire, and cost 5.7 CPU minutes on one thread against 6.6 at 45% and 0.60. The bench cost
  19.56 CPU minutes (``NUM_CORES=2``, 12.7 minutes of wall time): detailed routing 14.0 in passes
  of 5.6, 6.3, 1.5 and 0.2 that left 1,346, 69, 27 and 0, global routing 2.6 (pin access 2.2),
  placement 0.8, synthesis 0.4, the final report 0.4, the clock tree 0.3, the floorplan 0.3,
  fill 0.2 and the bench's timing 0.7. It routed with no violation, with setup slack of 0.252
  and 0.3306 ns and hold slack of 0.0564 and 0.0216 ns at the slow and fast corners, and a
  measured derate of 5%. This was taken. No search around stubborn violations was needed in
  this run, where the two runs before spent 1.8 and 4.8 CPU minutes on it, so part of the gain
  is that.
- At 70% utilisation and 0.80 density the first pass left 1,454 violations for the same 5.6
  CPU minutes, and the passes after it cost more (6.2 and 3.3, leaving 120 and 56). The bench
  cost 22.8 CPU minutes (``NUM_CORES=2``), so 60% and 0.70 stay.
- The row is still missed. On this router the first two passes cost about 12 CPU minutes
  whenever the first leaves violations in most tiles, and the steps around detailed routing cost
  about 5.5, so 15 minutes needs a first pass with fewer than about 150 violations. The settings
  tried here left 1,180 to 1,450. The rechecks on the reset and clock nets and the keep-out
  between pin accesses on M2 are what remain.
- ``make flow`` on ``5fbd826`` (``NUM_CORES=2``, at a load of 6 to 9) routed through the same
  passes (1,346, 69, 27 and 0 violations), with detailed routing at 15.0 and global routing at 3.2
  CPU minutes against 14.0 and 2.6 in the bench run above, and ``doc/layout.png`` comes from it.

Slicer-step deck behind the old summer load
-------------------------------------------

- The slicer-step deck still drove each slicer through 1.5 kohm, the summer's load before the
  tap-loop repair, while the summer and the slicer bench have 600 ohm. Behind the higher
  resistance the slicer's kickback moves its input further while it decides, which is the likely
  reason why the steps read the trim's trend over the corners differently from the slicer bench
  (not run again to confirm). The deck now takes
  the summer's own 600 ohm, scaled with the resistors. On the merged tree (``50c77d5``) the model
  bench at tt then read a data trim reach of 217.6 mV with a largest step of 8.18 mV, and the
  offset bench at ss a worst residual of 6.68 mV, trim gains from 0.86 to 1.15 and a largest step
  over the samples of 8.68 mV (``signoff sim`` of each, run one beside the other).

- In the fresh-clone CI of ``0944f7d`` the worst residual after trim was 9.63 mV at tt, on the
  odd slicer of seed 2 (trim -7, trim gain 1.06), against 7.4 mV in that of ``3eab211``. With
  that gain one step is about 8.7 mV, so the next code up would have left about 0.9 mV, and
  calibration kept a code one away from the nearest. Not analysed yet. The row holds with 0.4 mV
  of room, and the offset bench now prints each slicer kind's worst residual and the seed of the
  worst of all, so the next run names the case.

Trim resolution
---------------

Twenty mismatch samples that the offset bench never drew gave trim gains from 0.73 to 1.38 and
a largest step of 10.1 mV at ss. For every step to stay at or under 7 mV on every sample while
the weakest still reaches four sigma of path offset (about 153 mV at ss), the nominal trim must
reach 210 mV at ss with no nominal step above 5.1 mV. The 5-bit magnitude does neither: the
slicer-step run of the model bench at ss on the working tree of wip-slicer after ``1b3360c``
reads 194 mV with a largest step of 7.27 mV, which give 142 mV and 10.0 mV at the two ends of
the gain spread.

We measured one unit set in a scratch copy of ``rx_slicer`` with nominal devices and its
reference at 0.81 vdd, reading the flip at codes 0 to 63 with the slicer bench's probe method
(600 ohm source), before the data gates went to 0.905 vdd:

- A 6-bit binary magnitude, bits of 1 to 32 one-fin rvt units on each side (63 against 31) and
  the sign on a seventh pin. At ss it reached 215 mV with a largest step of 4.56 mV (code 0 to
  1), a mean of 3.4 mV and 4.59 mV at the 31 to 32 carry. At ff it reached 253 mV with a largest
  step of 5.62 mV. Over the gain spread that is 157 mV and 6.3 mV at ss, which meets both, and
  185 mV and 7.8 mV at ff, where the reach meets four sigma (181 mV) but the largest step misses
  7 mV by 0.8 mV.
- The same set at 0.78 vdd reached 177 mV at ss with a largest step of 3.71 mV, which leaves
  the weakest sample at 129 mV.

These are nominal figures, and the slicer bench reads the trim's corner trend differently from
the slicer-step run (see above), so the ff figure needs the slicer-step run before it is
trusted. Each one-fin unit draws its own 15 mV threshold, about 12% of its current by hand
estimate, so a binary carry from 31 to 32 units moves by one unit with a sigma of about one
unit, and over twenty samples such a carry can step by about three units. The top bits would
have to be thermometer-coded segments. Neither that nor a reference that holds the trim flat
over the corners was built, and the 32 more unit fins on each drain were not checked against
the memory, the clock-to-q or the tap loop. A half-unit bit of two stacked fins under the
present 31 units was not measured.

The 6-bit magnitude needs one more trim pin on each slicer: ``rx_slicer`` would take ``r0`` to
``r5`` as the magnitude and ``r6`` as the sign, and ``rx_errslicer`` the same after its level
pins. ``wurrel_rx`` gains ``re6``, ``ro6`` and ``rx6``, and the logic's trims, the firmware's
register fields, the harness, the model tables and the slicer-step writer move from -31..+31 to
-63..+63.

We then built the 6-bit magnitude. Every figure below comes from the slicer-step run alone
(the model bench's ``slicer_steps`` in a scratch copy of the working tree of wip-slicer, one
variant a copy) and reads the flip at codes 0, 1, 16, 31, 32, 63, -16 and -63, among others, so
the step from code 0 to 1 and the binary carry from 31 to 32 are measured, not averaged. For
every sample's step to stay at or under 7 mV across gains up to 1.38 the nominal step must stay
at or under 5.07 mV, and the reach should be about 210 mV at ss and 250 mV at ff.

- 63 one-fin rvt units a side, bits of 1 to 32 units, gates at 0.80 vdd on the shared tail as
  before. The steps fell from 3.9 mV at code 1 to 2.2 mV near code 63 at ss, and the reach was
  176 mV at ss and 215 mV at ff with a first step of 5.13 mV there. At 0.83 vdd it was 213 mV
  with a first step of 4.79 mV at ss. The reach was only 42 to 45 largest steps, where ff needs
  49, so no reference could meet both ends.
- The same units with each bit's units on a resistor of their own to the tail (10 kohm over the
  bit's weight, gates at 0.905 vdd) stepped evenly: 4.21 mV at code 1 and 227 mV of reach at
  ss, 4.44 mV and 241 mV at ff, 54 largest steps. With 9.4 kohm the data slicer reached 231,
  233 and 247 mV at ss, tt and ff with a largest step of 4.32 to 4.58 mV, and the slicer bench
  at ss gave 0.438 mV of memory and 0.155 mV of settling. The tap loop, however, took 75.0 ps
  at ss against 70.0 ps with the slicer of ``d8af2ef`` (scratch run of the lane bench's tap-loop
  deck at boost 15, tap 63, trims at 0), because each drain carries 32 more unit fins. That
  would take ``tap1_loop_ss`` (68.5 ps in CI) over 70 ps, so the data slicers do not use it. The
  error slicer, which is not in the tap loop, does, with lvt units at 0.825 vdd on 11 kohm over
  the bit's weight: 222 mV at ss and ff with a largest step of 3.9 mV. On 10 kohm it reached
  about 235 mV at ss, where inputs 3 to 4 mV from the flip at trim -63 were still undecided when
  the latch was read, and the search gave up.
- Two diagnostic runs at ff without the resistors, one with a 64-fin tail and one with lvt
  units, were stopped before they finished to stay within our share of the machine. They gave
  no figure.
- For the data slicers the magnitude was rebuilt on 32 fins a drain, as many as the 5-bit trim
  had: bits 1 to 5 switch 1 to 16 one-fin units, each bit on a resistor of its own, and bit 0
  switches half a unit. slvt units were about twice too strong at 4 kohm. slvt units at 0.97
  vdd on 12 kohm reached about 271 mV at ff but about 305 mV at ss, where no probe pair at trim
  63 decided in time. lvt units at 0.905 vdd on 5 kohm were as strong at ss as at ff (255 and
  about 260 mV). The tap loop with 32 fins a drain took 70.0 ps at ss, as before.
- Bit 0 as one fin on twice the resistance stepped 0.7 of a unit. On 3.4 times the resistance
  it stepped half a unit at code 1, but code 31 to 32 stepped 7.55 mV at ss, and with bit 0 as
  two fins in series on the unit resistance 8.09 mV. Bits 1 to 3 gave 6% less a unit than bits 4
  and 5. The likely cause is the 0.15 fF of wire load on every source node, which delays the
  source of a one-fin bit, behind its large resistor, more than that of a 16-fin bit as the tail
  falls. With 0.15 fF a unit on every bit's source node, wire load included, the carry stepped
  4.02 mV and the largest step was bit 0's 4.34 mV at ss (5 kohm, stack on 3.9 kohm).
- With the stack's middle node carrying its own 0.15 fF of wire load, as every net must, bit 0
  stepped 3.77 mV alone at code 1 but about 2 mV with bits 1 to 4 on, so code 31 to 32 stepped
  5.25, 5.45 and 6.43 mV at ss, tt and ff (stack on 3.7 kohm, bits 1 to 5 on 4.75 kohm over their
  unit count). On 2.8 kohm it was 4.90, 5.06 and 6.08 mV, with 232 to 242 mV of reach.
- That design, committed as ``29e23bc``, took the lane's tap loop at ss to 71.0 ps (lane bench
  at ss), over ``tap1_loop_ss``. Scratch runs of the tap-loop deck at the lane's codes (boost 12,
  tap 11) gave 68.5 ps with the slicer of ``d8af2ef``, 71.0 ps with the source node loads to
  ground, 70.5 ps with half of them or with them and a 52 or 56-fin tail, and 69.5 ps without
  them or with them tied to the tail instead, which left the carry at about 8 mV. The loads
  went, and bits 1 to 3 moved to 0.92, 0.85 and then 0.75 of their share of resistance instead,
  which gave 7.55, 6.47 and 3.82 mV from code 31 to 32 at ss. The last is the design kept: 259 mV
  of reach at ss and 266 mV at ff, no step over 4.56 mV at ss and 4.50 mV at ff (slicer-step
  run), and 69.5 ps in the tap-loop deck at ss.
- The error slicer keeps 1 to 32 one-fin units a side on 11 kohm over the bit's weight, and its
  source nodes carry their wire load alone. With 0.15 fF a unit on them, as in the data
  slicers, its memory at trim -63 was 0.598 and 0.607 mV at ss on 8.4 and 9.3 kohm (slicer
  bench), over the 0.5 mV of ``slicer_memory``, and 9.3 kohm reached only 200 mV at ss. Without
  them the slicer bench gives 0.438 mV at ss. Its reach of about 222 mV misses the 250 mV at ff
  that a gain of 0.73 would need. Without the loads its small bits lag as the data slicers'
  did, and code 31 to 32 steps 7.98 mV at ss (model bench on ``29e23bc``), against about
  3.4 mV elsewhere. We kept the memory row and list the step.
- On twenty seeds that no recorded run drew before (``make offset-fresh`` on ``06318e5``, the
  trims of ``4f19ba7``) the worst residual was 8.33 mV at ss but 15.03 mV at tt, over the 10 mV
  of ``offset_residual``: sample 514's even slicer moved 31 mV at trim -4 where its model row,
  the nominal row times its gain from trim -16, gave 15 mV. A slicer-step run at tt afterwards
  (scratch copy of ``4f19ba7``, codes 0, 1, 2, 4, 8, 15, 16, -4 and +-63, nominal devices)
  read 3.74, 8.94, 18.44, 37.34, 66.9 and 67.74 mV at codes 1, 2, 4, 8, 15 and 16. Bits 1 to 3,
  on three quarters of their share of resistance, are 5 to 10% strong a unit when the other bits
  are off, so the curve bulges up to 3.7 mV above the straight line that the model table draws
  between codes 1 and 16, code 1 to 2 steps 5.2 mV and code 15 to 16 only 0.84 mV. The offset
  bench's table probes only codes 0, 1, 16, 31, 32 and 63 (and -16, -63) and so does not see
  it. A 2:1 error at trim -4 on one sample is more than that bulge, so the sample's own units
  add to it. Not fixed in the time: probing codes 2 to 15 in the slicer-step run, and sizing
  bits 1 to 3 between the exact share (8 mV carry) and three quarters of it, are the next
  steps. Nothing was designed on the fresh seeds.

Measured latencies
------------------

The harness holds each capture for the decision latency and each code for the code latency.
Both were placeholders (6.4 UI read off ``rx_demux`` by hand, and 32 UI for the code path).
The demux bench now derives the decision latency from its own run, the flow bench prints the
routed code path, and the model bench runs one transient of code steps at every corner
(``code_steps.sp``) and writes both into its tables.

- The hand reading of the decision latency was 1.3 UI short. The demux bench puts the
  clk_1g5 edge that takes a word into the logic 7.68, 8.31 and 7.29 UI after the odd clock
  edge of the word's newest bit at tt, ss and ff (demux bench on ``e6c34f4``). The cause of
  the difference was not traced. The tables take a budget of 9 UI, the most for which the
  harness still holds a capture for one clk_1g5 period, and the bench's ``decision_latency``
  row holds it.
- The first code-step deck stepped the tap and the level at one instant on one front end. The
  level units charge their gates through the error slicer's common-mode sense, which moved the
  summer output by about 5% of a tap step for many nanoseconds and made the tap read 8.2 ns
  instead of 73 ps (tt). The level now steps 1 ns after the tap.
- With a 20 ps ceiling on the time step the code-step run stopped with a time step too small
  at 134 ps on a code inverter of the CTLE. A 1 ps step over 30 ns cost 6 CPU minutes, so the
  run takes a 10 ps ceiling, which cost 24 to 35 CPU seconds in the model bench runs on
  ``e6c34f4`` with the bench's other runs beside it.
- The level DAC is slow. Each level unit gate is charged from the error slicer's common-mode
  sense (two 100 kohm resistors and 20 fF) through one pmos fin, so the largest gate (64 fF)
  took 18.3 ns at tt and 25.7 ns at ss to reach 97% of its swing on a step from code 31 to 32
  (code-step deck run by hand on the working tree of ``wip-latency``). With the logic's budget
  that is 318 UI at ss, beyond the 256 UI that the harness accepts for a latency. On that carry
  the five lower gates discharge within about 1.5 ns, so the threshold falls by about 31 codes
  before it rises to the new one. The model bench steps the level from 23 to 24 instead, inside
  the trained codes (17 to 25), where the largest gate that switches is 16 fF, and the tables
  take 5.0 ns at ff, 7.8 ns at tt and 11.1 ns at ss from it. A stiff reference for the level
  gates was the cure, and it was not built then (see Level gate settling below).
- The boost step leaves the CTLE output with an overshoot and a tail of several nanoseconds,
  4.2 ns at tt and 5.2 ns at ss to 97% from code 11 to 12. The tail was not analysed further.

Trims back to 7 bits in the logic
---------------------------------

- The logic, firmware, harness and cases are back on 7-bit trims, -63 to +63, driven as sign and
  magnitude on 7 pins for the 6-bit magnitude above. The committed model tables still hold trim
  rows measured on the 6-bit trims, so the case generator maps them onto half steps as before,
  until the model bench's tables of the new slicers replace them. The longest training of a
  converging case rose from 28.3 to 28.7 us (``ff_tap_top`` and ``tt_ctle_offset``), and the
  ``trim_reach`` cases, whose first calibration walks 60 codes, take 32.3 to 32.8 us (logic bench
  at tt, on ``d8af2ef`` and ``7d8af5e``).
- The idle check's window below zero moved the error trim by 12 codes of the 6-bit trims. On the
  new codes it moves by 24, which keeps the same voltage on the half-step rows: 84.7, 80.7 and
  80.6 mV from code 0 at tt, ss and ff, against 91.1, 94.6 and 78.5 mV for level code 16 (the
  committed model tables). The 6-bit magnitude measured in a scratch slicer has a mean step of
  3.4 mV at ss, which gives about the same 82 mV.
- With one code either side of the nearest accepted on the 7-bit codes, ``ss_level_top`` missed
  by two codes at the odd slicer (``trim_odd_miss`` 2, logic bench at tt on the working tree of
  wip-logic). Its training ends stuck after one pass, so its trims were found at boost 15, and
  the harness judged them against the nearest trim at the final boost code, 11, where the odd
  path offset is two codes larger. The trims found were the nearest at boost 15 at every slicer.
  The harness now judges the trims at the boost code of the pass that found them, which is the
  final code in every case that converges, and ``ss_level_top`` misses by 0.

Level gate settling
-------------------

The level unit gates were charged from the error slicer's common-mode sense alone (two 100 kohm
resistors and 20 fF on cm) through one pmos fin a bit. On the step from 31 to 32 the top bit's
64 fF pulled cm down by a third, and the sense recharged both. The top gate reached 97% of the
common mode 25.4, 17.6 and 11.4 ns after its pin at ss, tt and ff (code-step deck with the level
probes and cm, run by hand on the blocks of ``ad0c377``). A divider of vdd, as for the trim
units, was not taken, because the level's weight is set by the unit gates against the input
pair, and the sensed common mode follows the summer output from corner to corner. The gates now
take their charge from a 4 pF reservoir on cm.

- With eight-fin pass gates on every bit (sixteen on the top bit) and two-fin code inverters,
  every gate settled within 1.3 ns at ss, and the wide pass gates' own channel charge dipped cm by
  1.6%. The model bench on ``3f0cc39`` at ss gave 319.7 mV of level full scale against 313.4 mV.
- The reservoir alone, on the one-fin pass gates, took 5.8 ns at ss (model bench on ``fb89900``).
  One lvt pmos fin passes only 12 uA at ss with its gate at ground and its source at cm, so the top
  gate's 77 fF slews at 0.13 V/ns. An earlier hand run that gave 0.4 ns for this case had the
  sixteen-fin pass gate in it.
- Two and four fins on the pass gates of bits 4 and 5 keep the other bits as they were. A carry
  dips cm by 1.6% (0.4867 to 0.4790 V at ss, hand run), and the sense restores it with a time
  constant of 50 kohm times the reservoir, 200 ns at tt.
- The code-step deck still had six trim pins on each slicer after the 6-bit trim magnitude was
  merged, so the model bench stopped at its code-step run at every corner (model bench at ss on
  the tree of ``ad0c377``). It now wires and holds the seventh pin. Its operating point then
  failed at tt and ff (time step too small at a CTLE code inverter), so it takes rshunt like the
  other decks that hold a whole path.

The slicer-step run reads the level higher than before, by 2.7% at ss and tt. That run starts
every probe from the operating point and reads after four decisions. A hand transient of the
error slicer alone at ss, at level 63 with the clock running (about 1 CPU minute a run), shows
why. With 20 fF on cm, the tail edges pulled cm and the unit gates down by 2.4 mV within the
first decision, and the sense then took tens of nanoseconds to bring them back. The top gate sat
at 479.7 mV at the fifth decision and was still rising through 483.1 mV at 20 ns. With the
reservoir it sits at 483.4 mV from the fifth decision on and ends at 483.7 mV. The gates settle to
the same voltage in both designs, within 0.6 mV. The old run therefore read the level before its
gates had settled, and the new figures are those of a running slicer.

The figures below are from the model bench on ``ad0c377`` with the deck's seventh trim pin (before)
and on ``c714d5f`` (after). The step from 31 to 32 before is the hand run above. The code latency
before is that of the step from 23 to 24 that the tables then held, and at ff it is the committed
table's, from the model bench on ``e6c34f4``, since the bench's own run at ff stopped at the code
steps before the deck took rshunt.

======  =============  ==========  ==================
corner  step 31 to 32  boost step  code latency
======  =============  ==========  ==================
ss      25.4 to 1.47   5.15 ns     142.8 to 71.4 UI
tt      17.6 to 0.85   4.23 ns     102.7 to 60.4 UI
ff      11.4 to 0.49   3.83 ns     69.4 to 55.6 UI
======  =============  ==========  ==================

======  ================  ===============  ===============
corner  level full scale  mean level step  max level step
======  ================  ===============  ===============
ss      313.4 to 321.8    4.98 to 5.11     7.08 to 7.19
tt      323.2 to 332.1    5.13 to 5.27     6.89 to 7.02
ff      327.9 to 336.6    5.20 to 5.34     6.89 to 7.01
======  ================  ===============  ===============

Steps are in ns and level figures in mV. The boost step is now the slowest code step at every
corner, so the tables' code latency is the logic's 800 ps and the boost step.

The slicer bench gives the same slicer_memory and trim_settling on ``ad0c377`` and ``c714d5f``
at every corner, to 0.001 mV (0.434 and 0.155 mV at ss). At tt the shorter code latency and the
higher level reading moved the trained codes (boost 10 to 11, tap 9 to 7, level 25 to 23), and
pd_margin went from 77.9 to 73.6 mV.

Merging the trims, the latencies and the level gates
----------------------------------------------------

- The first fresh-clone CI of the merged tree (``5764a01``) failed two benches that each branch
  had passed alone. The flow bench's code-path run, written while the trims had 6 bits, counted
  35 code pins where the 7-bit trims give 38 (b 4, t 6, l 6, three trims of 7 and cal), and
  stopped the bench, so every flow row gave no value. The count is now 38; the same script on
  that run's routed design gave 686.4 ps.
- In the same run the lane at ff stopped in the clock-to-sample deck, whose operating point found
  no solution by gmin or source stepping ("trouble with node cp", singular matrices at the data
  slicer's neutralising devices). That deck was the one whole-path deck without rshunt. With
  ``.option rshunt=1e8``, as the others have, the lane bench at ff on ``3689675`` met every row
  (0 errors, eye 187.6 mV, tap loop 44.5 ps, 10.41 CPU minutes). Which of the merged changes
  (the slicers' source resistors, the level reservoir) tipped the operating point was not
  traced.
- The offset bench now runs each threshold round in two ngspice sessions at once, each with half
  the samples, because it was the longest job of CI (about 16 minutes of wall time at ss). On the
  merged tree at ss, with the machine loaded to about 12, it took 13.4 minutes and 21.4 CPU
  minutes (``signoff sim`` of the offset bench on ``5694980``).
- The second fresh-clone CI of the merged tree (``3689675``) met every specification row but
  ``flow_cpu`` and still ended ``SIGNOFF FAIL``: under the planted fault ``summer_pair_flavour``
  the model bench at tt ran past its 20 minutes, so ``training_time`` gave no value there and the
  fault check found no row that went from pass to fail (at ff it failed as it should, 106.7 us
  and not converged; at ss it converged in 30.2 us). The lane AC deck's source stepping failed
  at boost code 8 with the fault's summer pair, and ngspice fell to a transient operating point
  that took minutes a code. Run by hand on that fault run's own deck, 400 source steps
  (``itl6=400``) and gmin stepping each converged through code 8 in about 47 s, and the deck now
  takes 400 source steps. The same run took 44.3 minutes and 199.5 CPU minutes (``ci_budget`` in
  ``signoff/pending``).
