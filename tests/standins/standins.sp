.subckt rx_term inp inn cal vcm vdd vss
Rp inp vcm 50
Rn inn vcm 50
Evcm vcm vss vdd vss 0.72
* The whole lane's 14.4 mW budget, so the energy measure has a real load.
Rbudget vdd vss 34
.ends rx_term

* CTLE: unity at DC, 1 + k(code) above a 1.5 GHz zero, 15 GHz output pole
.subckt rx_ctle inp inn outp outn b0 b1 b2 b3 vdd vss
Ein in vss inp inn 1
Chp in hp 1p
Rhp hp vss 106
Bsum mix vss v = v(in) + 3.0 * (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3)) / (15*v(vdd)) * v(hp)
Rpole mix pole 100
Cpole pole vss 106f
Eoutp outp vss vol = '0.5 + 0.5*v(pole)'
Eoutn outn vss vol = '0.5 - 0.5*v(pole)'
.ends rx_ctle

* SUMMER: gain 2, tap LSB 2.4 mV subtracted when fbp is high, 6 ps output pole
.subckt rx_summer inp inn outp outn fbp fbn t0 t1 t2 t3 t4 t5 cal vdd vss
Bsum mix vss v = 2.0*(v(inp) - v(inn)) - (1 - v(cal)/v(vdd)) * 2.4m
+ * (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5)) / v(vdd) * (v(fbp) - v(fbn)) / v(vdd)
Rpole mix pole 100
Cpole pole vss 60f
Eoutp outp vss vol = '0.5 + 0.5*v(pole)'
Eoutn outn vss vol = '0.5 - 0.5*v(pole)'
.ends rx_summer

* SLICERS: master tracks while ck is low, slave takes it while ck is high
.subckt rx_slicer inp inn ck q qb r0 r1 r2 r3 r4 r5 r6 vdd vss
Bin in vss v = v(inp) - v(inn) + (1 - 2*v(r6)/v(vdd)) * 3.7m
+ * (v(r0) + 2*v(r1) + 4*v(r2) + 8*v(r3) + 16*v(r4) + 32*v(r5)) / v(vdd)
Smaster in master vss ck swlow
Cmaster master vss 10f
Ebuf buf vss master vss 1
Sslave buf slave ck vss swhigh
Cslave slave vss 10f
Bq qi vss v = v(vdd) * (0.5 + 0.5*tanh(2000*v(slave)))
Bqb qbi vss v = v(vdd) * (0.5 - 0.5*tanh(2000*v(slave)))
Rq qi q 100
Cq q vss 30f
Rqb qbi qb 100
Cqb qb vss 30f
Cck ck vss 10f
.model swlow sw vt=-0.35 vh=0.01 ron=100 roff=1e12
.model swhigh sw vt=0.35 vh=0.01 ron=100 roff=1e12
.ends rx_slicer

.subckt rx_errslicer inp inn ck q qb l0 l1 l2 l3 l4 l5 r0 r1 r2 r3 r4 r5 r6 vdd vss
Bin in vss v = v(inp) - v(inn) - 4m * (v(l0) + 2*v(l1) + 4*v(l2) + 8*v(l3) + 16*v(l4) + 32*v(l5)) / v(vdd)
Smaster in master vss ck swlow
Cmaster master vss 10f
Ebuf buf vss master vss 1
Sslave buf slave ck vss swhigh
Cslave slave vss 10f
Bq qi vss v = v(vdd) * (0.5 + 0.5*tanh(2000*v(slave)))
Bqb qbi vss v = v(vdd) * (0.5 - 0.5*tanh(2000*v(slave)))
Rq qi q 100
Cq q vss 30f
Rqb qbi qb 100
Cqb qb vss 30f
Cck ck vss 10f
.model swlow sw vt=-0.35 vh=0.01 ron=100 roff=1e12
.model swhigh sw vt=0.35 vh=0.01 ron=100 roff=1e12
.ends rx_errslicer

.subckt rx_clkbuf cki ckbi ck_e ck_o ck_x ck_d ckb_d vdd vss
Cin cki vss 5f
Cinb ckbi vss 5f
Ee ck_e vss cki vss 1
Ex ck_x vss cki vss 1
Eo ck_o vss ckbi vss 1
Ed ck_d vss cki vss 1
Edb ckb_d vss ckbi vss 1
.ends rx_clkbuf

* DEMUX: even bits retimed on ckb, both streams shifted on ck, words taken on ckb / 4
.subckt rx_demux de deb do dob e eb ck ckb d0 d1 d2 d3 d4 d5 d6 d7 err clk_1g5 vdd vss
Cde de vss 1f
Cdo do vss 1f
Ce e vss 1f
Aadc [de do e ck ckb] [dde ddo dex dck dckb] adc
Aeven dde dckb NULL NULL se nse dff
Aerr dex dckb NULL NULL sx nsx dff
Ae1 se dck NULL NULL even1 neven1 dff
Ae2 even1 dck NULL NULL even2 neven2 dff
Ae3 even2 dck NULL NULL even3 neven3 dff
Ae4 even3 dck NULL NULL even4 neven4 dff
Ao1 ddo dck NULL NULL odd1 nodd1 dff
Ao2 odd1 dck NULL NULL odd2 nodd2 dff
Ao3 odd2 dck NULL NULL odd3 nodd3 dff
Ao4 odd3 dck NULL NULL odd4 nodd4 dff
Ax1 sx dck NULL NULL xa nxa dff
Ax2 xa dck NULL NULL xb nxb dff
Ax3 xb dck NULL NULL xc nxc dff
Ax4 xc dck NULL NULL xd nxd dff
Adiv2 nc2 dckb NULL NULL c2 nc2 dff
Adiv4 nc4 c2 NULL NULL c4 nc4 dff
Aw0 even4 c4 NULL NULL w0 nw0 dff
Aw1 odd4 c4 NULL NULL w1 nw1 dff
Aw2 even3 c4 NULL NULL w2 nw2 dff
Aw3 odd3 c4 NULL NULL w3 nw3 dff
Aw4 even2 c4 NULL NULL w4 nw4 dff
Aw5 odd2 c4 NULL NULL w5 nw5 dff
Aw6 even1 c4 NULL NULL w6 nw6 dff
Aw7 odd1 c4 NULL NULL w7 nw7 dff
Aw8 xd c4 NULL NULL w8 nw8 dff
Adac [w0 w1 w2 w3 w4 w5 w6 w7 w8 nc4] [d0 d1 d2 d3 d4 d5 d6 d7 err clk_1g5] dac
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.model dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.ends rx_demux
