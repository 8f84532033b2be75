Wurrel lane, AC transfer from one transmitter to the pads and the even summer output
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/wurrel_rx.sp
.include @ROOT@/bench/channel.sp
.include @ROOT@/bench/pads.sp
.param wire=@WIRE@ mismatch=0
.option indverbosity=1

* TRANSMITTERS, ONE DIFFERENTIAL VOLT OPEN CIRCUIT
Vvp tvp 0 dc 0 ac @VICTIM@
Vvn tvn 0 dc 0 ac @VICTIM@ 180
Va1p ta1p 0 dc 0 ac @AGGRESSOR1@
Va1n ta1n 0 dc 0 ac @AGGRESSOR1@ 180
Va2p ta2p 0 dc 0 ac @AGGRESSOR2@
Va2n ta2n 0 dc 0 ac @AGGRESSOR2@ 180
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

* RECEIVER, CLOCKS HELD, TAP AND TRIMS AT ZERO
Vrx vdd 0 {vdd}
Vcki cki 0 0
Vckbi ckbi 0 {vdd}
Vcal cal 0 0
Vb0 b0 0 {@B0@*vdd}
Vb1 b1 0 {@B1@*vdd}
Vb2 b2 0 {@B2@*vdd}
Vb3 b3 0 {@B3@*vdd}
Vzero zero 0 0
xrx padp padn cki ckbi cal b0 b1 b2 b3 zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ d0 d1 d2 d3 d4 d5 d6 d7 err clk_1g5 vdd 0 wurrel_rx

.control
ac dec 100 1e6 30e9
wrdata lane_ac_@NAME@.txt v(xrx.sep)-v(xrx.sen) v(padp)-v(padn)
quit
.endc
.end
