Wurrel receiver datasheet
=========================

Wurrel receives 12 Gb/s NRZ on the ASAP7 predictive FinFET kit at 0.7 V and hands eight bits
at 1.5 GHz to the logic. It is a schematic design. Nothing analog is drawn, every analog figure
below comes from ngspice on the blocks' SPICE netlists with 0.15 fF on every local net, and the
channel is the project's own coupled RLGC model. Only the logic is laid out, by the kit's stock
OpenROAD flow. No standard's channel or compliance is claimed.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 0.700 V
     - 25 C
     - nominal
   * - ss
     - slow
     - 0.665 V
     - 105 C
     - 20% high
   * - ff
     - fast
     - 0.735 V
     - 0 C
     - 20% low

Blocks and ports
----------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Function
   * - rx_term
     - ``inp inn cal vcm vdd vss``
     - 50 ohm from each pad to vcm, which a divider with 2 pF of decoupling sets. ``cal`` shorts
       the pads through a PMOS of 2496 fins in 64-fin devices, sized to pass at most a tenth of
       the signal
   * - rx_ctle
     - ``inp inn outp outn b0..b3 vdd vss``
     - two degenerated NMOS stages with resistive loads. Each code bit shorts one R-C unit in
       each stage, so Rs rises and Cs falls together and every unit keeps R*C = 200 ps (zero at
       0.8 GHz at tt)
   * - rx_summer
     - ``inp inn outp outn fbp fbn t0..t5 cal vdd vss``
     - 40-fin input pair and 8-fin slvt tap pair on 600 ohm loads. The 6-bit binary tap DAC of
       switched resistors has top steps of about half its mean step, and ``cal`` turns the tap
       off
   * - rx_slicer
     - ``inp inn ck q qb r0..r6 vdd vss``
     - StrongARM with buffered SR latch and a charge-cancelling dummy on each input. slvt
       precharge and a clocked equaliser across the regeneration nodes, with a capacitor from
       each output to the opposite latch node that cancels the latch's own memory, clear the
       last decision each cycle. ``r6`` is the trim sign (high lowers the threshold) and
       ``r0..r5`` the 6-bit magnitude of a trim whose unit gates sit on a stiff divider from
       vdd. ``r1..r5`` switch 1 to 16 units a side, each bit's units on a source resistor of
       their own, and ``r0`` one unit on a resistor that halves its step
   * - rx_errslicer
     - ``inp inn ck q qb l0..l5 r0..r6 vdd vss``
     - the same StrongARM whose threshold is raised by the 6-bit level, with the same trim pins
       on 1 to 32 units a side, each bit's units on a source resistor of their own, and clocked
       equalisers across both its drains and its regeneration nodes
   * - rx_demux
     - ``de deb do dob e eb ck ckb d0..d7 err clk_1g5 vdd vss``
     - static master-slave flops that retime each half-rate stream, shift it 1:4 and divide the
       clock by 2 and 4. ``d0`` is the oldest bit, even bits land on ``d0 d2 d4 d6``, ``err``
       belongs to the bit on ``d0``, and every output changes on the falling edge of
       ``clk_1g5``
   * - rx_clkbuf
     - ``cki ckbi ck_e ck_o ck_x ck_d ckb_d vdd vss``
     - an inverter chain for each clock, driven from the two bench clocks
   * - wurrel_rx
     - ``inp inn cki ckbi cal b0..b3 t0..t5 l0..l5 re0..re6 ro0..ro6 rx0..rx6 d0..d7 err
       clk_1g5 vdd vss``
     - the top level, which only wires the blocks. ``re``, ``ro`` and ``rx`` are the trims of
       the even, odd and error slicers, bit 6 the sign, as ``wurrel_dig`` drives them

Code inputs are CMOS levels, static during a lane run, and every bus is written LSB first.

Logic
-----

