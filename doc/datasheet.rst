Wurrel receiver datasheet
=========================

Wurrel receives 12 Gb/s NRZ on the ASAP7 predictive FinFET kit at 0.7 V and hands eight bits
at 1.5 GHz to the logic. It is a schematic design: nothing analog is drawn, every analog figure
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
     - 50 ohm from each pad to vcm, vcm from a divider with 2 pF of decoupling; ``cal`` shorts the
       pads through a PMOS switch
   * - rx_ctle
     - ``inp inn outp outn b0..b3 vdd vss``
     - two degenerated NMOS stages with resistive loads; each code bit shorts one R-C unit in
       each stage, so Rs rises and Cs falls together and every unit keeps R*C = 200 ps (zero at
       0.8 GHz at tt)
   * - rx_summer
     - ``inp inn outp outn fbp fbn t0..t5 cal vdd vss``
     - input pair and tap pair on 1.5 kohm loads; 6-bit binary tap DAC of switched resistors,
       whose top steps are about half its mean step; ``cal`` turns the tap off
   * - rx_slicer
     - ``inp inn ck q qb r0..r5 vdd vss``
     - StrongARM with buffered SR latch and a charge-cancelling dummy on each input; ``r5`` is
       the trim sign (high lowers the threshold), ``r0..r4`` the magnitude of a trim whose unit
       gates sit on a divider from vdd
   * - rx_errslicer
     - ``inp inn ck q qb l0..l5 r0..r5 vdd vss``
     - the same StrongARM whose threshold is raised by the 6-bit level, with the same trim
   * - rx_demux
     - ``de deb do dob e eb ck ckb d0..d7 err clk_1g5 vdd vss``
     - static master-slave flops: each half-rate stream retimed and shifted 1:4, the clock
       divided by 2 and 4; ``d0`` is the oldest bit, even bits land on ``d0 d2 d4 d6``,
       ``err`` belongs to the bit on ``d0``, and every output changes on the falling edge of
       ``clk_1g5``
   * - rx_clkbuf
     - ``cki ckbi ck_e ck_o ck_x ck_d ckb_d vdd vss``
     - one inverter chain a clock from the two bench clocks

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
     - 6 each
     - trims of the even, odd and error slicers, bit 5 the sign (set for a negative trim), bits
       4:0 the magnitude; a positive trim raises the slicer's threshold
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
       [3] manual idle request, [4] manual cal
   * - 0x04
     - STATUS
     - [0] busy, [1] done, [7:4] step, [8] calibration time-out, [9] LMS time-out,
       [10] converged, [13:11] slicers that timed out in calibration (even, odd, error)
   * - 0x08
     - CODES0
     - [3:0] boost, [13:8] tap, [21:16] level; reads the outputs, writes take effect under override
   * - 0x0C
     - CODES1
     - [5:0] even trim, [13:8] odd trim, [21:16] error trim
   * - 0x10
     - LIMIT_CAL
     - [19:0] time-out of each calibration pass, ``clk_word`` cycles (reset 40,000, 106.7 us)
   * - 0x14
     - LIMIT_LMS
     - [19:0] time-out of the LMS passes together (reset 40,000)
   * - 0x18
     - LIMIT_WAIT
     - [15:0] wait after asserting the idle request, [31:16] after releasing it (reset 1,024 each)
   * - 0x1C
     - LIMIT_LOOP
     - [3:0] calibration window, 2^n words (6); [7:4], [11:8], [15:12] LMS blocks of the level,
       tap and boost, 2^n words (5, 5, 6); [19:16] reversals before a freeze (6); [27:20] step
       requests at an end code before a freeze, and blocks without a sign before a tap or boost
       freeze while the level is pinned (8); [31:28] words skipped after a step (8)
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
   * - 3
     - ``cal`` and idle released, waiting
   * - 4
     - sign-sign LMS of level, tap and boost
   * - 5
     - idle requested, waiting
   * - 6
     - second calibration at the trained boost
   * - 7
     - released, waiting
   * - 8
     - level-only pass with tap and boost held; converged and done at its end

