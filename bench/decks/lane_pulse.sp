Wurrel lane pulse, a short victim pattern through the channel and the receiver with the clocks held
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
* Newton and both gmin stepping methods fail here before source stepping converges, which cost
* 14 of the run's 33 CPU s at tt, so the operating point goes straight to source stepping. The
* .ic below fixes the latches, and the waveform came out the same to 1e-5 mV.
.option noopiter gminsteps=0 itl2=200
.option indverbosity=1

* VICTIM BEHIND 50 OHM, AC-COUPLED WITH A 1 US TIME CONSTANT
Rvp txvp tvp 50
Rvn txvn tvn 50
Cvp tvp chvp 10n
Cvn tvn chvn 10n

* QUIET AGGRESSORS
Ra1p cha1p 0 50
Ra1n cha1n 0 50
Ra2p cha2p 0 50
Ra2n cha2n 0 50

* CHANNEL AND FAR ENDS
xch chvp chvn cha1p cha1n cha2p cha2n padp padn pa1p pa1n pa2p pa2n 0 channel
xpadv padp padn 0 rx_pad
xpad1 pa1p pa1n 0 rx_pad
xpad2 pa2p pa2n 0 rx_pad
Rt1p pa1p 0 50
Rt1n pa1n 0 50
Rt2p pa2p 0 50
Rt2n pa2n 0 50

* CLOCKS HELD LOW THROUGH 50 OHM
* Every StrongARM stays in precharge and every SR latch keeps its .ic state, so the summers see
* no kickback and a static tap, and the run needs no clock-to-sample delay.
Vcki ckis 0 0
Vckbi ckbis 0 0
Rcki ckis cki 50
Rckbi ckbis ckbi 50

* RECEIVER AND ITS CODES
Vrx vdd 0 {vdd}
@CODES@
xrx padp padn cki ckbi cal b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 l0 l1 l2 l3 l4 l5
+ re0 re1 re2 re3 re4 re5 re6 ro0 ro1 ro2 ro3 ro4 ro5 ro6 rx0 rx1 rx2 rx3 rx4 rx5 rx6
+ d0 d1 d2 d3 d4 d5 d6 d7 err clk_1g5 vdd 0 wurrel_rx
* As in the lane deck, .ic holds the latches at the rails through the operating point, and the
* value is a number because ngspice does not evaluate an expression there.
.ic v(xrx.qe)=0 v(xrx.qeb)=@VDD@ v(xrx.qo)=0 v(xrx.qob)=@VDD@ v(xrx.qx)=0 v(xrx.qxb)=@VDD@

.save v(xrx.sep) v(xrx.sen)
.tran 1p @STOP@ 0 1p
.control
set num_threads=1
run
linearize
wrdata lane_pulse.txt v(xrx.sep) v(xrx.sen)
quit
.endc
.end