``wurrel_dig`` captures the demux's eight bits and ``err`` on the rising edge of ``clk_1g5``,
divides that clock by four into ``clk_word`` (375 MHz) and runs everything else on it: the
32-bit word, the register block and the sequencer that trains the lane. The C firmware in
``fw/`` drives it through the register block.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk_1g5_i``
     - in
     - 1
     - 1.5 GHz clock from ``rx_demux``
   * - ``rst_ni``
     - in
     - 1
     - asynchronous reset, active low, synchronised into each clock
   * - ``d_i``
     - in
     - 8
     - demux bits, ``d_i[0]`` the oldest; even-slicer bits on 0, 2, 4 and 6
   * - ``err_i``
     - in
     - 1
     - error slicer bit, belonging to the bit on ``d_i[0]``
   * - ``clk_word_o``
     - out
     - 1
     - ``clk_1g5`` divided by four, from a register
   * - ``word_o``
     - out
     - 32
     - four captures, oldest in bits 7:0, so ``word_o[0]`` is the oldest bit
   * - ``word_err_o``
     - out
     - 4
     - ``err`` of each capture, bit k with ``word_o[8k]``
   * - ``psel_i``, ``penable_i``, ``pwrite_i``, ``paddr_i[7:0]``, ``pwdata_i[31:0]``
     - in
     -
     - APB-style register access on ``clk_word_o``
   * - ``prdata_o[31:0]``, ``pready_o``
     - out
     -
     - read data, ready
   * - ``b_o``
     - out
     - 4
     - CTLE boost code
   * - ``t_o``
     - out
     - 6
     - DFE tap code
   * - ``l_o``
     - out
     - 6
     - error slicer level code
   * - ``re_o``, ``ro_o``, ``rx_o``
     - out
     - 7 each
     - trims of the even, odd and error slicers, -63 to +63, bit 6 the sign (set for a negative
       trim), bits 5:0 the magnitude; a positive trim raises the slicer's threshold
   * - ``cal_o``
     - out
     - 1
     - shorts the input at the termination and turns the tap off
   * - ``idle_req_o``
     - out
     - 1
     - asks the far end to go idle

Registers, 32 bits at byte addresses on ``clk_word``:

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
   * - 0x00
     - CTRL
     - [0] start, [1] soft reset (both self-clearing), [2] manual override of the codes,
       [3] manual idle request, [4] manual cal. Start restarts training from the top in any
       step, also when soft reset is set in the same write
   * - 0x04
     - STATUS
     - [0] busy, [1] done, [7:4] step, [8] calibration time-out, [9] LMS time-out,
       [10] converged, [13:11] slicers that timed out in calibration (even, odd, error),
       [14] stuck, [15] no_idle
   * - 0x08
     - CODES0
     - [3:0] boost, [13:8] tap, [21:16] level. A read returns the outputs, and a write takes
       effect under override
   * - 0x0C
     - CODES1
     - [6:0] even trim, [14:8] odd trim, [22:16] error trim, each sign and magnitude as on
       its port
   * - 0x10
     - LIMIT_CAL
     - [19:0] time-out of each calibration pass, its calibrations and idle checks together,
       ``clk_word`` cycles (reset 40,000, 106.7 us)
   * - 0x14
     - LIMIT_LMS
     - [19:0] time-out of the LMS passes together (reset 40,000)
   * - 0x18
     - LIMIT_WAIT
     - [15:0] wait after asserting the idle request, [31:16] after releasing it (reset 1,024 each)
   * - 0x1C
     - LIMIT_LOOP
     - [3:0] window of calibration and of the idle check, 2^n words (6)

       [7:4], [11:8], [15:12] LMS blocks of the level, tap and boost, 2^n words (5, 5, 6)

       [19:16] reversals before a freeze (6)

       [27:20] step requests at an end code before a freeze, and blocks without a sign before
       a tap or boost freeze while the level is pinned (8)

       [31:28] words skipped after a step or before a check (8)
   * - 0x20
     - TIMER
     - ``clk_word`` cycles since start, held once done is set

The sequencer steps through these values of STATUS step:

.. list-table::
   :header-rows: 1

   * - Step
     - State
   * - 0
     - idle, and after done
   * - 1
     - idle requested, waiting
   * - 2
     - first calibration, boost 15, level 0, ``cal`` closed
   * - 9
     - idle check after the first calibration, ``cal`` open, level 16
   * - 3
     - idle released, waiting
   * - 4
     - sign-sign LMS of level, tap and boost
   * - 5
     - idle requested, waiting
   * - 6
     - second calibration at the trained boost
   * - 10
     - idle check after the second calibration
   * - 7
     - released, waiting
   * - 8
     - level-only pass with tap and boost held, then done

Each trim steps toward the minority sign while the majority holds, stops at the first
reversal and keeps the code whose count of ones lies nearer half. A trim that reaches its end
still one-sided ends training with the calibration time-out set, the slicer named in bits 13:11
and converged clear.

After each calibration the far end stays asked to be idle, ``cal`` opens, the tap goes to code
0, and the error slicer is checked in two windows on either side of its calibrated zero. In the
first it is held at level code 16, a quarter of its range above zero, and must see no ``err``
one. In the second its trim is moved 24 codes below the calibrated code, about as far below zero
as the level was above, and it must see no ``err`` zero. A live line fails at least one of the
two whatever trim a calibration on it found, because no one threshold lies above every one of
the data and below every zero. A check with both windows clean leads to one more calibration
from the trims found and a second check, and the step moves on once that second check is clean
as well, so the trims kept come from a calibration that began after a clean check. A window
that sees the other side clears the trims and calibrates again from zero, because trims found
on a live line carry the error slicer up the data. LIMIT_CAL bounds the whole pass. If it
expires in a calibration that followed a clean check, the calibration time-out names the slicers that had not finished. If it expires
anywhere else in the pass, no_idle is set with the time-out and no slicer is named.

