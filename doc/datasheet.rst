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
       each stage, so Rs rises and Cs falls together and every unit keeps R*C = 400 ps
   * - rx_summer
     - ``inp inn outp outn fbp fbn t0..t5 cal vdd vss``
     - input pair and tap pair on 1.5 kohm loads; 6-bit binary tap DAC; ``cal`` turns the tap off
   * - rx_slicer
     - ``inp inn ck q qb r0..r5 vdd vss``
     - StrongARM with buffered SR latch; ``r5`` is the trim sign (high raises the threshold),
       ``r0..r4`` the magnitude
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

Figures
-------

All figures here come from the run of ``.ci/run`` on commit ``cca6e83`` that the README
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

The lane (PRBS-7 at 12 Gb/s through the coupled channel with both aggressors on other seeds,
240 bits simulated, 136 compared):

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
     - 149 mV
     - 100 mV
     - 182 mV
   * - Eye width at the summer output
     - 0.87 UI
     - 0.77 UI
     - 0.94 UI
   * - Energy of all seven blocks
     - 0.197 pJ/bit
     - 0.147 pJ/bit
     - 0.274 pJ/bit
   * - Boost and tap codes from the model search
     - 12, 21
     - 15, 20
     - 7, 21
   * - Clock pin to sampling instant
     - 21.9 ps
     - 28.0 ps
     - 19.6 ps
   * - Direct tap loop to 90% settled
     - 46.7 ps
     - 60.2 ps
     - 38.2 ps

The eye is read at the sampling instant that the model's search chose, with the sent bits.
The summer output dips toward zero for a few picoseconds at that instant, as the slicers'
clocks rise, and the eye height includes the dip (``doc/eye_tt.png``).

Not characterised yet
---------------------

The offsets before and after trim, the model's comparison with the lane, the training time,
the eye height and boost with every wire load doubled, and the crossed corners are not run yet.
They stand in ``signoff/pending``.
