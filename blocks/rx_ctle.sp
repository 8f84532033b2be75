.subckt rx_ctle inp inn outp outn b0 b1 b2 b3 vdd vss

* CODE INVERTERS
* A unit is switched in while its bit is low, so code 15 leaves the fixed units alone.
Ncodep0 b0b b0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ static, drives only switch gates
Ncoden0 b0b b0 vss vss nmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ncodep0
Ncodep1 b1b b1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ncodep0
Ncoden1 b1b b1 vss vss nmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ncodep0
Ncodep2 b2b b2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ncodep0
Ncoden2 b2b b2 vss vss nmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ncodep0
Ncodep3 b3b b3 vdd vdd pmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ncodep0
Ncoden3 b3b b3 vss vss nmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ncodep0

* BIAS
Rref vdd nbias {4.5k*rscale} $ 83 uA at tt, so the load drop I*R does not move with rscale
Nref nbias nbias vss vss nmos_slvt l=20n nfin=9 asej={9*729e-18} adej={9*729e-18} psej={2*(9*27n+27n)} pdej={2*(9*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one twentieth of a tail

* STAGE 1
Rl1p vdd midp {135*rscale} $ 0.22 V drop at tt
Rl1n vdd midn {135*rscale}
Nin1p midn inp s1p vss nmos_slvt l=20n nfin=8 m=80 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 2.6 uA per fin, gm/Id about 19
Nin1n midp inn s1n vss nmos_slvt l=20n nfin=8 m=80 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Nin1p
Ntail1p s1p nbias vss vss nmos_slvt l=20n nfin=10 m=18 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 1.6 mA, 20 times Nref
Ntail1n s1n nbias vss vss nmos_slvt l=20n nfin=10 m=18 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ntail1p

* STAGE 1 DEGENERATION
* Rs falls and Cs rises together, so every code keeps R*C = 187 ps (zero near 0.85 GHz).
* A switched unit's resistor is short by its switch's on resistance (about 45 ohm
* per 150 fins), and its capacitor is sized on the resistor alone.
Rs1f s1p s1n {170*rscale} $ two units, all of Rs at code 15
Cs1f s1p s1n {1.1p*cscale}
Rs10 s1p u10 {295*rscale} $ one unit, 340 ohm with its switch
Cs10 s1p u10 {634f*cscale}
Nsw10 u10 b0b s1n vss nmos_slvt l=20n nfin=10 m=15 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 150 fins per unit
Rs11 s1p u11 {148*rscale} $ two units
Cs11 s1p u11 {1.27p*cscale}
Nsw11 u11 b1b s1n vss nmos_slvt l=20n nfin=10 m=30 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 300 fins, two units
Rs12 s1p u12 {73.8*rscale} $ four units
Cs12 s1p u12 {2.54p*cscale}
Nsw12 u12 b2b s1n vss nmos_slvt l=20n nfin=10 m=60 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 600 fins, four units
* The largest unit has its switch on the other side, to balance the junction load.
Nsw13 s1p b3b u13 vss nmos_slvt l=20n nfin=10 m=120 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 1200 fins, eight units
Rs13 u13 s1n {36.9*rscale} $ eight units
Cs13 u13 s1n {5.07p*cscale}

* STAGE 2
Rl2p vdd outp {135*rscale}
Rl2n vdd outn {135*rscale}
Nin2p outn midp s2p vss nmos_slvt l=20n nfin=8 m=80 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Nin1p
Nin2n outp midn s2n vss nmos_slvt l=20n nfin=8 m=80 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Nin1p
Ntail2p s2p nbias vss vss nmos_slvt l=20n nfin=10 m=18 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ntail1p
Ntail2n s2n nbias vss vss nmos_slvt l=20n nfin=10 m=18 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ntail1p

* STAGE 2 DEGENERATION
Rs2f s2p s2n {170*rscale}
Cs2f s2p s2n {1.1p*cscale}
Rs20 s2p u20 {295*rscale}
Cs20 s2p u20 {634f*cscale}
Nsw20 u20 b0b s2n vss nmos_slvt l=20n nfin=10 m=15 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Nsw10
Rs21 s2p u21 {148*rscale}
Cs21 s2p u21 {1.27p*cscale}
Nsw21 u21 b1b s2n vss nmos_slvt l=20n nfin=10 m=30 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Nsw11
Rs22 s2p u22 {73.8*rscale}
Cs22 s2p u22 {2.54p*cscale}
Nsw22 u22 b2b s2n vss nmos_slvt l=20n nfin=10 m=60 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Nsw12
Nsw23 s2p b3b u23 vss nmos_slvt l=20n nfin=10 m=120 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Nsw13
Rs23 u23 s2n {36.9*rscale}
Cs23 u23 s2n {5.07p*cscale}

* WIRE LOAD
Cw_b0b b0b vss {0.15f*wire}
Cw_b1b b1b vss {0.15f*wire}
Cw_b2b b2b vss {0.15f*wire}
Cw_b3b b3b vss {0.15f*wire}
Cw_nbias nbias vss {0.15f*wire}
Cw_midp midp vss {0.15f*wire}
Cw_midn midn vss {0.15f*wire}
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
Cw_s1p s1p vss {0.15f*wire}
Cw_s1n s1n vss {0.15f*wire}
Cw_u10 u10 vss {0.15f*wire}
Cw_u11 u11 vss {0.15f*wire}
Cw_u12 u12 vss {0.15f*wire}
Cw_u13 u13 vss {0.15f*wire}
Cw_s2p s2p vss {0.15f*wire}
Cw_s2n s2n vss {0.15f*wire}
Cw_u20 u20 vss {0.15f*wire}
Cw_u21 u21 vss {0.15f*wire}
Cw_u22 u22 vss {0.15f*wire}
Cw_u23 u23 vss {0.15f*wire}
.ends rx_ctle
