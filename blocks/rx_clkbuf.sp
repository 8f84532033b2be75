.subckt rx_clkbuf cki ckbi ck_e ck_o ck_x ck_d ckb_d vdd vss

* Each output has its own two-inverter chain from its input pin, so a load change on one
* output moves no other edge. The even, error and odd chains are identical, which leaves
* the even-error skew and the even-odd phase to chain mismatch alone.

* EVEN SLICER
Nck_e_pre_n ck_e_pre cki vss vss nmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ light load on the 50 ohm input
Nck_e_pre_p ck_e_pre cki vdd vdd pmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nck_e_drive_n ck_e ck_e_pre vss vss nmos_rvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 12 ps edges into 16 fins of slicer clock gate
Nck_e_drive_p ck_e ck_e_pre vdd vdd pmos_rvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one fin more than the NMOS to match the rise

* ERROR SLICER
Nck_x_pre_n ck_x_pre cki vss vss nmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ light load on the 50 ohm input
Nck_x_pre_p ck_x_pre cki vdd vdd pmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nck_x_drive_n ck_x ck_x_pre vss vss nmos_rvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 12 ps edges into 16 fins of slicer clock gate
Nck_x_drive_p ck_x ck_x_pre vdd vdd pmos_rvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one fin more than the NMOS to match the rise

* ODD SLICER
Nck_o_pre_n ck_o_pre ckbi vss vss nmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ light load on the 50 ohm input
Nck_o_pre_p ck_o_pre ckbi vdd vdd pmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nck_o_drive_n ck_o ck_o_pre vss vss nmos_rvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 12 ps edges into 16 fins of slicer clock gate
Nck_o_drive_p ck_o ck_o_pre vdd vdd pmos_rvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one fin more than the NMOS to match the rise

* DEMUX
Nck_d_pre_n ck_d_pre cki vss vss nmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nck_d_pre_p ck_d_pre cki vdd vdd pmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nck_d_drive_n ck_d ck_d_pre vss vss nmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ drives one 2-fin inverter in the demux
Nck_d_drive_p ck_d ck_d_pre vdd vdd pmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nckb_d_pre_n ckb_d_pre ckbi vss vss nmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nckb_d_pre_p ckb_d_pre ckbi vdd vdd pmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nckb_d_drive_n ckb_d ckb_d_pre vss vss nmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nckb_d_drive_p ckb_d ckb_d_pre vdd vdd pmos_rvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}

* WIRE LOADS
Cw_ck_e_pre ck_e_pre vss {0.15f*wire}
Cw_ck_e ck_e vss {0.15f*wire}
Cw_ck_x_pre ck_x_pre vss {0.15f*wire}
Cw_ck_x ck_x vss {0.15f*wire}
Cw_ck_o_pre ck_o_pre vss {0.15f*wire}
Cw_ck_o ck_o vss {0.15f*wire}
Cw_ck_d_pre ck_d_pre vss {0.15f*wire}
Cw_ck_d ck_d vss {0.15f*wire}
Cw_ckb_d_pre ckb_d_pre vss {0.15f*wire}
Cw_ckb_d ckb_d vss {0.15f*wire}

.ends rx_clkbuf
