Wurrel front end under mismatch samples, summer outputs at every boost code with cal closed and every tap code with cal open
.include @HEADER@
.include @NETLIST@
.param wire=@WIRE@ mismatch=0
* Each sample's draws are altered in under the devices' lane names. Without the demux an
* operating point takes tens of milliseconds, and direct iteration never converges here,
* so gmin stepping starts at once.
.option noopiter

* PADS AT REST
Rsp padp 0 1meg
Rsn padn 0 1meg

* CODES
Vrx vdd 0 {vdd}
Vcal cal 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0

* FRONT END AS WURREL_RX WIRES IT
xterm padp padn cal vcm vdd 0 rx_term
xctle padp padn ctp ctn b0 b1 b2 b3 vdd 0 rx_ctle

* SUMMERS, EACH TAP STEERED ONE WAY
* The even summer's tap pulls sep down and the odd summer's pulls son down, so the even
* output falls with the tap code and the odd output rises.
Vfbp fbp 0 {vdd}
Vfbn fbn 0 0
xsum_e ctp ctn sep sen fbp fbn t0 t1 t2 t3 t4 t5 cal vdd 0 rx_summer
xsum_o ctp ctn sop son fbn fbp t0 t1 t2 t3 t4 t5 cal vdd 0 rx_summer

* SLICER INPUTS AT DC
* Each slicer senses its input common mode through 100k from each input; its gates draw
* nothing. The even summer drives the even and the error slicer.
Rcm_ep sep cm_e {100k*rscale}
Rcm_en sen cm_e {100k*rscale}
Rcm_xp sep cm_x {100k*rscale}
Rcm_xn sen cm_x {100k*rscale}
Rcm_op sop cm_o {100k*rscale}
Rcm_on son cm_o {100k*rscale}

.control
@CONTROL@
quit
.endc
.end
