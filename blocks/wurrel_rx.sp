.subckt wurrel_rx inp inn cki ckbi cal b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 l0 l1 l2 l3 l4 l5
+ re0 re1 re2 re3 re4 re5 re6 ro0 ro1 ro2 ro3 ro4 ro5 ro6 rx0 rx1 rx2 rx3 rx4 rx5 rx6
+ d0 d1 d2 d3 d4 d5 d6 d7 err clk_1g5 vdd vss

* FRONT END
xterm inp inn cal vcm vdd vss rx_term
xctle inp inn ctp ctn b0 b1 b2 b3 vdd vss rx_ctle

* HALF-RATE SUMMERS, EACH TAP FROM THE OPPOSITE LATCH
xsum_e ctp ctn sep sen qo qob t0 t1 t2 t3 t4 t5 cal vdd vss rx_summer
xsum_o ctp ctn sop son qe qeb t0 t1 t2 t3 t4 t5 cal vdd vss rx_summer

* CLOCKS
xclk cki ckbi ck_e ck_o ck_x ck_d ckb_d vdd vss rx_clkbuf

* SLICERS
xslice_e sep sen ck_e qe qeb re0 re1 re2 re3 re4 re5 re6 vdd vss rx_slicer
xslice_o sop son ck_o qo qob ro0 ro1 ro2 ro3 ro4 ro5 ro6 vdd vss rx_slicer
xslice_x sep sen ck_x qx qxb l0 l1 l2 l3 l4 l5 rx0 rx1 rx2 rx3 rx4 rx5 rx6 vdd vss rx_errslicer

* DEMUX
xdemux qe qeb qo qob qx qxb ck_d ckb_d d0 d1 d2 d3 d4 d5 d6 d7 err clk_1g5 vdd vss rx_demux
.ends wurrel_rx
