.subckt rx_slicer inp inn ck q qb r0 r1 r2 r3 r4 r5 r6 vdd vss

* INPUT PAIR AND TAIL
Nin_p drain_p inp tail vss nmos_lvt l=20n nfin=19 asej={19*729e-18} adej={19*729e-18} psej={2*(19*27n+27n)} pdej={2*(19*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ lvt, 19 fins put one unit fin near 7 mV at tt
Nin_n drain_n inn tail vss nmos_lvt l=20n nfin=19 asej={19*729e-18} adej={19*729e-18} psej={2*(19*27n+27n)} pdej={2*(19*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ lvt, 19 fins put one unit fin near 7 mV at tt
Ntail tail ck vss vss nmos_lvt l=20n nfin=48 asej={48*729e-18} adej={48*729e-18} psej={2*(48*27n+27n)} pdej={2*(48*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ low tail voltage keeps the pair out of weak inversion, which widens the trim range

* KICKBACK CANCELLATION
* As the tail falls the input pair draws its channel charge from the summer output, more on the
* higher input, which pulled the summer output about a fifth of the way to zero at each
* decision. A dummy on each input, its source and drain on a delayed copy of the clock, turns
* off as the pair turns on and gives the same charge back. The common-mode dip goes with it,
* which had lowered the pair's drive while it decided, so the pair is lvt to keep the trim and
* level units' weight.
Rkick ck kick {1k*rscale} $ lines the dummies' turn-off up with the tail's fall
Nkick_p kick inp kick vss nmos_lvt l=20n nfin=24 asej={24*729e-18} adej={24*729e-18} psej={2*(24*27n+27n)} pdej={2*(24*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 24 fins against the pair's 19, the smallest residue on the kickback run
Nkick_n kick inn kick vss nmos_lvt l=20n nfin=24 asej={24*729e-18} adej={24*729e-18} psej={2*(24*27n+27n)} pdej={2*(24*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ same as Nkick_p

* REGENERATION
Ncross_p setb resetb drain_p vss nmos_lvt l=20n nfin=6 asej={6*729e-18} adej={6*729e-18} psej={2*(6*27n+27n)} pdej={2*(6*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ resolves 5 mV within 34 ps at ss
Ncross_n resetb setb drain_n vss nmos_lvt l=20n nfin=6 asej={6*729e-18} adej={6*729e-18} psej={2*(6*27n+27n)} pdej={2*(6*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ resolves 5 mV within 34 ps at ss
Npcross_p setb resetb vdd vdd pmos_lvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ half the NMOS, restores the winning side
Npcross_n resetb setb vdd vdd pmos_lvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ half the NMOS, restores the winning side

* PRECHARGE
* At ss the clock's low half is short. With lvt precharge devices and doubled wire loads the
* drains reached only 0.45 to 0.5 V before the next edge and the regeneration nodes stayed up
* to 90 mV apart, according to the last decision, which moved the next threshold by several
* mV. slvt devices finish the precharge, and a clocked equaliser evens out the regeneration
* nodes whatever the last decision.
Npre_drain_p drain_p ck vdd vdd pmos_slvt l=20n nfin=6 asej={6*729e-18} adej={6*729e-18} psej={2*(6*27n+27n)} pdej={2*(6*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ slvt, recharges the drains and the tail behind them within the low half at ss
Npre_drain_n drain_n ck vdd vdd pmos_slvt l=20n nfin=6 asej={6*729e-18} adej={6*729e-18} psej={2*(6*27n+27n)} pdej={2*(6*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ same as Npre_drain_p
Npre_setb setb ck vdd vdd pmos_slvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ output nodes carry little charge
Npre_resetb resetb ck vdd vdd pmos_slvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ output nodes carry little charge
Neq_regen setb ck resetb vdd pmos_slvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ two fins are enough here; more would slow the decision and the tap loop

* SR LATCH
* The StrongARM outputs see an inverter and a pull-up gate, never the latch state directly.
* A pull-up's gate charge still depends on the bit its drain holds, which moved the next
* threshold by 0.8 mV, so a two-fin rvt PMOS capacitor from each output to the opposite latch
* node makes the load of setb and resetb nearly the same after a 1 and after a 0. One lvt fin
* left -0.06 mV at ss but -0.7 mV at ff, and one rvt fin 0.49 mV at ss.
Nset_n set setb vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ two fins, so qb falls sooner and the tap loop keeps its time at ss
Nset_p set setb vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ two fins, so qb falls sooner and the tap loop keeps its time at ss
Nreset_n reset resetb vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ two fins, so qb falls sooner and the tap loop keeps its time at ss
Nreset_p reset resetb vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ two fins, so qb falls sooner and the tap loop keeps its time at ss
Nup_q q setb vdd vdd pmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ four fins win back the delay that the precharge and neutralising devices add
Ndown_q q reset vss vss nmos_lvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ matches the pull-up edge
Nup_qb qb resetb vdd vdd pmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ same as Nup_q
Ndown_qb qb set vss vss nmos_lvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ matches the pull-up edge
Nneut_q qb setb qb vdd pmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ source and drain on qb, so setb sees the same gate charge whichever bit is stored
Nneut_qb q resetb q vdd pmos_rvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ same as Nneut_q
Nkeep_q_n q qb vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ weak keeper, overdriven by the pull-ups and pull-downs
Nkeep_q_p q qb vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ two fins hold the stored bit firmly enough for the whole receiver's operating point to converge with Nneut_q
Nkeep_qb_n qb q vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ weak keeper, overdriven by the pull-ups and pull-downs
Nkeep_qb_p qb q vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ two fins hold the stored bit firmly enough for the whole receiver's operating point to converge with Nneut_q

* UNIT BIAS
* Trim unit gates are driven from a fixed share of vdd, not from the input common mode.
* With gates at the common mode the trim reached 195 mV at ss but only 152 mV at ff. On a
* stiff share of vdd, 0.905 vdd with the source resistors below reaches 259 mV at ss and
* 266 mV at ff, and code 1 to 2 is its largest step, 5.2 mV at tt (slicer-step run). A unit
* is switched at its gate, which leaves no floating node to remember the previous decision.
* Every tail edge kicks the unit gates. Behind a 100 kohm divider and one-fin pass gates they
* took several ns to recover, so the threshold drifted by 4 mV over the first 30 decisions at
* ss and followed the data. The divider is 20 times stiffer and the pass gates are wide, so
* the gates settle within the first three decisions.
Rref_top vdd trim_ref {475*rscale} $ with Rref_bottom puts the trim unit gates at 0.905 vdd
Rref_bottom trim_ref vss {4.525k*rscale} $ 140 uA at tt, so a tail edge's kick on the gates dies within the cycle
Cref trim_ref vss {100f*cscale} $ holds the reference while the unit gates recharge

* sign select
Nsign_n r6b r6 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Nsign_p r6b r6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Nrail_p_n rail_p r6b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, holds the unused rail at ground
Nrail_p_p rail_p r6b trim_ref vdd pmos_lvt l=20n nfin=24 asej={24*729e-18} adej={24*729e-18} psej={2*(24*27n+27n)} pdej={2*(24*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 24 fins pass the recharge of all six bit nodes within a cycle
Nrail_n_n rail_n r6 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, holds the unused rail at ground
Nrail_n_p rail_n r6 trim_ref vdd pmos_lvt l=20n nfin=24 asej={24*729e-18} adej={24*729e-18} psej={2*(24*27n+27n)} pdej={2*(24*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 24 fins pass the recharge of all six bit nodes within a cycle
Crail_p rail_p vss {10f*cscale}
Crail_n rail_n vss {10f*cscale}

* code inverters
Ncode0_n r0b r0 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Ncode0_p r0b r0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Ncode1_n r1b r1 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Ncode1_p r1b r1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Ncode2_n r2b r2 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Ncode2_p r2b r2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Ncode3_n r3b r3 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Ncode3_p r3b r3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Ncode4_n r4b r4 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Ncode4_p r4b r4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Ncode5_n r5b r5 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Ncode5_p r5b r5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic

* unit gate drivers
Nbias_p0_n bias_p0 r0b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_p0_p bias_p0 r0b rail_p vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ eight fins recharge the gates within a cycle
Cbias_p0 bias_p0 vss {1f*cscale} $ 1 fF per unit fin holds the gates through the tail edge
Nbias_p1_n bias_p1 r1b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_p1_p bias_p1 r1b rail_p vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_p1 bias_p1 vss {1f*cscale}
Nbias_p2_n bias_p2 r2b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_p2_p bias_p2 r2b rail_p vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_p2 bias_p2 vss {2f*cscale}
Nbias_p3_n bias_p3 r3b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_p3_p bias_p3 r3b rail_p vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_p3 bias_p3 vss {4f*cscale}
Nbias_p4_n bias_p4 r4b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_p4_p bias_p4 r4b rail_p vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_p4 bias_p4 vss {8f*cscale}
Nbias_p5_n bias_p5 r5b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_p5_p bias_p5 r5b rail_p vdd pmos_lvt l=20n nfin=16 asej={16*729e-18} adej={16*729e-18} psej={2*(16*27n+27n)} pdej={2*(16*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ sixteen fins recharge the top bit's 16 unit gates within a cycle
Cbias_p5 bias_p5 vss {16f*cscale}
Nbias_n0_n bias_n0 r0b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_n0_p bias_n0 r0b rail_n vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_n0 bias_n0 vss {1f*cscale}
Nbias_n1_n bias_n1 r1b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_n1_p bias_n1 r1b rail_n vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_n1 bias_n1 vss {1f*cscale}
Nbias_n2_n bias_n2 r2b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_n2_p bias_n2 r2b rail_n vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_n2 bias_n2 vss {2f*cscale}
Nbias_n3_n bias_n3 r3b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_n3_p bias_n3 r3b rail_n vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_n3 bias_n3 vss {4f*cscale}
Nbias_n4_n bias_n4 r4b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_n4_p bias_n4 r4b rail_n vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_n4 bias_n4 vss {8f*cscale}
Nbias_n5_n bias_n5 r5b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_n5_p bias_n5 r5b rail_n vdd pmos_lvt l=20n nfin=16 asej={16*729e-18} adej={16*729e-18} psej={2*(16*27n+27n)} pdej={2*(16*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_n5 bias_n5 vss {16f*cscale}

* TRIM UNITS
* A positive trim (r6 low) raises the threshold through the units on drain_n, a negative one
* (r6 high) lowers it. Every unit is its own one-fin device, as a unit cell is in layout, so
* each draws its own mismatch. r1 to r5 switch 1 to 16 units and r0 half a unit, two fins in
* series, so each drain carries 32 trim fins as the 5-bit trim did. With 63 one-fin units a
* side the tap loop at ss took 5 ps longer.
* The units of one bit share a resistor to the tail, which keeps the steps even. Without them a
* unit's share fell as more units turned on, and 63 units at 0.8 vdd stepped 3.9 mV at code 1
* but 2.2 mV at code 63 (ss). Bits 1 to 3 sit on three quarters of their share of resistance.
* Each source node carries its 0.15 fF of wire load, which delays a small bit's source, behind
* its large resistor, more than a large bit's as the tail falls, so with exact shares bits 1 to
* 3 stepped 6% less a unit than bits 4 and 5 and code 31 to 32 stepped 8 mV at ss. A load of
* 0.15 fF a unit on every source node matched them as well, but slowed the tap loop at ss by
* 1.5 ps.
* drain_p, bit 0
Ntrim_p0_0 drain_p bias_p0 mid_p0 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit; bit 0 stacks two, half a unit
Ntrim_p0_1 mid_p0 bias_p0 src_p0 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* drain_p, bit 1
Ntrim_p1_0 drain_p bias_p1 src_p1 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit
* drain_p, bit 2
Ntrim_p2_0 drain_p bias_p2 src_p2 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit
Ntrim_p2_1 drain_p bias_p2 src_p2 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* drain_p, bit 3
Ntrim_p3_0 drain_p bias_p3 src_p3 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit
Ntrim_p3_1 drain_p bias_p3 src_p3 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p3_2 drain_p bias_p3 src_p3 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p3_3 drain_p bias_p3 src_p3 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* drain_p, bit 4
Ntrim_p4_0 drain_p bias_p4 src_p4 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit
Ntrim_p4_1 drain_p bias_p4 src_p4 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_2 drain_p bias_p4 src_p4 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_3 drain_p bias_p4 src_p4 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_4 drain_p bias_p4 src_p4 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_5 drain_p bias_p4 src_p4 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_6 drain_p bias_p4 src_p4 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_7 drain_p bias_p4 src_p4 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* drain_p, bit 5
Ntrim_p5_0 drain_p bias_p5 src_p5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit
Ntrim_p5_1 drain_p bias_p5 src_p5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p5_2 drain_p bias_p5 src_p5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p5_3 drain_p bias_p5 src_p5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p5_4 drain_p bias_p5 src_p5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p5_5 drain_p bias_p5 src_p5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p5_6 drain_p bias_p5 src_p5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p5_7 drain_p bias_p5 src_p5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p5_8 drain_p bias_p5 src_p5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p5_9 drain_p bias_p5 src_p5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p5_10 drain_p bias_p5 src_p5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p5_11 drain_p bias_p5 src_p5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p5_12 drain_p bias_p5 src_p5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p5_13 drain_p bias_p5 src_p5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p5_14 drain_p bias_p5 src_p5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p5_15 drain_p bias_p5 src_p5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* drain_n, bit 0
Ntrim_n0_0 drain_n bias_n0 mid_n0 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit; bit 0 stacks two, half a unit
Ntrim_n0_1 mid_n0 bias_n0 src_n0 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* drain_n, bit 1
Ntrim_n1_0 drain_n bias_n1 src_n1 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit
* drain_n, bit 2
Ntrim_n2_0 drain_n bias_n2 src_n2 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit
Ntrim_n2_1 drain_n bias_n2 src_n2 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* drain_n, bit 3
Ntrim_n3_0 drain_n bias_n3 src_n3 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit
Ntrim_n3_1 drain_n bias_n3 src_n3 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n3_2 drain_n bias_n3 src_n3 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n3_3 drain_n bias_n3 src_n3 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* drain_n, bit 4
Ntrim_n4_0 drain_n bias_n4 src_n4 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit
Ntrim_n4_1 drain_n bias_n4 src_n4 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_2 drain_n bias_n4 src_n4 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_3 drain_n bias_n4 src_n4 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_4 drain_n bias_n4 src_n4 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_5 drain_n bias_n4 src_n4 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_6 drain_n bias_n4 src_n4 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_7 drain_n bias_n4 src_n4 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* drain_n, bit 5
Ntrim_n5_0 drain_n bias_n5 src_n5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit
Ntrim_n5_1 drain_n bias_n5 src_n5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n5_2 drain_n bias_n5 src_n5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n5_3 drain_n bias_n5 src_n5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n5_4 drain_n bias_n5 src_n5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n5_5 drain_n bias_n5 src_n5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n5_6 drain_n bias_n5 src_n5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n5_7 drain_n bias_n5 src_n5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n5_8 drain_n bias_n5 src_n5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n5_9 drain_n bias_n5 src_n5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n5_10 drain_n bias_n5 src_n5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n5_11 drain_n bias_n5 src_n5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n5_12 drain_n bias_n5 src_n5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n5_13 drain_n bias_n5 src_n5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n5_14 drain_n bias_n5 src_n5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n5_15 drain_n bias_n5 src_n5 vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* source resistors, one a bit and side
Rdeg_p0 src_p0 tail {2800*rscale} $ 2.8 kohm under the stack, so that bit 0 steps about half a unit with bits 1 to 4 on
Rdeg_p1 src_p1 tail {3562.5*rscale} $ three quarters of 4.75 kohm, the share of one unit, sized for about 250 mV of reach at ff
Rdeg_p2 src_p2 tail {1781.25*rscale}
Rdeg_p3 src_p3 tail {890.625*rscale}
Rdeg_p4 src_p4 tail {593.75*rscale} $ 4.75 kohm over the bit's unit count
Rdeg_p5 src_p5 tail {296.875*rscale}
Rdeg_n0 src_n0 tail {2800*rscale}
Rdeg_n1 src_n1 tail {3562.5*rscale}
Rdeg_n2 src_n2 tail {1781.25*rscale}
Rdeg_n3 src_n3 tail {890.625*rscale}
Rdeg_n4 src_n4 tail {593.75*rscale}
Rdeg_n5 src_n5 tail {296.875*rscale}


* WIRE LOAD
Cw_tail tail vss {0.15f*wire}
Cw_kick kick vss {0.15f*wire}
Cw_drain_p drain_p vss {0.15f*wire}
Cw_drain_n drain_n vss {0.15f*wire}
Cw_setb setb vss {0.15f*wire}
Cw_resetb resetb vss {0.15f*wire}
Cw_set set vss {0.15f*wire}
Cw_reset reset vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
Cw_qb qb vss {0.15f*wire}
Cw_trim_ref trim_ref vss {0.15f*wire}
Cw_r6b r6b vss {0.15f*wire}
Cw_rail_p rail_p vss {0.15f*wire}
Cw_rail_n rail_n vss {0.15f*wire}
Cw_r0b r0b vss {0.15f*wire}
Cw_r1b r1b vss {0.15f*wire}
Cw_r2b r2b vss {0.15f*wire}
Cw_r3b r3b vss {0.15f*wire}
Cw_r4b r4b vss {0.15f*wire}
Cw_r5b r5b vss {0.15f*wire}
Cw_bias_p0 bias_p0 vss {0.15f*wire}
Cw_bias_p1 bias_p1 vss {0.15f*wire}
Cw_bias_p2 bias_p2 vss {0.15f*wire}
Cw_bias_p3 bias_p3 vss {0.15f*wire}
Cw_bias_p4 bias_p4 vss {0.15f*wire}
Cw_bias_p5 bias_p5 vss {0.15f*wire}
Cw_bias_n0 bias_n0 vss {0.15f*wire}
Cw_bias_n1 bias_n1 vss {0.15f*wire}
Cw_bias_n2 bias_n2 vss {0.15f*wire}
Cw_bias_n3 bias_n3 vss {0.15f*wire}
Cw_bias_n4 bias_n4 vss {0.15f*wire}
Cw_bias_n5 bias_n5 vss {0.15f*wire}
Cw_mid_p0 mid_p0 vss {0.15f*wire}
Cw_mid_n0 mid_n0 vss {0.15f*wire}
Cw_src_p0 src_p0 vss {0.15f*wire}
Cw_src_p1 src_p1 vss {0.15f*wire}
Cw_src_p2 src_p2 vss {0.15f*wire}
Cw_src_p3 src_p3 vss {0.15f*wire}
Cw_src_p4 src_p4 vss {0.15f*wire}
Cw_src_p5 src_p5 vss {0.15f*wire}
Cw_src_n0 src_n0 vss {0.15f*wire}
Cw_src_n1 src_n1 vss {0.15f*wire}
Cw_src_n2 src_n2 vss {0.15f*wire}
Cw_src_n3 src_n3 vss {0.15f*wire}
Cw_src_n4 src_n4 vss {0.15f*wire}
Cw_src_n5 src_n5 vss {0.15f*wire}

.ends rx_slicer
