Wurrel direct tap loop, odd slicer decision to the even summer output
.include @HEADER@
.include @NETLIST@
.param wire=@WIRE@ mismatch=0
* With the demux's static latches the operating point fails without a path from every node
* to ground, so each node carries 100 Mohm, at most 7 nA.
.option rshunt=1e8
.param period={2/12e9} edge=15p first=@FIRST@ flip=@FLIP@ level=0.5 swing=20m

* IDLE FRONT END AT THE CHOSEN BOOST, TAP AT THE CHOSEN CODE
Rsp padp 0 1meg
Rsn padn 0 1meg
Vrx vdd 0 {vdd}
@CODES@
xterm padp padn cal vcm vdd 0 rx_term
xctle padp padn ctp ctn b0 b1 b2 b3 vdd 0 rx_ctle
xsum_e ctp ctn sep sen qo qob t0 t1 t2 t3 t4 t5 cal vdd 0 rx_summer
xsum_o ctp ctn sop son qe qeb t0 t1 t2 t3 t4 t5 cal vdd 0 rx_summer

* ODD SLICER INPUT
* The odd slicer sees a bench step behind the summer's 1.5 kohm output resistance instead of
* its summer, so its decision flips at the first odd edge after time flip while the even
* summer's own input stays at rest.
Vdp dp 0 pwl(0 {level+swing} {flip} {level+swing} {flip+10p} {level-swing})
Vdn dn 0 pwl(0 {level-swing} {flip} {level-swing} {flip+10p} {level+swing})
Rdp dp slicep 1.5k
Rdn dn slicen 1.5k

* CLOCKS THROUGH 50 OHM, BOTH LOW THROUGH THE OPERATING POINT
Vcki ckis 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
Vckbi ckbis 0 pulse(0 {vdd} {first+period/2-edge/2} {edge} {edge} {period/2-edge} {period})
Rcki ckis cki 50
Rckbi ckbis ckbi 50
xclk cki ckbi ck_e ck_o ck_x ck_d ckb_d vdd 0 rx_clkbuf

* SLICERS AND DEMUX AS IN THE LANE
xslice_e sep sen ck_e qe qeb re0 re1 re2 re3 re4 re5 re6 vdd 0 rx_slicer
xslice_o slicep slicen ck_o qo qob ro0 ro1 ro2 ro3 ro4 ro5 ro6 vdd 0 rx_slicer
xslice_x sep sen ck_x qx qxb l0 l1 l2 l3 l4 l5 rx0 rx1 rx2 rx3 rx4 rx5 rx6 vdd 0 rx_errslicer
xdemux qe qeb qo qob qx qxb ck_d ckb_d d0 d1 d2 d3 d4 d5 d6 d7 err clk_1g5 vdd 0 rx_demux
.nodeset v(qe)=0 v(qeb)=@VDD@ v(qo)=0 v(qob)=@VDD@ v(qx)=0 v(qxb)=@VDD@

.save v(sep) v(sen) v(qo) v(qob) v(ckbis)
.tran 0.5p @STOP@ 0 0.5p
.control
run
linearize
wrdata tap_loop.txt v(sep)-v(sen) v(qo)-v(qob) v(ckbis)
quit
.endc
.end