Each trim steps toward the minority sign while the majority holds, stops at the first
reversal and keeps the code whose count of ones lies nearer half. A trim that reaches its end
still one-sided, or a timer that expires, ends training with the calibration time-out set and
converged clear. In LMS, ``err`` is used only for bits decided 1: the level follows ``err``, the
tap ``err`` times d(n-1) and the boost ``err`` times d(n-2), each summed over a block before it
steps. A block whose share of ``err`` ones lies outside 1/8 to 7/8 takes its sign from the
minority side alone. The boost counts reversals only once the tap and the level have reached
their dither or an end code, and freezes after the set count of reversals at the code it held
longer, then the tap and the level, and a loop held against an end code freezes there.

Figures
-------

Unless a table names another run, the figures here come from the run of ``.ci/run`` in a fresh
clone of commit ``451a6bd`` that the README names, at the three locked corners. The lane runs
on mismatch seed 1, with the codes and trims that the logic found on the model of that sample.
The ac and model benches run without mismatch, and the offset bench on 20 mismatch seeds.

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
     - 0.24
     - 3.24
     - 5.75
     - 7.90
     - 9.72
     - 11.36
     - 12.90
     - 13.59
     - 14.23
     - 14.85
   * - ss (dB)
     - 0.75
     - 3.38
     - 5.63
     - 7.58
     - 9.27
     - 10.80
     - 12.22
     - 12.87
     - 13.48
     - 14.08
   * - ff (dB)
     - 0.04
     - 3.14
     - 5.63
     - 7.80
     - 9.58
     - 11.15
     - 12.60
     - 13.23
     - 13.81
     - 14.37

Every code boosts more than the one below it, by at least 0.62 dB at tt, 0.59 dB at ss and
0.56 dB at ff, and by at least 0.51 dB at ss with resistors and capacitors 20% low.

At the top code the CTLE's gain is -15.7 dB at DC and -0.8 dB at 6 GHz at tt, -16.6 dB and
-2.5 dB at ss, and -17.2 dB and -5.2 dB at ss with resistors and capacitors 20% low, where the
top-code boost is 12.05 dB. Return loss to 6 GHz with the pads is -14.07 dB at tt, -12.69 dB at
ss and -13.63 dB at ff.

The lane (PRBS-7 at 12 Gb/s through the coupled channel with both aggressors on other seeds at
their worst delay for the lane's own pattern, 200 bits simulated, 128 compared on the words
that ``wurrel_dig`` assembled), on mismatch seed 1 with the codes and trims that the logic
trained on the model of that sample:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Bit errors
     - 0
     - 0
     - 0
   * - Eye height at the summer output, each half-rate path
     - 226 mV
     - 151 mV
     - 169 mV
   * - Eye width at the summer output
     - 0.91 UI
     - 0.89 UI
     - 0.88 UI
   * - Energy of all seven blocks
     - 0.201 pJ/bit
     - 0.150 pJ/bit
     - 0.275 pJ/bit
   * - Trained boost, tap and level codes
     - 10, 8, 31
     - 12, 9, 23
     - 13, 1, 27
   * - Trained trims, even, odd, error
     - -3, -20, -2
     - -3, -19, 0
     - -3, -23, -2
   * - Model eye on the lane's bits, and its error
     - 232 mV, 2.6%
     - 154 mV, 1.7%
     - 191 mV, 13.0%
   * - Clock pin to sampling instant
     - 24.7 ps
     - 33.2 ps
     - 19.2 ps
   * - Direct tap loop to 90% settled
     - 61.2 ps
     - 77.7 ps
     - 53.7 ps

The eye is read at the model's instant t* with the sent bits, on each half-rate summer for its
own bits, because each slicer is trimmed against its own path's offset (seed 1's odd path sits
about 88 mV from its even path at tt, ``doc/eye_tt.png`` and ``doc/eye_ss.png``). The direct
tap loop at ss takes 77.7 ps of the 83.3 ps UI. The switched-resistor tap DAC made it 3 ps
slower than the current-source DAC, and it leaves less than the plan's 8 ps of setup.