In LMS, ``err`` is used only for bits decided 1. The level follows ``err``, the tap ``err``
times d(n-1) and the boost ``err`` times d(n-2), each summed over a block before it steps. A
block whose share of ``err`` ones lies outside 1/8 to 7/8 takes its sign from the minority side
alone. The boost counts reversals only once the tap and the level have reached their dither or
an end code, and freezes after the set count of reversals at the code it held longer, then the
tap and the level, and a loop held against an end code freezes there. A tap or boost at an end
code is a trained code. A tap or boost that froze for want of a sign in step 4, or a level that
froze at an end code in step 8, ends training with stuck set and converged clear, and the
firmware reports a failure. Converged is set only at the end of step 8 without stuck. Every
window and block ends at its limit or beyond, so a LIMIT_LOOP write during training never leaves
a count to run to its wrap, and a calibration window that overran is dropped without a step.

Figures
-------

Unless a section names another run, every figure here comes from one run of ``.ci/run`` in a
fresh clone of commit ``3689675``, at the three locked corners. The ac and model benches run
without mismatch, the lane on mismatch seed 1 and the offset bench on 20 mismatch seeds. In this
run 37 of the 38 rows of the specification passed, and the one open row is the flow's own CPU
time (``flow_cpu``, listed in ``signoff/pending``). CI caught three of the four planted faults.
Under ``summer_pair_flavour`` the model bench at tt did not finish within its 20 minutes, so that
fault was not counted as caught, and the run ended ``SIGNOFF FAIL``. The whole run took 44.3
minutes of wall time and 199.5 CPU minutes. The eye, training and bathtub plots in ``doc/`` were
drawn from the fresh-clone CI run of ``0944f7d``, before the 6-bit trims, the layout plot from
``make flow`` on ``5fbd826``, and the channel plot from the channel's own AC deck. Since
``3689675`` the lane AC deck's operating point takes 400 source steps (``23e629d``), the ac
bench reads the return loss on a point at 6 GHz itself (``aa437a9``) and the calibration short
is 2496 fins in 64-fin devices (``6254d5b``). The fresh-clone CI run of ``7cd2563``, which holds
all three, ended SIGNOFF OPEN with exit 0: 37 of 38 rows passed, ``flow_cpu`` open, all four
faults caught, in 35.3 minutes and 205.6 CPU minutes. Its figures for the return loss and the
short's leak are given below where they are named, and the README gives all of its results.

The channel's Touchstone file, which the ac bench writes, holds every term of the four-port,
because its AC run drives each port in turn with the others matched. At 6 GHz the channel loses
16.24 dB, and the far-end crosstalk of each aggressor lies 24.75 dB below the through.

CTLE boost at 6 GHz over DC, by code (ac bench, CTLE ports, both summers as load):

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 2
     - 4
     - 6
     - 8
     - 10
     - 12
     - 13
     - 14
     - 15
   * - tt (dB)
     - 0.20
     - 3.20
     - 5.70
     - 7.86
     - 9.68
     - 11.32
     - 12.86
     - 13.54
     - 14.18
     - 14.80
   * - ss (dB)
     - 0.71
     - 3.34
     - 5.58
     - 7.53
     - 9.22
     - 10.75
     - 12.17
     - 12.82
     - 13.43
     - 14.03
   * - ff (dB)
     - 0.01
     - 3.11
     - 5.60
     - 7.76
     - 9.54
     - 11.11
     - 12.57
     - 13.19
     - 13.78
     - 14.33

Every code boosts more than the one below it, by at least 0.62 dB at tt, 0.59 dB at ss and
0.56 dB at ff, and by at least 0.51 dB at ss with resistors and capacitors 20% low.

At the top code the CTLE's gain is -15.7 dB at DC and -0.9 dB at 6 GHz at tt, -16.6 dB and
-2.5 dB at ss, and -17.2 dB and -5.2 dB at ss with resistors and capacitors 20% low, where the
top-code boost is 12.03 dB. Return loss to 6 GHz with the pads, worst over a sweep whose last
point in the band is 6 GHz itself, is -11.05 dB at tt, -10.09 dB at ss and -11.23 dB at ff, and
-11.34 dB at ss with resistors and capacitors 20% low (fresh-clone CI run of ``7cd2563``). At ss
the reflection is worst at 6 GHz, where the calibration short's off capacitance sets it. The
short is sized between the two rows that it trades: at ss it lies 0.09 dB inside the -10 dB row
and passes 0.097 of the signal against the 0.10 of ``cal_leak``.

