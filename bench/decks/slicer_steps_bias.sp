Wurrel summer output common mode with the tap on, for the slicer step decks
.include @HEADER@
.include @NETLIST@
.param wire=@WIRE@ mismatch=0

* FRONT END WITH THE INPUT AT REST
Rsp padp 0 1meg
Rsn padn 0 1meg
Vrx vdd 0 {vdd}
@CODES@
Vcal cal 0 0
xterm padp padn cal vcm vdd 0 rx_term
xctle padp padn ctp ctn b0 b1 b2 b3 vdd 0 rx_ctle

* SUMMERS, FEEDBACK FROM THE BENCH
Vfbp fbp 0 {vdd}
Vfbn fbn 0 0
xsum_e ctp ctn sep sen fbp fbn t0 t1 t2 t3 t4 t5 cal vdd 0 rx_summer
xsum_o ctp ctn sop son fbn fbp t0 t1 t2 t3 t4 t5 cal vdd 0 rx_summer

.control
op
let cm = (v(sep) + v(sen)) / 2
echo "cm $&cm" > slicer_steps_bias.txt
quit
.endc
.end
