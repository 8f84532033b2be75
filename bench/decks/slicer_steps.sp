Wurrel slicer steps, each slicer's decision threshold against its trim and the error slicer's level
.include @HEADER@
.include @NETLIST@
.param wire=@WIRE@ mismatch=0
.option rshunt=1e8 noopiter
.param cm=@CM@

* INPUTS BEHIND THE SUMMER'S OUTPUT RESISTANCE
* Each slicer has its own pair of sources at the summer's output common mode, and its input
* steps from the low probe to the high one while its clock is low between the two decisions.
* The first decision is taken margin below the low probe, so that both probes follow a 0.
* A slicer's flip moves slightly with its previous decision.
.param margin=20m
Vstep step 0 pwl(@STEP@)
Vwarm warm 0 pwl(@WARM@)
Vlow_e low_e 0 0
Vhigh_e high_e 0 0
Vlow_o low_o 0 0
Vhigh_o high_o 0 0
Vlow_x low_x 0 0
Vhigh_x high_x 0 0
Bep ep 0 v = cm + (v(low_e) + (v(high_e) - v(low_e)) * v(step) - margin * v(warm)) / 2
Ben en 0 v = cm - (v(low_e) + (v(high_e) - v(low_e)) * v(step) - margin * v(warm)) / 2
Bop op 0 v = cm + (v(low_o) + (v(high_o) - v(low_o)) * v(step) - margin * v(warm)) / 2
Bon on 0 v = cm - (v(low_o) + (v(high_o) - v(low_o)) * v(step) - margin * v(warm)) / 2
Bxp xp 0 v = cm + (v(low_x) + (v(high_x) - v(low_x)) * v(step) - margin * v(warm)) / 2
Bxn xn 0 v = cm - (v(low_x) + (v(high_x) - v(low_x)) * v(step) - margin * v(warm)) / 2
Rep ep sep {600*rscale}
Ren en sen {600*rscale}
Rop op sop {600*rscale}
Ron on son {600*rscale}
Rxp xp sxp {600*rscale}
Rxn xn sxn {600*rscale}

* CLOCKS THROUGH 50 OHM
* Both bench clocks carry the same edges. The slicers' inputs are apart and the supply is
* ideal, so each slicer sees the edges it sees in the lane, and all decide in one cycle.
Vcki ckis 0 pwl(@CLOCK@)
Vckbi ckbis 0 pwl(@CLOCK@)
Rcki ckis cki 50
Rckbi ckbis ckbi 50
xclk cki ckbi ck_e ck_o ck_x ck_d ckb_d vdd 0 rx_clkbuf

* SLICERS AND THEIR CODES
Vrx vdd 0 {vdd}
Vre0 re0 0 0
Vre1 re1 0 0
Vre2 re2 0 0
Vre3 re3 0 0
Vre4 re4 0 0
Vre5 re5 0 0
Vre6 re6 0 0
Vro0 ro0 0 0
Vro1 ro1 0 0
Vro2 ro2 0 0
Vro3 ro3 0 0
Vro4 ro4 0 0
Vro5 ro5 0 0
Vro6 ro6 0 0
Vrx0 rx0 0 0
Vrx1 rx1 0 0
Vrx2 rx2 0 0
Vrx3 rx3 0 0
Vrx4 rx4 0 0
Vrx5 rx5 0 0
Vrx6 rx6 0 0
Vl0 l0 0 0
Vl1 l1 0 0
Vl2 l2 0 0
Vl3 l3 0 0
Vl4 l4 0 0
Vl5 l5 0 0
xslice_e sep sen ck_e qe qeb re0 re1 re2 re3 re4 re5 re6 vdd 0 rx_slicer
xslice_o sop son ck_o qo qob ro0 ro1 ro2 ro3 ro4 ro5 ro6 vdd 0 rx_slicer
xslice_x sxp sxn ck_x qx qxb l0 l1 l2 l3 l4 l5 rx0 rx1 rx2 rx3 rx4 rx5 rx6 vdd 0 rx_errslicer

.save v(sep) v(sen) v(sop) v(son) v(sxp) v(sxn) v(qe) v(qeb) v(qo) v(qob) v(qx) v(qxb)
.save v(ck_e) v(ck_o) v(ck_x)
.save v(xslice_e.setb) v(xslice_e.resetb) v(xslice_o.setb) v(xslice_o.resetb) v(xslice_x.setb) v(xslice_x.resetb)
.control
@CONTROL@
quit
.endc
.end