The lane runs PRBS-7 at 12 Gb/s through the coupled channel, with both aggressors on other seeds
at their worst delay for the lane's own pattern. The transient runs under KLU with a 3 ps ceiling
on the step, its transmitters and clocks written as functions of time, and simulates 168 bits, of which 128 are compared on the words that ``wurrel_dig``
assembled. Those 128 bits also find the latency. It runs on mismatch seed 1 with the codes and
trims that the logic trained on the model of that sample:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Bit errors, of 128 compared
     - 0
     - 0
     - 0
   * - Eye height at the summer output, each half-rate path
     - 232 mV
     - 140 mV
     - 188 mV
   * - Eye width at the summer output
     - 0.94 UI
     - 0.93 UI
     - 0.90 UI
   * - Energy of all seven blocks
     - 0.266 pJ/bit
     - 0.201 pJ/bit
     - 0.362 pJ/bit
   * - Trained boost, tap and level codes
     - 10, 9, 24
     - 12, 12, 18
     - 13, 1, 17
   * - Trained trims, even, odd, error
     - -6, -12, +9
     - -4, -7, +12
     - -6, -13, +8
   * - Model eye on the lane's bits, and its error
     - 229 mV, 1.1%
     - 148 mV, 5.5%
     - 195 mV, 4.0%
   * - Clock pin to sampling instant
     - 26.1 ps
     - 36.0 ps
     - 20.5 ps
   * - Direct tap loop to 90% settled
     - 52.5 ps
     - 69.5 ps
     - 44.5 ps
   * - Tap 1 settled at t*
     - 1.017
     - 1.012
     - 1.047
   * - CPU time of the bench
     - 11.0 min
     - 9.9 min
     - 11.3 min

The eye is read at the model's instant t* with the sent bits, on each half-rate summer for its
own bits, because each slicer is trimmed against its own path's offset. Seed 1's odd path sits
about 30 mV from its even path at the top boost code at tt. The direct tap loop at ss takes
69.5 ps of the 83.3 ps UI, within the 70 ps row (68.5 ps in the CI run of ``0944f7d`` with the
5-bit trims, 77.7 ps on ``451a6bd`` with 1.5 kohm summer loads).

Slicers and front end, from the model bench (threshold steps referred to the summer output,
differential):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Error slicer level, full scale (mean step)
     - 332 mV (5.3 mV)
     - 322 mV (5.1 mV)
     - 337 mV (5.3 mV)
   * - Data slicers' trim range (largest step)
     - 259 mV (4.78 mV)
     - 259 mV (4.84 mV)
     - 266 mV (4.50 mV)
   * - Error slicer trim range (largest step)
     - 213 mV (5.22 mV)
     - 218 mV (7.13 mV)
     - 219 mV (5.04 mV)
   * - Tap weight at code 63
     - 111 mV
     - 97 mV
     - 118 mV
   * - Kickback into the summer output at 150 mV
     - 8.5 mV
     - 8.4 mV
     - 7.3 mV
   * - Share of the signal past the closed ``cal`` short, top code (CI of ``7cd2563``)
     - 7.0%
     - 9.7%
     - 5.7%
   * - Summer gain
     - 1.80
     - 1.51
     - 1.92
   * - Summer output swing at 1 dB compression
     - 232 mV
     - 208 mV
     - 254 mV
   * - Main cursor and four sigma of path offset
     - 349 mV
     - 303 mV
     - 310 mV
   * - Front end noise at the summer output (rms)
     - 1.84 mV
     - 1.84 mV
     - 1.78 mV
   * - Slicer memory, worst of both slicers at both trim ends (slicer bench)
     - 0.28 mV
     - 0.43 mV
     - 0.19 mV
   * - Threshold move over 30 decisions at trim -63 (slicer bench)
     - 0.06 mV
     - 0.16 mV
     - 0.01 mV

The trims are sign and a 6-bit magnitude, -63 to +63. The trim range is the smaller of its two
ends, over both data slicers for the data row. Both trim ranges hold with the tap at code 21,
whose summer output common mode the slicer-step run sets. With the tap off, where calibration
walks the trims, the trims reach well short of these ranges. The slicer-step run reads codes 0,
1, 16, 31, 32 and 63 (and -16, -63), so the largest step includes code 0 to 1 and the carry from
31 to 32 but not code 1 to 2, which a separate run at tt on ``4f19ba7`` read as 5.2 mV for the
data slicers (design failures, section Trim resolution). The error slicer's largest step at ss
is its carry from code 31 to 32, where its small bits give less than their share. The slicer
memory at ss (0.434 mV) is the error slicer's at trim -63. The ``cal`` short passes at most 9.7%
of the signal against the 10% row (70 to 81% with the short of 64 fins in all on ``451a6bd``),
and the sequencer still asks the far end to go idle and checks that it did. The summer's linear
range falls 56 to 117 mV short of the main cursor plus four sigma of path offset, which stands
open as ``summer_range`` in ``signoff/pending``. That demand still takes the path sigma as a
fixed 45.1 mV, from the offset run of ``451a6bd``.

