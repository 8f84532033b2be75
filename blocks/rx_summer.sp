.subckt rx_summer inp inn outp outn fbp fbn t0 t1 t2 t3 t4 t5 cal vdd vss

* LOADS
Rload_p vdd outp {1500*rscale} $ 3 ps output pole at ss with two slicers, 0.54 V CM at code 0
Rload_n vdd outn {1500*rscale} $ same as Rload_p

* INPUT PAIR
Nin_p outn inp tail vss nmos_slvt l=20n nfin=16 asej={16*729e-18} adej={16*729e-18} psej={2*(16*27n+27n)} pdej={2*(16*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 7 uA per fin gives a gain of 1.8 and leaves 0.15 V on the tail at 0.45 V input CM
Nin_n outp inn tail vss nmos_slvt l=20n nfin=16 asej={16*729e-18} adej={16*729e-18} psej={2*(16*27n+27n)} pdej={2*(16*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ same as Nin_p
Ntail tail bias vss vss nmos_lvt l=20n nfin=4 m=10 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ ten reference units, about 220 uA at tt

* TAIL BIAS
Rbias vdd bias {15500*rscale} $ about 22 uA, so the output swing follows vdd less one threshold
Nbias bias bias vss vss nmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one tail unit

* TAP PAIR
Ntap_p outp fbp tap_src vss nmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ the most the slicer latch drives, keeps tap_src above 0.2 V at code 63
Ntap_n outn fbn tap_src vss nmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ same as Ntap_p

* TAP DAC
* Each unit is two stacked one-fin devices, because a single fin at 1.6 uA
* changes its current too much as tap_src falls with the code.
Ncell0 tap_src tap_bias dac_mid0 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one unit, 1 LSB
Nfoot0 dac_mid0 tap_bias dac_foot0 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ lower half of the unit
Nswitch0 dac_foot0 t0 vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ two fins per unit, a few mV drop
Ncell1 tap_src tap_bias dac_mid1 vss nmos_lvt l=20n nfin=1 m=2 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 2 units
Nfoot1 dac_mid1 tap_bias dac_foot1 vss nmos_lvt l=20n nfin=1 m=2 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 2 units
Nswitch1 dac_foot1 t1 vss vss nmos_lvt l=20n nfin=2 m=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 2 units
Ncell2 tap_src tap_bias dac_mid2 vss nmos_lvt l=20n nfin=1 m=4 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 4 units
Nfoot2 dac_mid2 tap_bias dac_foot2 vss nmos_lvt l=20n nfin=1 m=4 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 4 units
Nswitch2 dac_foot2 t2 vss vss nmos_lvt l=20n nfin=2 m=4 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 4 units
Ncell3 tap_src tap_bias dac_mid3 vss nmos_lvt l=20n nfin=1 m=8 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 8 units
Nfoot3 dac_mid3 tap_bias dac_foot3 vss nmos_lvt l=20n nfin=1 m=8 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 8 units
Nswitch3 dac_foot3 t3 vss vss nmos_lvt l=20n nfin=2 m=8 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 8 units
Ncell4 tap_src tap_bias dac_mid4 vss nmos_lvt l=20n nfin=1 m=16 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 16 units
Nfoot4 dac_mid4 tap_bias dac_foot4 vss nmos_lvt l=20n nfin=1 m=16 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 16 units
Nswitch4 dac_foot4 t4 vss vss nmos_lvt l=20n nfin=2 m=16 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 16 units
Ncell5 tap_src tap_bias dac_mid5 vss nmos_lvt l=20n nfin=1 m=32 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 32 units
Nfoot5 dac_mid5 tap_bias dac_foot5 vss nmos_lvt l=20n nfin=1 m=32 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 32 units
Nswitch5 dac_foot5 t5 vss vss nmos_lvt l=20n nfin=2 m=32 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 32 units

* TAP REFERENCE
Ncal_switch tap_top cal vdd vdd pmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ about 25 mV in series with Rtap
Rtap tap_top tap_bias {24600*rscale} $ 8 LSB of reference, 150 mV full scale at tt
Nref_top tap_bias tap_bias ref_mid vss nmos_lvt l=20n nfin=1 m=8 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 8 units
Nref_bottom ref_mid tap_bias ref_foot vss nmos_lvt l=20n nfin=1 m=8 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 8 units
Nref_foot ref_foot vdd vss vss nmos_lvt l=20n nfin=2 m=8 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ copies the drop of an on DAC switch
Ncal tap_bias cal vss vss nmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ only holds tap_bias at vss

* WIRE LOADS
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_bias bias vss {0.15f*wire}
Cw_tap_src tap_src vss {0.15f*wire}
Cw_tap_bias tap_bias vss {0.15f*wire}
Cw_tap_top tap_top vss {0.15f*wire}
Cw_ref_mid ref_mid vss {0.15f*wire}
Cw_ref_foot ref_foot vss {0.15f*wire}
Cw_dac_mid0 dac_mid0 vss {0.15f*wire}
Cw_dac_mid1 dac_mid1 vss {0.15f*wire}
Cw_dac_mid2 dac_mid2 vss {0.15f*wire}
Cw_dac_mid3 dac_mid3 vss {0.15f*wire}
Cw_dac_mid4 dac_mid4 vss {0.15f*wire}
Cw_dac_mid5 dac_mid5 vss {0.15f*wire}
Cw_dac_foot0 dac_foot0 vss {0.15f*wire}
Cw_dac_foot1 dac_foot1 vss {0.15f*wire}
Cw_dac_foot2 dac_foot2 vss {0.15f*wire}
Cw_dac_foot3 dac_foot3 vss {0.15f*wire}
Cw_dac_foot4 dac_foot4 vss {0.15f*wire}
Cw_dac_foot5 dac_foot5 vss {0.15f*wire}
.ends rx_summer
