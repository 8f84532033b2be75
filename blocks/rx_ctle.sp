.subckt rx_ctle inp inn outp outn b0 b1 b2 b3 vdd vss

* CODE INVERTERS
* A string unit is in circuit while its bit is high, so code 15 has the largest Rs in both stages.
Ncodep0 b0b b0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ static, drives only switch gates
Ncoden0 b0b b0 vss vss nmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ncodep0
Ncodep1 b1b b1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ncodep0
Ncoden1 b1b b1 vss vss nmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ncodep0
Ncodep2 b2b b2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ncodep0
Ncoden2 b2b b2 vss vss nmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ncodep0
Ncodep3 b3b b3 vdd vdd pmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ncodep0
Ncoden3 b3b b3 vss vss nmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ncodep0

* BIAS
Rref vdd tail_gate {20k*rscale} $ 12 uA at tt, so the tail current scales as 1/rscale like the loads
Nref tail_gate tail_gate ref_foot vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one tail unit
Rref_foot ref_foot vss {7.4k*rscale} $ 40 times Rtail1_p

* STAGE 1
* This stage takes the full 0.4 V input, and its sources follow the rising input. The pair is lvt so
* that the sources sit about 60 mV lower than with slvt, which leaves 80 mV across the rising side at ss.
* The tail of the falling side then loses about a quarter of its current, which cancels part of the
* compression.
Rload1_p vdd mid_p {190*rscale} $ drains near 0.61 V, 6 GHz gain about -3 dB
Rload1_n vdd mid_n {190*rscale}
Nin1_p mid_n inp source1_p vss nmos_lvt l=20n nfin=640 asej={640*729e-18} adej={640*729e-18} psej={2*(640*27n+27n)} pdej={2*(640*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 0.73 uA per fin, gm/Id about 29
Nin1_n mid_p inn source1_n vss nmos_lvt l=20n nfin=640 asej={640*729e-18} adej={640*729e-18} psej={2*(640*27n+27n)} pdej={2*(640*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Nin1_p
* The tails run at 12 uA per fin over 90 mV of resistor, which keeps their current mismatch low.
Ntail1_p source1_p tail_gate tail1_foot_p vss nmos_slvt l=20n nfin=1 m=40 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 40 reference units, 0.47 mA
Ntail1_n source1_n tail_gate tail1_foot_n vss nmos_slvt l=20n nfin=1 m=40 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ntail1_p
Rtail1_p tail1_foot_p vss {185*rscale} $ 90 mV at tt
Rtail1_n tail1_foot_n vss {185*rscale}

* STAGE 1 DEGENERATION
* Every unit has R*C = 200 ps (zero at 0.8 GHz), so Rs grows with the code while the zero holds.
* A zero at 0.4 GHz put the whole boost below 1 GHz, over the channel's own low-frequency droop,
* and left a long negative tail that closed the ss eye to 41 mV at the top code.
* An on switch leaves about 8% of its unit in the string, which keeps the steps even. Rs runs
* from about 480 ohm at code 0 to 1550 ohm at code 15.
Rfix1_p source1_p string1_1 {198*rscale} $ never bypassed, sets the 6 GHz gain with 2/gm
Nsw1_3 string1_1 b3b string1_2 vss nmos_slvt l=20n nfin=10 m=14 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 140 fins, 51 ohm on
Rstep1_3 string1_1 string1_2 {616*rscale} $ eight steps
Cstep1_3 string1_1 string1_2 {325f*cscale}
Nsw1_1 string1_2 b1b string1_3 vss nmos_slvt l=20n nfin=10 m=56 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 560 fins, 13 ohm on
Rstep1_1 string1_2 string1_3 {154*rscale} $ two steps
Cstep1_1 string1_2 string1_3 {1.3p*cscale}
Nsw1_0 string1_3 b0b string1_4 vss nmos_slvt l=20n nfin=10 m=112 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 1120 fins, 6.4 ohm on
Rstep1_0 string1_3 string1_4 {77*rscale} $ one step
Cstep1_0 string1_3 string1_4 {2.6p*cscale}
Nsw1_2 string1_4 b2b string1_5 vss nmos_slvt l=20n nfin=10 m=28 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 280 fins, 26 ohm on
Rstep1_2 string1_4 string1_5 {308*rscale} $ four steps
Cstep1_2 string1_4 string1_5 {649f*cscale}
Rfix1_n string1_5 source1_n {198*rscale}

* STAGE 2
* This stage sees about 0.11 V at the top code. The loads are dividers that set the summer input
* common mode with a load drop of only 0.12 V. The pair is rvt to keep about 0.24 V across it with
* its gates at 0.61 V.
Rload2_p vdd outp {283*rscale} $ outputs near 0.51 V
Rload2_n vdd outn {283*rscale}
Rdown2_p outp vss {2.41k*rscale} $ with Rload2_p, 0.63 V behind 253 ohm
Rdown2_n outn vss {2.41k*rscale}
Nin2_p outn mid_p source2_p vss nmos_rvt l=20n nfin=320 asej={320*729e-18} adej={320*729e-18} psej={2*(320*27n+27n)} pdej={2*(320*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 1.45 uA per fin, gm/Id about 23
Nin2_n outp mid_n source2_n vss nmos_rvt l=20n nfin=320 asej={320*729e-18} adej={320*729e-18} psej={2*(320*27n+27n)} pdej={2*(320*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Nin2_p
Ntail2_p source2_p tail_gate tail2_foot_p vss nmos_slvt l=20n nfin=1 m=40 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ntail1_p
Ntail2_n source2_n tail_gate tail2_foot_n vss nmos_slvt l=20n nfin=1 m=40 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ntail1_p
Rtail2_p tail2_foot_p vss {185*rscale}
Rtail2_n tail2_foot_n vss {185*rscale}

* STAGE 2 DEGENERATION
* The units are 0.46 of the stage 1 units, and Rs runs from about 200 ohm to 690 ohm.
* Rfix2 is kept small so that the stage reaches its gain with a small load drop, which keeps
* the offset from the tail mismatch low.
Rfix2_p source2_p string2_1 {78.6*rscale}
Nsw2_3 string2_1 b3b string2_2 vss nmos_slvt l=20n nfin=10 m=30 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 300 fins, 23 ohm on
Rstep2_3 string2_1 string2_2 {286*rscale}
Cstep2_3 string2_1 string2_2 {700f*cscale}
Nsw2_1 string2_2 b1b string2_3 vss nmos_slvt l=20n nfin=10 m=120 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 1200 fins, 5.7 ohm on
Rstep2_1 string2_2 string2_3 {71.6*rscale}
Cstep2_1 string2_2 string2_3 {2.8p*cscale}
Nsw2_0 string2_3 b0b string2_4 vss nmos_slvt l=20n nfin=10 m=240 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 2400 fins, 2.8 ohm on
Rstep2_0 string2_3 string2_4 {35.8*rscale}
Cstep2_0 string2_3 string2_4 {5.6p*cscale}
Nsw2_2 string2_4 b2b string2_5 vss nmos_slvt l=20n nfin=10 m=60 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 600 fins, 11 ohm on
Rstep2_2 string2_4 string2_5 {143*rscale}
Cstep2_2 string2_4 string2_5 {1.4p*cscale}
Rfix2_n string2_5 source2_n {78.6*rscale}

* WIRE LOAD
Cw_b0b b0b vss {0.15f*wire}
Cw_b1b b1b vss {0.15f*wire}
Cw_b2b b2b vss {0.15f*wire}
Cw_b3b b3b vss {0.15f*wire}
Cw_tail_gate tail_gate vss {0.15f*wire}
Cw_ref_foot ref_foot vss {0.15f*wire}
Cw_tail1_foot_p tail1_foot_p vss {0.15f*wire}
Cw_tail1_foot_n tail1_foot_n vss {0.15f*wire}
Cw_source1_p source1_p vss {0.15f*wire}
Cw_source1_n source1_n vss {0.15f*wire}
Cw_tail2_foot_p tail2_foot_p vss {0.15f*wire}
Cw_tail2_foot_n tail2_foot_n vss {0.15f*wire}
Cw_source2_p source2_p vss {0.15f*wire}
Cw_source2_n source2_n vss {0.15f*wire}
Cw_mid_p mid_p vss {0.15f*wire}
Cw_mid_n mid_n vss {0.15f*wire}
Cw_string1_1 string1_1 vss {0.15f*wire}
Cw_string1_2 string1_2 vss {0.15f*wire}
Cw_string1_3 string1_3 vss {0.15f*wire}
Cw_string1_4 string1_4 vss {0.15f*wire}
Cw_string1_5 string1_5 vss {0.15f*wire}
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
Cw_string2_1 string2_1 vss {0.15f*wire}
Cw_string2_2 string2_2 vss {0.15f*wire}
Cw_string2_3 string2_3 vss {0.15f*wire}
Cw_string2_4 string2_4 vss {0.15f*wire}
Cw_string2_5 string2_5 vss {0.15f*wire}
.ends rx_ctle