The noise comes from a ``.noise`` run of the termination, CTLE and summer with the slicers as
load, from 1 MHz to 30 GHz at boost codes 0 and 15, the larger of the two kept. The tap DAC's
top steps are about half its mean step, and the model takes the tap's weight at every code from
the tap-step run.

Offsets before and after trim
-----------------------------

The offset bench draws 20 named seeds (1 to 20) with 15 mV of threshold sigma on every device,
the tap DAC's binary groups at 15 mV/sqrt(m), under the lane's own names inside ``wurrel_rx``.
For each sample it takes every slicer's whole-path offset at the summer output, with ``cal``
closed, the tap off and the level at zero, from operating points of the front end at every
boost code and a transient of the three slicers. It measures each slicer's own trim gain,
trains ``wurrel_dig`` on the model of that sample, and brackets each trim it found on the
transistors. The slicers' thresholds, and so the residuals, are read at the summer output's
common mode with the tap at code 21, which neither calibration (tap off) nor the trained lane
sees.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Path offset sigma before trim, start code 15
     - 43.1 mV
     - 38.5 mV
     - 44.9 mV
   * - Path offset sigma before trim, trained code
     - 43.7 mV
     - 38.6 mV
     - 45.2 mV
   * - Residual after trim, worst of 60 slicers
     - 6.7 mV
     - 4.4 mV
     - 5.9 mV
   * - Worst residual of the even, odd and error slicers
     - 4.6, 6.7, 3.6 mV
     - 4.4, 4.4, 4.4 mV
     - 5.9, 4.2, 2.8 mV
   * - Sample and slicer of the worst residual
     - 1, odd (trim -12, gain 1.105)
     - 14, error (trim +21, gain 0.991)
     - 18, even (trim +7, gain 1.019)
   * - Calibration time-outs
     - 0
     - 0
     - 0
   * - Trim gain of the samples against nominal
     - 0.81 to 1.20
     - 0.83 to 1.28
     - 0.83 to 1.16
   * - Weakest sample's trim reach with the tap at code 21, against four sigma
     - 190 mV, 1.09
     - 194 mV, 1.25
     - 196 mV, 1.08
   * - Largest trim step with a sample's own gain
     - 5.7 mV
     - 8.2 mV
     - 5.4 mV
   * - Tap DAC monotonic, samples of 20 (worst DNL)
     - 20 (-0.62 LSB)
     - 20 (-0.63 LSB)
     - 20 (-0.63 LSB)
   * - CPU minutes
     - 21.3
     - 22.2
     - 21.4

Every residual meets the 10 mV row. The worst residuals are larger than half a step, most
likely because each sample's trims are modelled as the nominal row times one gain, measured at
one code, while its units' own mismatch moves other codes by a few mV. The weakest reach is an
error slicer's, and the 8.2 mV step at ss is the error slicer's carry from code 31 to 32 times
its sample's gain, over the 7 mV that the trims are sized to (``trim_spread_samples`` in
``signoff/pending``). That reach holds with the tap at code 21. With the tap off the nominal
error trim alone reaches less than four sigma of the path sigma, so a path offset of that size
ends calibration in a flagged time-out (``trim_common_mode`` in ``signoff/pending``). The
bench's own runs on ``4f19ba7`` gave nearly the same sigma, gains, reach and steps, but a
worst residual of 8.0 mV at ss (sample 18, even slicer, trim +6), where this run gives 4.4 mV on the error slicer of sample 14.

The offset bench on twenty seeds that no recorded run drew before (501 to 520, ``make
offset-fresh`` on ``06318e5``, a separate run at ss and tt) has a note of its own, Offset run on
fresh seeds. It misses the 10 mV row at tt with 15.03 mV (sample 514, even slicer, trim -4) and
meets it at ss with 8.33 mV, with a path sigma of 53.7 and 44.9 mV and the weakest reach at 0.906
of four sigma at tt. That stands open as ``fresh_seed_residual`` in ``signoff/pending``.

The lane's mismatch sample, seed 1, has path offsets of -22.5, -52.4 and +35.2 mV at the top
boost code at tt on the even, odd and error slicers (lane bench).

Without mismatch the front end still has offsets of its own at rest, which the model bench takes
from the same operating points and puts in the model's table. The largest over the sixteen boost
codes is 0.00 mV at tt, 0.04 mV at ss and 0.00 mV at ff (model bench, even, odd and error paths).

Training on the model
---------------------