Slicers, from the slicer-step run of the model bench (threshold steps referred to the summer
output, differential), and the tap step at every code:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Error slicer level, full scale (mean step)
     - 258 mV (4.1 mV)
     - 250 mV (4.0 mV)
     - 231 mV (3.7 mV)
   * - Data slicers' trim range (largest step)
     - 191 mV (7.49 mV)
     - 183 mV (7.34 mV)
     - 186 mV (7.30 mV)
   * - Error slicer trim range (largest step)
     - 201 mV (7.55 mV)
     - 185 mV (7.34 mV)
     - 192 mV (7.17 mV)
   * - Tap weight at code 63
     - 147 mV
     - 132 mV
     - 156 mV
   * - Kickback into the summer output at 150 mV
     - 9.4 mV
     - 8.9 mV
     - 3.3 mV
   * - Share of the victim's signal past the ``cal`` short
     - 75%
     - 81%
     - 70%

The trim range is the smaller of its two ends, over both data slicers for the data row. The
``cal`` switch shorts the input through about 130 ohm across the 100 ohm termination, so
calibration relies on the far end going idle, which the sequencer requests and waits for. The
offset run measures the path offsets with the input at rest, as calibration sees them with the
far end idle, so the leak does not enter them. The tap DAC's top steps are about half its mean
step, and the model takes the tap's weight at every code from the tap-step run.

Offsets before and after trim
-----------------------------

The offset bench draws 20 named seeds (1 to 20) with 15 mV of threshold sigma on every device,
the tap DAC's binary groups at 15 mV/sqrt(m), under the lane's own names inside ``wurrel_rx``.
For each sample it takes every slicer's whole-path offset at the summer output, with ``cal``
closed, the tap off and the level at zero, from operating points of the front end at every
boost code and a transient of the three slicers. It measures each slicer's own trim gain,
trains ``wurrel_dig`` on the model of that sample, and brackets each trim it found on the
transistors. Figures from the CI run of ``451a6bd``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Path offset sigma before trim, start code 15
     - 43.0 mV
     - 38.0 mV
     - 44.8 mV
   * - Path offset sigma before trim, trained code
     - 43.6 mV
     - 38.2 mV
     - 45.1 mV
   * - Residual after trim, worst of 60 slicers (rms)
     - 8.2 mV (3.0 mV)
     - 7.0 mV (2.8 mV)
     - 6.8 mV (2.3 mV)
   * - Calibration time-outs
     - 0
     - 0
     - 0
   * - Trim gain of the samples against nominal
     - 0.80 to 1.27
     - 0.85 to 1.34
     - 0.81 to 1.19
   * - Weakest sample's trim reach, against four sigma
     - 161 mV, 0.92
     - 156 mV, 1.02
     - 156 mV, 0.86
   * - Largest trim step with a sample's own gain
     - 9.6 mV
     - 9.9 mV
     - 8.7 mV
   * - Tap DAC monotonic, samples of 20 (worst DNL)
     - 20 (-0.55 LSB)
     - 20 (-0.54 LSB)
     - 20 (-0.58 LSB)

The nominal slicers' trims reach four sigma at every corner in steps of at most 7.55 mV (the
slicer table above). With a sample's own trim gain the weakest sample reaches 0.86 of four sigma
at ff and the largest step grows to 9.9 mV at ss, which stands open in ``signoff/pending``. The
summer contributes most of the path sigma (36 mV of 43 mV at tt in the first offset run, before
the trim and tap DAC changes), because every device draws the same 15 mV whatever its size. The lane's mismatch sample, seed 1, has path offsets of -21.5,
-125.1 and -7.6 mV at code 15 at tt on the even, odd and error slicers.

Without mismatch the front end still has offsets of its own at rest, which the model bench takes
from the same operating points and puts in the model's table. The largest over the sixteen boost
codes is 0.01 mV at tt, 0.11 mV at ss and 0.00 mV at ff (model bench, even, odd and error paths).

Training on the model
---------------------

