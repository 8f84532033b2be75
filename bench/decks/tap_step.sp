Wurrel tap weight at the summer output, both signs, codes 63 and 32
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
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 {vdd}
Vt4 t4 0 {vdd}
Vt5 t5 0 {vdd}
xsum_e ctp ctn sep sen fbp fbn t0 t1 t2 t3 t4 t5 cal vdd 0 rx_summer
xsum_o ctp ctn sop son fbn fbp t0 t1 t2 t3 t4 t5 cal vdd 0 rx_summer

.control
op
let rail = v(vdd)
set supply = "$&rail"
let full_high = v(sep) - v(sen)
alter vfbp dc = 0
alter vfbn dc = $supply
op
let full_low = v(sep) - v(sen)
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
op
let half_low = v(sep) - v(sen)
alter vfbp dc = $supply
alter vfbn dc = 0
op
let half_high = v(sep) - v(sen)
echo "full_high $&op1.full_high" > tap_step.txt
echo "full_low $&op2.full_low" >> tap_step.txt
echo "half_low $&op3.half_low" >> tap_step.txt
echo "half_high $&op4.half_high" >> tap_step.txt
quit
.endc
.end