The model bench trains ``wurrel_dig`` under Verilator with the firmware, on a table of the
corner's cursors, crosstalk, tap, level and trim steps. The harness adds Gaussian noise at each
decision with the sigma of the front end's noise run, holds each capture for the decision
latency and each code for the code latency, and applies tap 1 in its settled share at t*, with
the rest on d(n-3). The decision latency is the budget of 9 UI that the demux bench's row
``decision_latency`` holds (7.68, 8.31 and 7.29 UI measured at tt, ss and ff). The code latency
is the flow bench's budget of 800 ps for the logic's path to the code pins (row ``code_path``,
686.4 ps measured on the routed logic at the slow corner) plus the slowest step of the model
bench's code-step run, the boost's 4.23, 5.15 and 3.83 ns to 97%, which gives 60.4, 71.4 and
55.6 UI at tt, ss and ff. The tap steps in 82, 100 and 67 ps and the level from 23 to 24 in 0.85,
1.47 and 0.49 ns. The settled share comes from a tap-loop run at
the top boost and tap codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Training time, converged
     - 20.3 us
     - 20.3 us
     - 19.7 us
   * - Trained boost, tap and level codes
     - 11, 7, 23
     - 11, 14, 18
     - 13, 1, 17
   * - Tap 1 settled at t*
     - 0.994
     - 0.977
     - 1.000
   * - Large-signal limit V_L
     - 296 mV
     - 204 mV
     - 552 mV
   * - Half-eye budget
     - 28.2 mV
     - 29.5 mV
     - 27.4 mV
   * - Peak-distortion margin at the trained codes
     - 73.6 mV
     - 32.7 mV
     - 57.9 mV
   * - Small-signal search's margin
     - 88.8 mV
     - 42.8 mV
     - 71.0 mV

A transient pulse of the whole receiver at the trained codes checks the AC-derived pulse and
sets the front end's large-signal limit, v = V_L tanh(x / V_L). The peak-distortion margin
takes every aggressor at its worst alignment, through that limit, less the half-eye budget of
10 mV offset, 5 mV sensitivity, the unsettled share of 2*h1 and seven sigma of noise. The limit
at ss is 0.69 of tt's. ``limit_ratio`` in ``signoff/pending`` aims for 0.85 and is not built,
after three recorded attempts.

``doc/training_tt.png`` and ``doc/bathtub_ss.png`` come from the fresh-clone CI run of
``0944f7d``, before the 6-bit trims, whose model takes the front end's own noise and the
measured settled share of the tap. The bathtub is a model estimate with Gaussian noise and 1.0 ps rms of Gaussian jitter, and
proves no rate on the transistors.

Logic bench
-----------

The logic bench runs ``wurrel_dig`` with the firmware under Verilator in 54 cases, and a reset
test under Icarus. The cases use the committed model tables of every corner, taken from the
merged tree with the measured latencies and the 7-bit trims, and include a
``trim_reach`` case at each corner whose first calibration walks 60 codes. All 1,275 checks
pass, every case passes, three beyond-trim cases end in a calibration time-out that names a
slicer, and no output bit is unknown after reset (logic bench in this run, 0.17 CPU minutes). In
the ``late_partner`` cases, which pass, the far end stays live through the first pass, and the
idle check's window below zero must see it and end the pass once, flagged with no_idle and no
slicer named. The
seed sweep of ``make logic-sweep`` ran on ``9027457``, before the 6-bit trims, and was not run
again (``logic_seed_sweep`` in ``signoff/pending``).

Logic after layout
------------------

``wurrel_dig`` goes through the kit's stock OpenROAD flow on its asap7 platform, run by
``flow/run.tcl`` on the design folder ``flow/wurrel_dig/``. Synthesis maps the RTL at the slow
corner, and every repair step sees both the slow and the fast corner. The flow bench then times
the routed design with its extracted parasitics and propagated clocks in OpenROAD's timer, one
corner a session, and fails on any endpoint without a check or any net without parasitics (none
in this run). The flow places at 60% utilisation and 0.70 density and keeps the complex AND-OR
and OR-AND cells and the widest gates out of synthesis. Synthesis gave 8,674 cells (1,140 um2)
on a die 45.6 um square (synthesis report and final DEF of this run). The final DEF holds 9,770
cells besides the fill, decap and tap cells, and the routing log gives 1,228 um2 of design area
at 65% utilisation.

``clk_1g5`` is timed at 666.667 ps on ``clk_1g5_i``. ``clk_word`` is generated from it, divided by
four, at the buffer behind the divider register. The word crossing from ``hold_q`` is a multicycle
path of two ``clk_1g5`` cycles for setup, because ``hold_q`` holds for four cycles and is sampled
two cycles after it loads. A derate of 5% is applied early and late at both corners
(``set_timing_derate`` 0.95 and 1.05).

