Wurrel receiver under one mismatch seed, its devices listed with their draws and no analysis
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/wurrel_rx.sp
.param wire=@WIRE@ mismatch=0

* RECEIVER AS THE LANE PLACES IT
* The lane deck holds no other agauss, so with the same seed and the same instance every
* device draws here what it draws in the lane.
Vrx vdd 0 {vdd}
xrx padp padn cki ckbi cal b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 l0 l1 l2 l3 l4 l5
+ re0 re1 re2 re3 re4 re5 re6 ro0 ro1 ro2 ro3 ro4 ro5 ro6 rx0 rx1 rx2 rx3 rx4 rx5 rx6
+ d0 d1 d2 d3 d4 d5 d6 d7 err clk_1g5 vdd 0 wurrel_rx

.control
listing expand > @LISTING@
quit
.endc
.end
