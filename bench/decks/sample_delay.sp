Wurrel clock-to-sample delay, a step at the pads against one clock edge
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/wurrel_rx.sp
.param wire=@WIRE@ mismatch=0
* With the demux's static latches the whole receiver's operating point fails without a path
* from every node to ground, so each node carries 100 Mohm, at most 7 nA.
.option rshunt=1e8
.param period={2/12e9} edge=15p first=@FIRST@ step=@STEP@ swing=20m

* The source rises to swing after the operating point and falls to -swing at time step, with
* the 20 ps edges of the transmitter. It is AC-coupled like the lane's, 1 us behind 100 ohm,
* so the termination keeps its own common mode.
Vsp sp 0 pwl(0 0 20p {swing} {step} {swing} {step+20p} {-swing})
Vsn sn 0 pwl(0 0 20p {-swing} {step} {-swing} {step+20p} {swing})
Rsp sp cp 50
Rsn sn cn 50
Ccp cp padp 10n
Ccn cn padn 10n

* CLOCKS THROUGH 50 OHM, FIRST RISING EDGE OF CKI AT ITS 50% POINT AT first
* Both clocks are low through the operating point, so no StrongARM evaluates a balanced input.
Vcki ckis 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
Vckbi ckbis 0 pulse(0 {vdd} {first+period/2-edge/2} {edge} {edge} {period/2-edge} {period})
Rcki ckis cki 50
Rckbi ckbis ckbi 50

* RECEIVER AT THE CHOSEN BOOST, TAP AND TRIMS AT ZERO
Vrx vdd 0 {vdd}
Vcal cal 0 0
Vb0 b0 0 {@B0@*vdd}
Vb1 b1 0 {@B1@*vdd}
Vb2 b2 0 {@B2@*vdd}
Vb3 b3 0 {@B3@*vdd}
Vzero zero 0 0
xrx padp padn cki ckbi cal b0 b1 b2 b3 zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ d0 d1 d2 d3 d4 d5 d6 d7 err clk_1g5 vdd 0 wurrel_rx
.nodeset v(xrx.qe)=0 v(xrx.qeb)=@VDD@ v(xrx.qo)=0 v(xrx.qob)=@VDD@ v(xrx.qx)=0 v(xrx.qxb)=@VDD@

.save v(xrx.sep) v(xrx.sen) v(xrx.qe) v(xrx.qeb)
.tran 0.5p @STOP@ 0 0.5p
.control
run
wrdata sample_delay.txt v(xrx.sep)-v(xrx.sen) v(xrx.qe)-v(xrx.qeb)
quit
.endc
.end