The demux changes ``d_i`` and ``err_i`` after the falling edge of ``clk_1g5``, so the flow takes
them as input delays from that edge. ``flow/wurrel_dig/demux_delays.sdc`` holds the least minimum
and the greatest maximum of the demux bench at the three corners, rounded outward to 0.1 ps, and
the demux bench checks every run against them:

.. list-table::
   :header-rows: 1

   * - Demux clock-to-data delay
     - tt
     - ss
     - ff
     - Flow's input delay
   * - Least
     - 10.31 ps
     - 15.53 ps
     - 7.19 ps
     - 7.1 ps (min)
   * - Greatest
     - 14.00 ps
     - 19.00 ps
     - 10.68 ps
     - 19.0 ps (max)

The flow bench's figures, each held by a row of the specification:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Routed design
   * - Detailed-route violations
     - 0
     - 0
   * - Derate, early and late
     - at least 5%
     - 5%
   * - Period timed for ``clk_1g5``
     - at most 0.6667 ns
     - 0.666667 ns
   * - Period timed for ``clk_word``
     - at most 2.6667 ns
     - 2.666668 ns
   * - Worst setup slack, slow corner
     - at least 0 ns
     - 0.238 ns
   * - Worst hold slack, slow corner
     - at least 0 ns
     - 0.0598 ns
   * - Worst setup slack, fast corner
     - at least 0 ns
     - 0.330 ns
   * - Worst hold slack, fast corner
     - at least 0 ns
     - 0.0253 ns
   * - ``clk_1g5_i`` edge to the latest code pin, slow corner
     - at most 800 ps
     - 686.4 ps
   * - CPU time of the bench
     - at most 15 min
     - 25.1 min (missed)

The calibration registers each word's ones counts and window flags before its trim steps, and
the LMS its error-product sums before its loops, which took the slow corner's setup slack from
-59.6 ps on ``3eab211`` to positive. The flow runs every step but detailed routing on one thread,
leaves M2 to pin access and writes no per-step reports. In this run the router's first pass left
1,215 violations and its later passes 69, 25, 1, 1 and 0, and the bench cost 25.1 CPU minutes
against 19.56 in its own run on the settings of ``37ca158``, so ``flow_cpu`` stands open in
``signoff/pending``. ``doc/layout.png`` shows the routed logic of ``make flow`` on ``5fbd826``,
metal 1 to metal 7.

Crossed corners
---------------

The locked corners pair slow devices with a hot die and a low supply, and fast devices with a
cold die and a high supply. ``make crossed`` (``scripts/corners.tcl crossed -jobs 4``) ran each
block's shortest bench, the ac bench for the termination, CTLE and summers and the model bench
for the slicers, clock buffer and training, once at each crossing that the specification's
ranges allow, and the lane at the two crossings ranked worst, in the clone of the fresh-clone CI
run of ``0944f7d``. These runs predate the 6-bit trims and were not repeated on ``3689675``.
The file's header says that the tree held uncommitted changes: the only one
was ``doc/wire2.rst``, which the ``make wire2`` run beside it had just written. The full tables
are in ``doc/crossed.rst``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 0 C
     - ff, 105 C, 0.665 V
     - ss, R and C 20% low
     - ff, R and C 20% high
     - tt, R and C 20% high
   * - Boost, top and bottom code
     - 14.71, 0.37 dB
     - 13.03, 0.19 dB
     - 12.03, 0.60 dB
     - 16.57, -0.17 dB
     - 15.55, 0.14 dB
   * - Return loss
     - -10.07 dB
     - -11.22 dB
     - -11.33 dB
     - -9.96 dB (missed)
     - -10.02 dB
   * - Least boost step from one code to the next
     - 0.61 dB
     - 0.53 dB
     - 0.51 dB
     - 0.70 dB
     - 0.66 dB
   * - Training time
     - 21.3 us
     - 18.9 us
     - 18.6 us
     - 331 us, not converged (missed)
     - 22.1 us
   * - Trained boost, tap, level
     - 12, 18, 29
     - 15, 0, 10
     - 15, 1, 7
     - 10, 27, 63
     - 11, 17, 37
   * - Share of err ones at the level
     - 0.55
     - 0.40
     - 0.07
     - 0.53
     - 0.54
   * - Main cursor (model)
     - 179 mV
     - 80 mV
     - 51 mV
     - 327 mV
     - 238 mV
   * - Peak-distortion margin (model, stretch)
     - 65.8 mV
     - 22.3 mV
     - 7.0 mV (missed)
     - 101.3 mV
     - 75.3 mV
   * - Calibration short's leak
     - 0.081
     - 0.070
     - 0.109 (missed)
     - 0.048
     - 0.065
   * - Data and error trim steps, largest
     - 6.68, 6.45 mV
     - 8.03, 7.70 mV
     - 6.57, 6.41 mV
     - 9.46, 8.42 mV
     - 8.47, 7.88 mV
   * - Kickback at 150 mV
     - 11.6 mV
     - 7.8 mV
     - 7.3 mV
     - 2.9 mV
     - 8.1 mV