The model bench trains ``wurrel_dig`` under Verilator with the firmware, on a table of the
corner's cursors, crosstalk, tap, level and trim steps, with Gaussian noise of 1.5 mV sigma at
each decision. Training converged in 18.5 us at tt, 18.1 us at ss and 18.8 us at ff
(``doc/training_tt.png``). A transient pulse of the whole receiver at the trained codes checks
the AC-derived pulse and sets the front end's large-signal limit, v = V_L tanh(x / V_L), with
V_L of 299 mV at tt, 204 mV at ss and 479 mV at ff. The peak-distortion margin at the trained
codes with every aggressor at its worst alignment, through that limit, less the half-eye budget
of 10 mV offset, 5 mV sensitivity, 10% of 2*h1 and 10.5 mV of noise, is 75.5 mV at tt, 35.2 mV
at ss and 59.3 mV at ff (the small-signal search's margin is 80.8, 39.6 and 68.5 mV).

``doc/bathtub_ss.png`` scans that margin across the UI at ss and gives an estimated error rate
from the same cursors with Gaussian noise of 1.5 mV and Gaussian jitter of 1.0 ps rms. It is a
model estimate and proves no rate on the transistors.

Logic after layout
------------------

``wurrel_dig`` goes through the kit's stock OpenROAD flow on its asap7 platform, run by
``flow/run.tcl`` on the design folder ``flow/wurrel_dig/``. Synthesis maps the RTL at the slow
corner, and every repair step sees both the slow and the fast corner. The flow bench then times
the routed design with its extracted parasitics and propagated clocks in OpenROAD's timer, one
corner a session, and fails on any endpoint without a check or any net without parasitics (none
in the run below). Synthesis gave 8,225 cells. The routed design holds 9,553 cells besides the
fillers, 993 of them flip-flops, with 1,141 um^2 of cell area in a core of 2,349 um^2 (49%
utilization), from the flow's reports in the CI run of ``451a6bd``.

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
     - 0.0487 ns
   * - Worst hold slack, slow corner
     - at least 0 ns
     - 0.0593 ns
   * - Worst setup slack, fast corner
     - at least 0 ns
     - 0.3265 ns
   * - Worst hold slack, fast corner
     - at least 0 ns
     - 0.0261 ns

``doc/layout.png`` shows the routed logic from the same run, metal 1 to metal 7.

Crossed corners
---------------

The locked corners pair slow devices with a hot die and a low supply, and fast devices with a
cold die and a high supply. ``make crossed`` ran each block's shortest bench, the ac bench for
the termination, CTLE and summers and the model bench for the slicers, clock buffer and
training, once at each crossing that the specification's ranges allow, and the lane at the two
crossings with the lowest peak-distortion margin. Every run is on ``451a6bd``, in a clean clone
of it. The full tables are in ``doc/crossed.rst``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 0 C
     - ff, 105 C, 0.665 V
     - ss, R and C 20% low
     - ff, R and C 20% high
     - tt, R and C 20% high
   * - Boost, top and bottom code
     - 14.76, 0.42 dB
     - 13.06, 0.22 dB
     - 12.05, 0.62 dB
     - 16.66, -0.09 dB
     - 15.61, 0.20 dB
   * - Return loss
     - -12.69 dB
     - -13.63 dB
     - -13.69 dB
     - -12.64 dB
     - -12.66 dB
   * - Least boost step from one code to the next
     - 0.61 dB
     - 0.53 dB
     - 0.51 dB
     - 0.70 dB
     - 0.66 dB
   * - Training time, converged
     - 19.5 us
     - 18.1 us
     - 16.5 us
     - 23.9 us
     - 21.2 us
   * - Trained boost, tap, level
     - 11, 18, 37
     - 15, 1, 12
     - 15, 1, 8
     - 10, 21, 63
     - 10, 17, 53
   * - Share of err ones at the level
     - 0.52
     - 0.68
     - 0.38
     - 0.91
     - 0.49
   * - Main cursor (model)
     - 181 mV
     - 80 mV
     - 50 mV
     - 323 mV
     - 235 mV
   * - Peak-distortion margin (model, stretch)
     - 57.3 mV
     - 22.2 mV
     - 5.1 mV (missed)
     - 98.1 mV
     - 71.8 mV
   * - Data and error trim steps, largest
     - 6.53, 6.69 mV
     - 6.99, 7.18 mV
     - 6.33, 6.16 mV
     - 8.67, 8.27 mV (over 8 mV)
     - 7.89, 7.93 mV
   * - Kickback at 150 mV
     - 15.3 mV
     - 7.4 mV
     - 9.8 mV at 122 mV
     - 5.4 mV
     - 6.7 mV

The lane ran at the two crossings with the lowest margin, on mismatch seed 1:

.. list-table::
   :header-rows: 1

   * - Lane figure
     - ss, R and C 20% low
     - ff, 105 C, 0.665 V
   * - Bit errors, of 128 compared
     - 0
     - 0
   * - Eye height, each half-rate path
     - 68.6 mV
     - 102.9 mV
   * - Eye width
     - 0.87 UI
     - 0.87 UI
   * - Model eye and its error
     - 72.5 mV, 5.6%
     - 110.1 mV, 6.9%
   * - Energy
     - 0.190 pJ/bit
     - 0.220 pJ/bit
   * - Trained boost, tap, level
     - 15, 1, 7
     - 15, 0, 14

Every lane row holds at both, the eye at the weakest crossing included (68.6 mV against the
50 mV that the specification sets at the slow corner).

Every binding row of the ac and model benches holds at every crossing. What fails there:

- With R and C 20% low at ss the front end loses about 5 dB of gain, the main cursor falls to
  50 mV and the peak-distortion margin to 5.1 mV, under the stretch row's 20 mV
  (``crossed_ss_rc_low_margin`` in ``signoff/pending``).
- With R and C 20% high at ff the main cursor reaches 323 mV, above the error slicer's level
  range of 245 mV, so the level ends at its top code and ``err`` is 1 for 91% of the ones. The
  LMS loops then take their signs from the minority side alone. Training still converged, and
  the margin there is 98.1 mV, but the level loop is out of range
  (``crossed_ff_rc_high_level``).
- At the same crossing the largest trim step is 8.67 mV, over the 8 mV that the trims are
  sized to. The trim reaches 230 mV there against 186 mV at the locked ff corner, and the cause
  is not analysed yet (``crossed_ff_rc_high_trim_step``).
- At ss and 0 C the slicers kick 15.3 mV back into the summer output at 150 mV, twice the
  locked ss corner's, which the model does not carry.
- With R and C 20% low at ss the summer output reaches only 122 mV of the 150 mV at which the
  kickback is stated, so the kickback there is stated at 122 mV.

Doubled wire loads
------------------

Nothing analog is drawn, so every local net's 0.15 fF estimate is doubled (``wire`` = 2) as the
stand-in for layout. ``make wire2`` on ``451a6bd``, in a clean clone of it, ran the ac, model and
lane benches at each locked corner with ``WURREL_WIRE=2``, against the CI run of ``451a6bd`` at
wire 1. The full tables are in ``doc/wire2.rst``.

.. list-table::
   :header-rows: 1

   * - Figure, wire 1 to wire 2
     - tt
     - ss
     - ff
   * - Boost at codes 0, 5, 10 and 15
     - unchanged (0.24, 6.86, 11.36, 14.85 dB)
     - unchanged (0.75, 6.64, 10.80, 14.08 dB)
     - unchanged (0.04, 6.75, 11.15, 14.37 dB)
   * - Lane eye height
     - 225.7 to 225.9 mV
     - not measured (the bench stopped)
     - 168.8 to 169.3 mV
   * - Lane eye width
     - 0.911 to 0.911 UI
     - not measured
     - 0.876 to 0.876 UI
   * - Direct tap loop
     - 61.2 to 65.7 ps
     - not measured
     - 53.7 to 57.7 ps
   * - Bit errors, model agreement
     - 0, 2.6%
     - not measured
     - 0, 12.7%
   * - Peak-distortion margin (model)
     - 75.5 to 75.7 mV
     - not measured
     - 59.3 to 57.3 mV

The boost moves by less than 0.01 dB at every code, because the wire estimate is small against
the devices' own capacitance, and the eye moves by less than 1 mV. The model's margin at ff
falls by 2.0 mV. The tap loop slows by about 4 ps at tt and ff. At ss, where it was not measured, the same increase would take the 77.7 ps
loop to about 82 ps of the 83.3 ps UI, which is an estimate. At ss both the
model and the lane bench stopped in the slicer-step run, on the error slicer's trim -31, whose
flip moves by about 3 mV with the slicer's previous decision (``doc/failures.rst``), so no
binding row was measured there. That miss stands in ``signoff/pending`` as ``wire2_ss``.
