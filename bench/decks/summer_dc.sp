Wurrel summer alone, differential DC transfer at the CTLE's output common mode
.include @HEADER@
.include @NETLIST@
.param wire=@WIRE@ mismatch=0

* FRONT END AT REST, ONLY FOR THE COMMON MODE
Rsp padp 0 1meg
Rsn padn 0 1meg
Vrx vdd 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}
xterm padp padn low vcm vdd 0 rx_term
xctle padp padn ctp ctn low low low low vdd 0 rx_ctle

* SUMMER UNDER TEST, TAP OFF, A SLICER'S INPUT AS LOAD
* The bench drives both inputs about the CTLE's output common mode, which the control
* block copies into Vcm after the operating point.
Vcm cm 0 0.45
Vdiff diff 0 0
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5
Vtest vtest 0 {vdd}
xsum inp inn outp outn high low low low low low low low high vtest 0 rx_summer
Clp outp 0 {4f*cscale}
Cln outn 0 {4f*cscale}

.control
set num_threads=1
op
let common = (v(ctp)+v(ctn))/2
alter vcm dc = $&common
dc vdiff -0.6 0.6 0.005
wrdata summer_dc.txt v(outp)-v(outn)
quit
.endc
.end