The lane ran at the two crossings ranked worst (a training that did not converge first, then the
lowest margin), on mismatch seed 1:

.. list-table::
   :header-rows: 1

   * - Lane figure
     - ss, R and C 20% low
     - ff, R and C 20% high
   * - Bit errors, of 128 compared
     - 0
     - 0
   * - Eye height, each half-rate path
     - 68.0 mV
     - 237.4 mV
   * - Eye width
     - 0.88 UI
     - 0.90 UI
   * - Model eye and its error
     - 72.7 mV, 6.8%
     - 290.5 mV, 22.4% (missed)
   * - Energy
     - 0.251 pJ/bit
     - 0.284 pJ/bit
   * - Direct tap loop
     - 70.0 ps
     - 44.5 ps
   * - Trained boost, tap, level
     - 15, 1, 6
     - 9, 34, 63

Both lanes carried every compared bit without error. What fails at the crossings, each listed in
``signoff/pending`` under a key with no colon:

- With R and C 20% low at ss the front end loses about 5 dB of gain, the main cursor falls to
  51 mV and the peak-distortion margin to 7.0 mV, under the stretch row's 20 mV
  (``crossed_ss_rc_low_margin``). The closed calibration short passes 0.109 of the signal there,
  over the 0.10 of ``cal_leak`` (``crossed_ss_rc_low_cal_leak``). On the 6-bit trims the model
  bench there stops in its slicer-step run before it reaches the leak
  (``crossed_ss_rc_low_slicer_steps``).
- With R and C 20% high at ff the main cursor reaches 327 mV, above the error slicer's level
  range of 309 mV, so the level ends at its top code and training ends with stuck set and
  converged clear after 331 us, as the logic repairs meant it to. The lane's model eye there
  differs from the transistors' by 22.4% (``crossed_ff_rc_high_level``). At the same crossing
  the return loss is -9.96 dB (``crossed_ff_rc_high_return_loss``; -9.97 dB with the 2496-fin
  short of ``6254d5b`` read at 6 GHz itself, ac bench at that crossing) and the largest trim step of
  the 5-bit trims 9.46 mV, over the 8 mV that the trims are sized to. With the 6-bit trims of
  ``4f19ba7`` the slicer-step run alone at that crossing gives 4.47 mV (data) and 4.73 mV
  (error), with 244 and 184 mV of reach (scratch copy of the tree, not ``make crossed``).
- At ss and 0 C the slicers kick 11.6 mV back into the summer output at 150 mV (15.3 mV on
  ``451a6bd``), which the model does not carry.

Doubled wire loads
------------------

Nothing analog is drawn, so every local net's 0.15 fF estimate is doubled (``wire`` = 2) as the
stand-in for layout. ``make wire2`` (``scripts/corners.tcl wire2 -jobs 4``), in the clone of the
fresh-clone CI run of ``0944f7d``, ran the ac, model and lane benches at each locked corner with
``WURREL_WIRE=2``, against that CI run at wire 1. These runs predate the 6-bit trims and were
not repeated on ``3689675``. The full tables are in ``doc/wire2.rst``.

.. list-table::
   :header-rows: 1

   * - Figure, wire 1 to wire 2
     - tt
     - ss
     - ff
   * - Boost at the top code
     - 14.80 to 14.80 dB
     - 14.03 to 14.03 dB
     - 14.33 to 14.34 dB
   * - Lane eye height
     - 229.2 to 229.0 mV
     - 138.6 to 138.8 mV
     - 186.9 to 180.9 mV
   * - Lane eye width
     - 0.950 to 0.936 UI
     - 0.935 to 0.935 UI
     - 0.899 to 0.894 UI
   * - Direct tap loop
     - 52.0 to 55.5 ps
     - 68.5 to 73.5 ps
     - 44.0 to 45.0 ps
   * - Bit errors, model agreement
     - 0, 0.0%
     - 0, 6.7%
     - 0, 5.8%
   * - Peak-distortion margin (model bench)
     - 78.1 to 73.9 mV
     - 32.4 to 36.8 mV
     - 56.7 to 56.6 mV

Every bench completed at every corner, at ss too, where the slicer memory had stopped the
slicer-step search on ``451a6bd``. The boost moves by at most 0.01 dB and the eye by at most
6 mV. The direct tap loop at ss slows by 5 ps to 73.5 ps, over the 70 ps that the ``tap1_loop_ss``
row holds at wire 1, so the loop keeps no room for the loads that the second tap and the edge
slicers will add. That stands in ``signoff/pending`` as ``wire2_tap_loop_ss``.
