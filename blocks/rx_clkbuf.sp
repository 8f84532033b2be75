.subckt rx_clkbuf cki ckbi ck_e ck_o ck_x ck_d ckb_d vdd vss

* The even and odd chains are identical and drive identical slicers, so their phase is
* set by symmetry. The error chain is sized for the larger clock gate of the error slicer
* (80 fins against 60) and tied to the even clock through the wire between the two
* slicers, which holds their skew near zero under mismatch. Its sizes were tuned so that
* the tie moves the even clock by under 0.2 ps against the odd one.

* EVEN SLICER AND DEMUX
Neven_pre_n even_pre cki vss vss nmos_rvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 19 fins of driver gate
Neven_pre_p even_pre cki vdd vdd pmos_rvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nck_e_drive_n ck_e even_pre vss vss nmos_rvt l=20n nfin=7 asej={7*729e-18} adej={7*729e-18} psej={2*(7*27n+27n)} pdej={2*(7*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 12 ps edges into the 60-fin slicer clock gate
Nck_e_drive_p ck_e even_pre vdd vdd pmos_rvt l=20n nfin=10 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nck_d_drive_n ck_d even_pre vss vss nmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one 2-fin gate in the demux
Nck_d_drive_p ck_d even_pre vdd vdd pmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}

* ODD SLICER AND DEMUX
Nodd_pre_n odd_pre ckbi vss vss nmos_rvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ same as even_pre
Nodd_pre_p odd_pre ckbi vdd vdd pmos_rvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nck_o_drive_n ck_o odd_pre vss vss nmos_rvt l=20n nfin=7 asej={7*729e-18} adej={7*729e-18} psej={2*(7*27n+27n)} pdej={2*(7*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ same as ck_e_drive
Nck_o_drive_p ck_o odd_pre vdd vdd pmos_rvt l=20n nfin=10 asej={10*729e-18} adej={10*729e-18} psej={2*(10*27n+27n)} pdej={2*(10*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nckb_d_drive_n ckb_d odd_pre vss vss nmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nckb_d_drive_p ckb_d odd_pre vdd vdd pmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}

* ERROR SLICER
Nerror_pre_n error_pre cki vss vss nmos_rvt l=20n nfin=5 asej={5*729e-18} adej={5*729e-18} psej={2*(5*27n+27n)} pdej={2*(5*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ tuned with ck_x_drive
Nerror_pre_p error_pre cki vdd vdd pmos_rvt l=20n nfin=5 asej={5*729e-18} adej={5*729e-18} psej={2*(5*27n+27n)} pdej={2*(5*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nck_x_drive_n ck_x error_pre vss vss nmos_rvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 13 ps edges into the 80-fin error slicer clock gate
Nck_x_drive_p ck_x error_pre vdd vdd pmos_rvt l=20n nfin=11 asej={11*729e-18} adej={11*729e-18} psej={2*(11*27n+27n)} pdej={2*(11*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Rtie_x ck_e ck_x {20*rscale}

* WIRE LOADS
Cw_even_pre even_pre vss {0.15f*wire}
Cw_ck_e ck_e vss {0.15f*wire}
Cw_ck_d ck_d vss {0.15f*wire}
Cw_odd_pre odd_pre vss {0.15f*wire}
Cw_ck_o ck_o vss {0.15f*wire}
Cw_ckb_d ckb_d vss {0.15f*wire}
Cw_error_pre error_pre vss {0.15f*wire}
Cw_ck_x ck_x vss {0.15f*wire}

.ends rx_clkbuf
