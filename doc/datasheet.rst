Wurrel receiver datasheet
=========================

Wurrel receives 12 Gb/s NRZ on the ASAP7 predictive FinFET kit at 0.7 V and hands eight bits
at 1.5 GHz to the logic. It is a schematic design: nothing analog is drawn, every figure below
comes from ngspice on the blocks' SPICE netlists with 0.15 fF on every local net, and the
channel is the project's own coupled RLGC model. No standard's channel or compliance is
claimed.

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

All figures here come from the run of ``.ci/run`` on commit ``957df35`` that the README
names, at the three locked corners, without mismatch.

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
     - 0.87
     - 3.83
     - 6.31
     - 8.44
     - 10.28
     - 11.92
     - 13.42
     - 14.11
     - 14.76
     - 15.38
   * - ss (dB)
     - 1.40
     - 3.97
     - 6.15
     - 8.03
     - 9.68
     - 11.16
     - 12.50
     - 13.12
     - 13.71
     - 14.28

At the top code the CTLE's gain is -15.7 dB at DC and -0.3 dB at 6 GHz at tt, -16.6 dB and
-2.3 dB at ss, and -17.2 dB and -4.2 dB at ss with resistors and capacitors 20% low, where the
top-code boost is 13.02 dB. Return loss to 6 GHz with the pads is -14.06 dB at tt, -12.70 dB at
ss and -13.62 dB at ff.

The lane (PRBS-7 at 12 Gb/s through the coupled channel with both aggressors on other seeds at
their worst delay for the lane's own pattern, 200 bits simulated, 128 compared on the words
that ``wurrel_dig`` assembled), on the codes that the logic trained on the model:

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
   * - Eye height at the summer output
     - 180 mV
     - 102 mV
     - 230 mV
   * - Eye width at the summer output
     - 0.81 UI
     - 0.73 UI
     - 0.90 UI
   * - Energy of all seven blocks
     - 0.200 pJ/bit
     - 0.148 pJ/bit
     - 0.274 pJ/bit
   * - Trained boost, tap and level codes
     - 11, 24, 37
     - 15, 20, 27
     - 10, 14, 41
   * - Model eye on the lane's bits, and its error
     - 216 mV, 20.2%
     - 134 mV, 31.3%
     - 247 mV, 7.6%
   * - Clock pin to sampling instant
     - 24.5 ps
     - 33.1 ps
     - 19.0 ps
   * - Direct tap loop to 90% settled
     - 57.2 ps
     - 73.7 ps
     - 46.7 ps

The eye is read at the model's instant t* with the sent bits. The direct tap loop at ss takes
73.7 ps of the 83.3 ps UI, because the kickback dummies load the summer outputs while the tap
settles, and leaves less than the plan's 8 ps of setup.

Slicers, from the slicer-step run of the model bench (threshold steps referred to the summer
output, differential):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Error slicer level, full scale (mean step)
     - 254 mV (4.0 mV)
     - 245 mV (3.9 mV)
     - 229 mV (3.6 mV)
   * - Data slicer trim range (largest step)
     - 180 mV (7.2 mV)
     - 193 mV (7.8 mV)
     - 152 mV (6.3 mV)
   * - Error slicer trim range (largest step)
     - 152 mV (5.8 mV)
     - 151 mV (6.0 mV)
     - 131 mV (5.1 mV)
   * - Kickback into the summer output at 150 mV
     - 8.8 mV
     - 7.3 mV
     - 1.7 mV
   * - Share of the victim's signal past the ``cal`` short
     - 75%
     - 81%
     - 70%

The ``cal`` switch shorts the input through about 130 ohm across the 100 ohm termination, so
calibration relies on the far end going idle, which the sequencer requests and waits for.

Training on the model
---------------------

The model bench trains ``wurrel_dig`` under Verilator with the firmware, on a table of the
corner's cursors, crosstalk, tap, level and trim steps, with Gaussian noise of 1.5 mV sigma at
each decision. Training converged in 17.6 us at tt, 18.8 us at ss and 16.9 us at ff
(``doc/training_tt.png``). The peak-distortion margin with every aggressor at its worst
alignment, less the half-eye budget of 10 mV offset, 5 mV sensitivity, 10% of 2*h1 and
10.5 mV of noise, is 32.6 mV at tt, -14.3 mV at ss and 72.5 mV at ff. No error rate is
estimated here.

Not characterised yet
---------------------

The offsets before and after trim, the eye height and boost with every wire load doubled,
and the crossed corners are not run yet. They stand in ``signoff/pending``.
