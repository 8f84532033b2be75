Wurrel direct tap loop, odd slicer decision to the even summer output
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/wurrel_rx.sp
.param wire=@WIRE@ mismatch=0
* With the demux's static latches the whole receiver's operating point fails without a path
* from every node to ground, so each node carries 100 Mohm, at most 7 nA.
.option rshunt=1e8
.param period={2/12e9} edge=15p first=200p flip=@FLIP@

* Idle far end: the pads see only the termination. The odd slicer's trim sign flips at
* time flip, so its next decision flips and with it the even summer's tap.
Rsp padp 0 1meg
Rsn padn 0 1meg

* CLOCKS THROUGH 50 OHM, BOTH LOW THROUGH THE OPERATING POINT
Vcki ckis 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
Vckbi ckbis 0 pulse(0 {vdd} {first+period/2-edge/2} {edge} {edge} {period/2-edge} {period})
Rcki ckis cki 50
Rckbi ckbis ckbi 50

* RECEIVER, TAP AT THE CHOSEN CODE, ODD TRIM AT FULL MAGNITUDE
Vrx vdd 0 {vdd}
@CODES@
Vro5 ro5 0 pwl(0 0 {flip} 0 {flip+10p} {vdd})
xrx padp padn cki ckbi cal b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 l0 l1 l2 l3 l4 l5
+ re0 re1 re2 re3 re4 re5 ro0 ro1 ro2 ro3 ro4 ro5 rx0 rx1 rx2 rx3 rx4 rx5
+ d0 d1 d2 d3 d4 d5 d6 d7 err clk_1g5 vdd 0 wurrel_rx
.nodeset v(xrx.qe)=0 v(xrx.qeb)=@VDD@ v(xrx.qo)=0 v(xrx.qob)=@VDD@ v(xrx.qx)=0 v(xrx.qxb)=@VDD@

.save v(xrx.sep) v(xrx.sen) v(xrx.qo) v(xrx.qob) v(ckbis)
.tran 0.5p @STOP@ 0 0.5p
.control
run
linearize
wrdata tap_loop.txt v(xrx.sep)-v(xrx.sen) v(xrx.qo)-v(xrx.qob) v(ckbis)
quit
.endc
.end
