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
- With mismatch on, the summer's tap DAC is not monotonic (DNL down to -10 LSB over 10 seeds),
  because an ``m`` factor shares one threshold draw. The lane runs without mismatch, and this
  stands open for the offset bench.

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
