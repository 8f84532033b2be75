Wurrel lane, AC transfer from each transmitter to the pads and the even summer output, every boost code
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/wurrel_rx.sp
.include @ROOT@/bench/channel.sp
.include @ROOT@/bench/pads.sp
.param wire=@WIRE@ mismatch=0
* With the demux's static latches the whole receiver's operating point fails without a path
* from every node to ground, so each node carries 100 Mohm, at most 7 nA. Newton's first
* try and gmin stepping fail on the whole receiver at most codes, so each code goes straight
* to source stepping, whose steps may take 200 iterations because one code in a session of
* sixteen failed at the default 50. With the summer pair of the planted fault
* summer_pair_flavour, source stepping failed at code 8 at tt on the merged 6-bit trim slicers
* and the run fell to a transient operating point that outlasted the bench's 20 minutes (CI of
* 3689675); 400 source steps instead of the default converge there in seconds.
.option rshunt=1e8
.option noopiter gminsteps=0 itl2=200 itl6=400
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

* CLOCKS LOW THROUGH 50 OHM
* With both clocks low every StrongARM is in precharge.
Vcki ckis 0 0
Vckbi ckbis 0 0
Rcki ckis cki 50
Rckbi ckbis ckbi 50

* RECEIVER, TAP, LEVEL AND TRIMS AT ZERO
Vrx vdd 0 {vdd}
Vcal cal 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vzero zero 0 0
xrx padp padn cki ckbi cal b0 b1 b2 b3 zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ d0 d1 d2 d3 d4 d5 d6 d7 err clk_1g5 vdd 0 wurrel_rx
* Source stepping drops a nodeset and leaves each SR latch balanced, which holds both devices
* of a tap pair half on and moved h1 by 4%. A pull of 100 Mohm to vdd on each qb, no more than
* rshunt's own, sets the latches as the lane runs them.
Rpick_e xrx.qeb vdd 100meg
Rpick_o xrx.qob vdd 100meg
Rpick_x xrx.qxb vdd 100meg

* Every code and both aggressors run in one session, so the circuit is read once.
.control
@ANALYSES@
quit
.endc
.end
