Wurrel tap weight at the summer output, both signs, every tap code
.include @HEADER@
.include @NETLIST@
.param wire=@WIRE@ mismatch=0

* FRONT END WITH THE INPUT AT REST
Rsp padp 0 1meg
Rsn padn 0 1meg
Vrx vdd 0 {vdd}
Vcal cal 0 0
Vb0 b0 0 {@B0@*vdd}
Vb1 b1 0 {@B1@*vdd}
Vb2 b2 0 {@B2@*vdd}
Vb3 b3 0 {@B3@*vdd}
xterm padp padn cal vcm vdd 0 rx_term
xctle padp padn ctp ctn b0 b1 b2 b3 vdd 0 rx_ctle

* EVEN SUMMER, FEEDBACK FROM THE BENCH
Vfbp fbp 0 {vdd}
Vfbn fbn 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
xsum_e ctp ctn sep sen fbp fbn t0 t1 t2 t3 t4 t5 cal vdd 0 rx_summer
xsum_o ctp ctn sop son fbn fbp t0 t1 t2 t3 t4 t5 cal vdd 0 rx_summer

.control
@CONTROL@
quit
.endc
.end
