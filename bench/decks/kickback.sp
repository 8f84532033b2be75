Wurrel slicer kickback into the summer outputs against the signal level
.include @HEADER@
.include @NETLIST@
.param wire=@WIRE@ mismatch=0
.option rshunt=1e8 noopiter

* FRONT END WITH THE INPUT AT REST
Rsp padp 0 1meg
Rsn padn 0 1meg
Vrx vdd 0 {vdd}
@CODES@
xterm padp padn cal vcm vdd 0 rx_term
xctle padp padn ctp ctn b0 b1 b2 b3 vdd 0 rx_ctle

* SIGNAL AT THE SUMMER INPUTS
* Each side adds half the differential step to the CTLE output, so the summers keep their
* input common mode. The level changes once a cycle, while both clocks are low or the odd
* slicer has decided.
Vsp sip ctp pwl(@LEVELS_P@)
Vsn sin ctn pwl(@LEVELS_N@)

* SUMMERS, EACH TAP FROM THE OPPOSITE LATCH
xsum_e sip sin sep sen qo qob t0 t1 t2 t3 t4 t5 cal vdd 0 rx_summer
xsum_o sip sin sop son qe qeb t0 t1 t2 t3 t4 t5 cal vdd 0 rx_summer

* CLOCKS THROUGH 50 OHM, BOTH LOW THROUGH THE OPERATING POINT
Vcki ckis 0 pulse(0 {vdd} @CKI@)
Vckbi ckbis 0 pulse(0 {vdd} @CKBI@)
Rcki ckis cki 50
Rckbi ckbis ckbi 50
xclk cki ckbi ck_e ck_o ck_x ck_d ckb_d vdd 0 rx_clkbuf

* SLICERS AS IN THE LANE, TRIMS AND LEVEL AT ZERO
Vzero zero 0 0
xslice_e sep sen ck_e qe qeb zero zero zero zero zero zero zero vdd 0 rx_slicer
xslice_o sop son ck_o qo qob zero zero zero zero zero zero zero vdd 0 rx_slicer
xslice_x sep sen ck_x qx qxb zero zero zero zero zero zero zero zero zero zero zero zero zero vdd 0 rx_errslicer
.nodeset v(qe)=0 v(qeb)=@VDD@ v(qo)=0 v(qob)=@VDD@ v(qx)=0 v(qxb)=@VDD@

.save v(sep) v(sen) v(sop) v(son) v(ckis) v(ckbis)
.tran 1p @STOP@ 0 1p
.control
run
linearize
set wr_vecnames
set wr_singlescale
wrdata kickback.txt v(sep)-v(sen) v(sop)-v(son) v(ckis) v(ckbis)
rusage
quit
.endc
.end
