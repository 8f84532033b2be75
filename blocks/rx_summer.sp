.subckt rx_summer inp inn outp outn fbp fbn t0 t1 t2 t3 t4 t5 cal vdd vss

* LOADS
Rload_p vdd outp {600*rscale} $ 2.5 times the current of a 1.5 kohm load, so the tap settles 10 ps sooner at ss
Rload_n vdd outn {600*rscale} $ same as Rload_p

* INPUT PAIR
Nin_p outn inp tail vss nmos_slvt l=20n nfin=40 asej={40*729e-18} adej={40*729e-18} psej={2*(40*27n+27n)} pdej={2*(40*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 7 uA per fin as at 1.5 kohm, so the gain stays 1.8 and the tail keeps 0.15 V
Nin_n outp inn tail vss nmos_slvt l=20n nfin=40 asej={40*729e-18} adej={40*729e-18} psej={2*(40*27n+27n)} pdej={2*(40*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ same as Nin_p
Ntail tail bias vss vss nmos_lvt l=20n nfin=4 m=25 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 25 reference units, about 550 uA at tt

* TAIL BIAS
Rbias vdd bias {15500*rscale} $ about 22 uA, so the output swing follows vdd less one threshold
Nbias bias bias vss vss nmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one tail unit

* TAP PAIR
Ntap_p outp fbp tap_src vss nmos_slvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ slvt carries 2.5 times the current on the eight fins the slicer latch can drive
Ntap_n outn fbn tap_src vss nmos_slvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ same as Ntap_p

* TAP DAC
* Each bit is a resistor to vss through its code switch and the enable switch. The resistor
* sets the bit's current, so a 15 mV draw moves it by about 0.1% and no carry can step back.
* tap_src falls by about 0.23 V from code 1 to code 63, so the top steps are about half the mean.
Rdac0 tap_src dac_mid0 {52.8k*rscale} $ 1 LSB, scaled with the load
Nswitch0 dac_mid0 t0 dac_foot0 vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ two fins per LSB, about 4% of the resistor
Nenable0 dac_foot0 cal_n vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ same as Nswitch0, cal turns the tap off here
Rdac1 tap_src dac_mid1 {52.8k/2*rscale} $ 2 LSB
Nswitch1 dac_mid1 t1 dac_foot1 vss nmos_lvt l=20n nfin=2 m=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015/sqrt(2),1)} $ 2 LSB
Nenable1 dac_foot1 cal_n vss vss nmos_lvt l=20n nfin=2 m=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015/sqrt(2),1)} $ 2 LSB
Rdac2 tap_src dac_mid2 {52.8k/4*rscale} $ 4 LSB
Nswitch2 dac_mid2 t2 dac_foot2 vss nmos_lvt l=20n nfin=2 m=4 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015/sqrt(4),1)} $ 4 LSB
Nenable2 dac_foot2 cal_n vss vss nmos_lvt l=20n nfin=2 m=4 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015/sqrt(4),1)} $ 4 LSB
Rdac3 tap_src dac_mid3 {52.8k/8*rscale} $ 8 LSB
Nswitch3 dac_mid3 t3 dac_foot3 vss nmos_lvt l=20n nfin=2 m=8 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015/sqrt(8),1)} $ 8 LSB
Nenable3 dac_foot3 cal_n vss vss nmos_lvt l=20n nfin=2 m=8 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015/sqrt(8),1)} $ 8 LSB
Rdac4 tap_src dac_mid4 {52.8k/16*rscale} $ 16 LSB
Nswitch4 dac_mid4 t4 dac_foot4 vss nmos_lvt l=20n nfin=2 m=16 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015/sqrt(16),1)} $ 16 LSB
Nenable4 dac_foot4 cal_n vss vss nmos_lvt l=20n nfin=2 m=16 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015/sqrt(16),1)} $ 16 LSB
Rdac5 tap_src dac_mid5 {52.8k/32*rscale} $ 32 LSB
Nswitch5 dac_mid5 t5 dac_foot5 vss nmos_lvt l=20n nfin=2 m=32 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015/sqrt(32),1)} $ 32 LSB
Nenable5 dac_foot5 cal_n vss vss nmos_lvt l=20n nfin=2 m=32 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015/sqrt(32),1)} $ 32 LSB

* TAP ENABLE
Ncal_up cal_n cal vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ cal changes only between training steps
Ncal_down cal_n cal vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ same as Ncal_up

* WIRE LOADS
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_bias bias vss {0.15f*wire}
Cw_tap_src tap_src vss {0.15f*wire}
Cw_cal_n cal_n vss {0.15f*wire}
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
