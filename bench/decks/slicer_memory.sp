Wurrel slicer memory and trim settling, each slicer at both trim ends
.include @HEADER@
.include @NETLIST@
.param wire=@WIRE@ mismatch=0
.option rshunt=1e8 noopiter klu
.param cm=@CM@

* INPUTS BEHIND THE SUMMER'S OUTPUT RESISTANCE
* Each slicer has its own input, which changes while its clock is low.
@INPUTS@

* CLOCKS THROUGH 50 OHM
* One clock buffer serves the slicers at each trim end, loaded as in the lane apart from the
* odd slicer.
Vcki ckis 0 pulse(0 {vdd} @CLOCK@)
Rcki ckis cki 50
Rckbi ckis ckbi 50
xclk_low cki ckbi ck_dl ck_ol ck_xl ckd_l ckbd_l vdd 0 rx_clkbuf
xclk_high cki ckbi ck_dh ck_oh ck_xh ckd_h ckbd_h vdd 0 rx_clkbuf

* SLICERS AT BOTH TRIM ENDS, LEVEL AT ZERO
Vrx vdd 0 {vdd}
Vzero zero 0 0
Vone one 0 {vdd}
xdata_low sdlp sdln ck_dl qdl qdlb one one one one one one one vdd 0 rx_slicer
xerror_low sxlp sxln ck_xl qxl qxlb zero zero zero zero zero zero one one one one one one one vdd 0 rx_errslicer
xdata_high sdhp sdhn ck_dh qdh qdhb one one one one one one zero vdd 0 rx_slicer
xerror_high sxhp sxhn ck_xh qxh qxhb zero zero zero zero zero zero one one one one one one zero vdd 0 rx_errslicer
.nodeset v(qdl)=0 v(qdlb)=@VDD@ v(qxl)=0 v(qxlb)=@VDD@ v(qdh)=0 v(qdhb)=@VDD@ v(qxh)=0 v(qxhb)=@VDD@

@SAVE@
.control
@CONTROL@
quit
.endc
.end
