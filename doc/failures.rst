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
  A nodeset picks a state for each. ngspice took ``{vdd}`` there as zero, so the bench writes the
  corner's supply as a number.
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
- The error slicer's level reaches 164 to 183 mV, not the 250 mV aimed at, with steps of 4 mV at
  the bottom and about 2 mV at the top. This stands open.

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
