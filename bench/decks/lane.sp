Wurrel lane, PRBS-7 at 12 Gb/s through the coupled channel with both aggressors
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/wurrel_rx.sp
.include @ROOT@/bench/channel.sp
.include @ROOT@/bench/pads.sp
.include @SOURCES@
.param wire=@WIRE@ mismatch=0
* With the demux's static latches the whole receiver's operating point fails without a path
* from every node to ground, so each node carries 100 Mohm, at most 7 nA.
.option rshunt=1e8
.option indverbosity=1

* TRANSMITTERS BEHIND 50 OHM, VICTIM AC-COUPLED WITH A 1 US TIME CONSTANT
Rvp txvp tvp 50
Rvn txvn tvn 50
Cvp tvp chvp 10n
Cvn tvn chvn 10n
Ra1p txa1p cha1p 50
Ra1n txa1n cha1n 50
Ra2p txa2p cha2p 50
Ra2n txa2n cha2n 50

* CHANNEL AND FAR ENDS
xch chvp chvn cha1p cha1n cha2p cha2n padp padn pa1p pa1n pa2p pa2n 0 channel
xpadv padp padn 0 rx_pad
xpad1 pa1p pa1n 0 rx_pad
xpad2 pa2p pa2n 0 rx_pad
Rt1p pa1p 0 50
Rt1n pa1n 0 50
Rt2p pa2p 0 50
Rt2n pa2n 0 50

* CLOCKS THROUGH 50 OHM
Rcki ckis cki 50
Rckbi ckbis ckbi 50

* RECEIVER AND ITS CODES
Vrx vdd 0 {vdd}
@CODES@
xrx padp padn cki ckbi cal b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 l0 l1 l2 l3 l4 l5
+ re0 re1 re2 re3 re4 re5 re6 ro0 ro1 ro2 ro3 ro4 ro5 ro6 rx0 rx1 rx2 rx3 rx4 rx5 rx6
+ d0 d1 d2 d3 d4 d5 d6 d7 err clk_1g5 vdd 0 wurrel_rx
* Gmin stepping under rshunt drops a nodeset and leaves each SR latch balanced, steering half
* the tap current each way, so .ic holds the latches at the rails through the operating point.
* The value is a number because ngspice does not evaluate an expression there.
.ic v(xrx.qe)=0 v(xrx.qeb)=@VDD@ v(xrx.qo)=0 v(xrx.qob)=@VDD@ v(xrx.qx)=0 v(xrx.qxb)=@VDD@

* Only what is measured is kept, to bound the memory and time of the whole lane.
.save v(xrx.sep) v(xrx.sen) v(xrx.sop) v(xrx.son) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.save v(clk_1g5) v(err) i(vrx) v(padp) v(padn) v(xrx.qe) v(xrx.qo)
* KLU with a 2 ps ceiling moved the summer outputs by at most 2.0 mV against 1 ps. The
* transmitters and clocks are B sources of time, which set no breakpoints: as PWL and pulse
* sources they put about ten corners in every UI, and ngspice cut its step after each one, so
* the first 3 ns at tt took 3271 time points and 58 CPU s. With B sources and a 3 ps ceiling
* they took 1010 points and 21 CPU s, and the summer outputs moved by at most 1.0 mV at the
* sampling instants (2.8 mV on the edges). The samples stay on a 2 ps grid.
.option klu
.tran 2p @STOP@ 0 3p
.control
run
linearize
wrdata lane.txt v(xrx.sep) v(xrx.sen) v(xrx.sop) v(xrx.son) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(clk_1g5) v(err) i(vrx) v(padp) v(padn) v(xrx.qe) v(xrx.qo)
quit
.endc
.end
