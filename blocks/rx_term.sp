.subckt rx_term inp inn cal vcm vdd vss

* TERMINATION
Rtp inp vcm {50*rscale}
Rtn inn vcm {50*rscale}

* COMMON MODE
* The divider carries 45 uW at tt, so vcm is a weak source (about 2 kohm).
* The channel must be AC coupled or driven at this level.
Rtop vdd vcm {2.6k*rscale}
Rbot vcm vss {8.4k*rscale}
Cdec vcm vss {2p*cscale} $ 40 MHz corner with the divider

* CALIBRATION SHORT
Ncalp calb cal vdd vdd pmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ static inverter, slow edges are fine
Ncaln calb cal vss vss nmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ as Ncalp
* At the pad level (about 0.53 V) a PMOS has three times the gate drive of an NMOS,
* so the short is a PMOS alone. It must pass at most a tenth of the signal with 60 ohm
* terminations at ss, about 5 ohm, and its off capacitance, mostly diffusion sidewall, then
* sets the return loss at 6 GHz at ss. At 2496 fins it passes 0.097 and leaves -10.09 dB there.
* Devices of 64 fins carry about 4% less sidewall a fin than devices of 16.
Nshort inp calb inn vdd pmos_slvt l=20n nfin=64 m=39 asej={64*729e-18} adej={64*729e-18} psej={2*(64*27n+27n)} pdej={2*(64*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 2496 fins, about 5 ohm on at ss

* WIRE LOAD
Cw_vcm vcm vss {0.15f*wire}
Cw_calb calb vss {0.15f*wire}
.ends rx_term
