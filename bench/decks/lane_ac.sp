Wurrel lane, AC transfer from each transmitter to the pads and the even summer output, every boost code
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/channel.sp
.include @ROOT@/bench/pads.sp
.param wire=@WIRE@ mismatch=0
.option indverbosity=1

* TRANSMITTERS, ONE DIFFERENTIAL VOLT OPEN CIRCUIT
Vvp tvp 0 dc 0 ac 0.5
Vvn tvn 0 dc 0 ac 0.5 180
Va1p ta1p 0 dc 0 ac 0
Va1n ta1n 0 dc 0 ac 0 180
Va2p ta2p 0 dc 0 ac 0
Va2n ta2n 0 dc 0 ac 0 180
Rvp tvp txvp 50
Rvn tvn txvn 50
Ra1p ta1p cha1p 50
Ra1n ta1n cha1n 50
Ra2p ta2p cha2p 50
Ra2n ta2n cha2n 50

* Coupling of 10 nF into 100 ohm is a 1 us time constant, far below the band.
Cvp txvp chvp 10n
Cvn txvn chvn 10n

* CHANNEL AND FAR ENDS
xch chvp chvn cha1p cha1n cha2p cha2n padp padn pa1p pa1n pa2p pa2n 0 channel
xpadv padp padn 0 rx_pad
xpad1 pa1p pa1n 0 rx_pad
xpad2 pa2p pa2n 0 rx_pad
Rt1p pa1p 0 50
Rt1n pa1n 0 50
Rt2p pa2p 0 50
Rt2n pa2n 0 50

* RECEIVER, BOTH CLOCKS LOW, TAP AND TRIMS AT ZERO
* With both clocks low every StrongARM is in precharge. The SR latches hold either state, so
* a nodeset picks one, written as a number because ngspice does not evaluate an expression there.
Vrx vdd 0 {vdd}
Vcki cki 0 0
Vckbi ckbi 0 0
Vcal cal 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
xrx padp padn cki ckbi cal b0 b1 b2 b3 vdd 0 wurrel_rx_front

* The lane's blocks under their lane names, less the demux. The demux loads only the latch
* outputs, and with its static latches the operating point of every code could not be found
* within the run's time.
.subckt wurrel_rx_front inp inn cki ckbi cal b0 b1 b2 b3 vdd vss
xterm inp inn cal vcm vdd vss rx_term
xctle inp inn ctp ctn b0 b1 b2 b3 vdd vss rx_ctle
xsum_e ctp ctn sep sen qo qob vss vss vss vss vss vss cal vdd vss rx_summer
xsum_o ctp ctn sop son qe qeb vss vss vss vss vss vss cal vdd vss rx_summer
xclk cki ckbi ck_e ck_o ck_x ck_d ckb_d vdd vss rx_clkbuf
xslice_e sep sen ck_e qe qeb vss vss vss vss vss vss vdd vss rx_slicer
xslice_o sop son ck_o qo qob vss vss vss vss vss vss vdd vss rx_slicer
xslice_x sep sen ck_x qx qxb vss vss vss vss vss vss vss vss vss vss vss vss vdd vss rx_errslicer
.ends wurrel_rx_front

.nodeset v(xrx.qe)=0 v(xrx.qeb)=@VDD@ v(xrx.qo)=0 v(xrx.qob)=@VDD@ v(xrx.qx)=0 v(xrx.qxb)=@VDD@

* Every code and both aggressors run in one session, so the circuit is read once.
.control
@ANALYSES@
quit
.endc
.end
