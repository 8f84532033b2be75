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

FIGURES
