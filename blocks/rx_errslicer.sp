.subckt rx_errslicer inp inn ck q qb l0 l1 l2 l3 l4 l5 r0 r1 r2 r3 r4 r5 vdd vss

* INPUT PAIR AND TAIL
Nin_p drain_p inp tail vss nmos_lvt l=20n nfin=23 asej={23*729e-18} adej={23*729e-18} psej={2*(23*27n+27n)} pdej={2*(23*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ lvt, 23 fins put the level's full scale near 250 mV at tt
Nin_n drain_n inn tail vss nmos_lvt l=20n nfin=23 asej={23*729e-18} adej={23*729e-18} psej={2*(23*27n+27n)} pdej={2*(23*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ lvt, 23 fins put the level's full scale near 250 mV at tt
Ntail tail ck vss vss nmos_lvt l=20n nfin=64 asej={64*729e-18} adej={64*729e-18} psej={2*(64*27n+27n)} pdej={2*(64*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ low tail voltage keeps the pair out of weak inversion, which widens the trim range

* KICKBACK CANCELLATION
* As the tail falls the input pair draws its channel charge from the summer output, more on the
* higher input, which pulled the summer output about a fifth of the way to zero at each
* decision. A dummy on each input, its source and drain on a delayed copy of the clock, turns
* off as the pair turns on and gives the same charge back. The common-mode dip goes with it,
* which had lowered the pair's drive while it decided, so the pair is lvt to keep the trim and
* level units' weight.
Rkick ck kick {1k*rscale} $ lines the dummies' turn-off up with the tail's fall
Nkick_p kick inp kick vss nmos_lvt l=20n nfin=29 asej={29*729e-18} adej={29*729e-18} psej={2*(29*27n+27n)} pdej={2*(29*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 29 fins against the pair's 23, as in rx_slicer
Nkick_n kick inn kick vss nmos_lvt l=20n nfin=29 asej={29*729e-18} adej={29*729e-18} psej={2*(29*27n+27n)} pdej={2*(29*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ same as Nkick_p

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
Npre_drain_p drain_p ck vdd vdd pmos_slvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ slvt, recharges the drains, the tail and the level dummy within the low half at ss
Npre_drain_n drain_n ck vdd vdd pmos_slvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ same as Npre_drain_p
Npre_setb setb ck vdd vdd pmos_slvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ four fins, since the error slicer has no tap loop to slow
Npre_resetb resetb ck vdd vdd pmos_slvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ same as Npre_setb
Neq_drain drain_p ck drain_n vdd pmos_slvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ evens out the drains, which carry the 63 level fins and their dummy
Neq_regen setb ck resetb vdd pmos_slvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ evens out the regeneration nodes whatever the last decision

* SR LATCH
* The StrongARM outputs see an inverter and a pull-up gate, never the latch state directly.
* A pull-up's gate charge still depends on the bit its drain holds, which moves the next
* threshold by 0.2 to 0.3 mV here, against 0.8 mV in rx_slicer, which neutralises it.
Nset_n set setb vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ two fins, so a flip still reaches full swing within half a cycle at ss with wire 2
Nset_p set setb vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ two fins, so a flip still reaches full swing within half a cycle at ss with wire 2
Nreset_n reset resetb vss vss nmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ two fins, so a flip still reaches full swing within half a cycle at ss with wire 2
Nreset_p reset resetb vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ two fins, so a flip still reaches full swing within half a cycle at ss with wire 2
Nup_q q setb vdd vdd pmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ four fins carry the heavier precharge and equalisers within half a cycle at ss
Ndown_q q reset vss vss nmos_lvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ matches the pull-up edge
Nup_qb qb resetb vdd vdd pmos_lvt l=20n nfin=4 asej={4*729e-18} adej={4*729e-18} psej={2*(4*27n+27n)} pdej={2*(4*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ same as Nup_q
Ndown_qb qb set vss vss nmos_lvt l=20n nfin=3 asej={3*729e-18} adej={3*729e-18} psej={2*(3*27n+27n)} pdej={2*(3*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ matches the pull-up edge
Nkeep_q_n q qb vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ weak keeper, overdriven by the pull-ups and pull-downs
Nkeep_q_p q qb vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ two fins, as in rx_slicer
Nkeep_qb_n qb q vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ weak keeper, overdriven by the pull-ups and pull-downs
Nkeep_qb_p qb q vdd vdd pmos_lvt l=20n nfin=2 asej={2*729e-18} adej={2*729e-18} psej={2*(2*27n+27n)} pdej={2*(2*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ two fins, as in rx_slicer

* UNIT BIAS
* Level unit gates sit at the input common mode, sensed here. Trim unit gates are driven
* from a fixed share of vdd instead. With gates at the common mode the trim reached 151 mV at
* ss but only 131 mV at ff. On a stiff share of vdd, 0.825 vdd with lvt units keeps it at four
* sigma of path offset at every corner with the largest step under 8 mV (slicer-step run). A
* unit is switched at its gate, which leaves no floating node to remember the previous
* decision.
* Every tail edge kicks the unit gates. The divider is stiff and the pass gates are wide, so
* the gates settle within the first three decisions, as in rx_slicer.
Rcm_p inp cm {100k*rscale} $ 200k differential load on the summer, negligible
Rcm_n inn cm {100k*rscale}
Ccm cm vss {20f*cscale}
Rref_top vdd trim_ref {875*rscale} $ with Rref_bottom puts the trim unit gates at 0.825 vdd
Rref_bottom trim_ref vss {4.125k*rscale} $ 140 uA at tt, so a tail edge's kick on the gates dies within the cycle
Cref trim_ref vss {100f*cscale} $ holds the reference while the unit gates recharge

* sign select
Nsign_n r5b r5 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Nsign_p r5b r5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Nrail_p_n rail_p r5b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, holds the unused rail at ground
Nrail_p_p rail_p r5b trim_ref vdd pmos_lvt l=20n nfin=16 asej={16*729e-18} adej={16*729e-18} psej={2*(16*27n+27n)} pdej={2*(16*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 16 fins pass the recharge of all five bit nodes within a cycle
Nrail_n_n rail_n r5 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, holds the unused rail at ground
Nrail_n_p rail_n r5 trim_ref vdd pmos_lvt l=20n nfin=16 asej={16*729e-18} adej={16*729e-18} psej={2*(16*27n+27n)} pdej={2*(16*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ 16 fins pass the recharge of all five bit nodes within a cycle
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

* unit gate drivers
Nbias_p0_n bias_p0 r0b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_p0_p bias_p0 r0b rail_p vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ eight fins recharge the gates within a cycle
Cbias_p0 bias_p0 vss {1f*cscale} $ 1 fF per unit fin holds the gates through the tail edge
Nbias_p1_n bias_p1 r1b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_p1_p bias_p1 r1b rail_p vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_p1 bias_p1 vss {2f*cscale}
Nbias_p2_n bias_p2 r2b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_p2_p bias_p2 r2b rail_p vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_p2 bias_p2 vss {4f*cscale}
Nbias_p3_n bias_p3 r3b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_p3_p bias_p3 r3b rail_p vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_p3 bias_p3 vss {8f*cscale}
Nbias_p4_n bias_p4 r4b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_p4_p bias_p4 r4b rail_p vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_p4 bias_p4 vss {16f*cscale}
Nbias_n0_n bias_n0 r0b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_n0_p bias_n0 r0b rail_n vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_n0 bias_n0 vss {1f*cscale}
Nbias_n1_n bias_n1 r1b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_n1_p bias_n1 r1b rail_n vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_n1 bias_n1 vss {2f*cscale}
Nbias_n2_n bias_n2 r2b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_n2_p bias_n2 r2b rail_n vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_n2 bias_n2 vss {4f*cscale}
Nbias_n3_n bias_n3 r3b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_n3_p bias_n3 r3b rail_n vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_n3 bias_n3 vss {8f*cscale}
Nbias_n4_n bias_n4 r4b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes the reference to the gates only
Nbias_n4_p bias_n4 r4b rail_n vdd pmos_lvt l=20n nfin=8 asej={8*729e-18} adej={8*729e-18} psej={2*(8*27n+27n)} pdej={2*(8*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Cbias_n4 bias_n4 vss {16f*cscale}

* TRIM UNITS
* A positive trim (r5 low) raises the threshold through the units on drain_n, a negative one
* (r5 high) lowers it. Every unit is its own one-fin device, as a unit cell is in layout, so
* each draws its own mismatch. The steps still shrink towards the top code, and a step
* near code 0 is about 1.2 times the mean step.
* drain_p, bit 0
Ntrim_p0_0 drain_p bias_p0 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit, about 7.2 mV near code 0
* drain_p, bit 1
Ntrim_p1_0 drain_p bias_p1 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit, about 7.2 mV near code 0
Ntrim_p1_1 drain_p bias_p1 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* drain_p, bit 2
Ntrim_p2_0 drain_p bias_p2 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit, about 7.2 mV near code 0
Ntrim_p2_1 drain_p bias_p2 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p2_2 drain_p bias_p2 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p2_3 drain_p bias_p2 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* drain_p, bit 3
Ntrim_p3_0 drain_p bias_p3 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit, about 7.2 mV near code 0
Ntrim_p3_1 drain_p bias_p3 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p3_2 drain_p bias_p3 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p3_3 drain_p bias_p3 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p3_4 drain_p bias_p3 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p3_5 drain_p bias_p3 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p3_6 drain_p bias_p3 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p3_7 drain_p bias_p3 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* drain_p, bit 4
Ntrim_p4_0 drain_p bias_p4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit, about 7.2 mV near code 0
Ntrim_p4_1 drain_p bias_p4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_2 drain_p bias_p4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_3 drain_p bias_p4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_4 drain_p bias_p4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_5 drain_p bias_p4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_6 drain_p bias_p4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_7 drain_p bias_p4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_8 drain_p bias_p4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_9 drain_p bias_p4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_10 drain_p bias_p4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_11 drain_p bias_p4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_12 drain_p bias_p4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_13 drain_p bias_p4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_14 drain_p bias_p4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_p4_15 drain_p bias_p4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* drain_n, bit 0
Ntrim_n0_0 drain_n bias_n0 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit, about 7.2 mV near code 0
* drain_n, bit 1
Ntrim_n1_0 drain_n bias_n1 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit, about 7.2 mV near code 0
Ntrim_n1_1 drain_n bias_n1 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* drain_n, bit 2
Ntrim_n2_0 drain_n bias_n2 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit, about 7.2 mV near code 0
Ntrim_n2_1 drain_n bias_n2 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n2_2 drain_n bias_n2 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n2_3 drain_n bias_n2 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* drain_n, bit 3
Ntrim_n3_0 drain_n bias_n3 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit, about 7.2 mV near code 0
Ntrim_n3_1 drain_n bias_n3 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n3_2 drain_n bias_n3 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n3_3 drain_n bias_n3 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n3_4 drain_n bias_n3 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n3_5 drain_n bias_n3 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n3_6 drain_n bias_n3 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n3_7 drain_n bias_n3 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* drain_n, bit 4
Ntrim_n4_0 drain_n bias_n4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one lvt fin per unit, about 7.2 mV near code 0
Ntrim_n4_1 drain_n bias_n4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_2 drain_n bias_n4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_3 drain_n bias_n4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_4 drain_n bias_n4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_5 drain_n bias_n4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_6 drain_n bias_n4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_7 drain_n bias_n4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_8 drain_n bias_n4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_9 drain_n bias_n4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_10 drain_n bias_n4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_11 drain_n bias_n4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_12 drain_n bias_n4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_13 drain_n bias_n4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_14 drain_n bias_n4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Ntrim_n4_15 drain_n bias_n4 tail vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}

* LEVEL UNITS
* l5..l0 raise the threshold through slvt units on drain_n, switched like the trim units.
* The dummy bank keeps the drain_p capacitance equal to drain_n.
Nlevel_code0_n l0b l0 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Nlevel_code0_p l0b l0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Nlevel_bias0_n level_bias0 l0b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes cm to the gates only
Nlevel_bias0_p level_bias0 l0b cm vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes cm to the gates only
Clevel_bias0 level_bias0 vss {2f*cscale}
Nlevel_code1_n l1b l1 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Nlevel_code1_p l1b l1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Nlevel_bias1_n level_bias1 l1b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes cm to the gates only
Nlevel_bias1_p level_bias1 l1b cm vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes cm to the gates only
Clevel_bias1 level_bias1 vss {4f*cscale}
Nlevel_code2_n l2b l2 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Nlevel_code2_p l2b l2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Nlevel_bias2_n level_bias2 l2b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes cm to the gates only
Nlevel_bias2_p level_bias2 l2b cm vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes cm to the gates only
Clevel_bias2 level_bias2 vss {8f*cscale}
Nlevel_code3_n l3b l3 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Nlevel_code3_p l3b l3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Nlevel_bias3_n level_bias3 l3b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes cm to the gates only
Nlevel_bias3_p level_bias3 l3b cm vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes cm to the gates only
Clevel_bias3 level_bias3 vss {16f*cscale}
Nlevel_code4_n l4b l4 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Nlevel_code4_p l4b l4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Nlevel_bias4_n level_bias4 l4b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes cm to the gates only
Nlevel_bias4_p level_bias4 l4b cm vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes cm to the gates only
Clevel_bias4 level_bias4 vss {32f*cscale}
Nlevel_code5_n l5b l5 vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Nlevel_code5_p l5b l5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, static logic
Nlevel_bias5_n level_bias5 l5b vss vss nmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes cm to the gates only
Nlevel_bias5_p level_bias5 l5b cm vdd pmos_lvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ minimum, passes cm to the gates only
Clevel_bias5 level_bias5 vss {64f*cscale}
* bit 0
Nlevel0_0 drain_n level_bias0 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one slvt fin per unit, about 4 mV
* bit 1
Nlevel1_0 drain_n level_bias1 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one slvt fin per unit, about 4 mV
Nlevel1_1 drain_n level_bias1 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* bit 2
Nlevel2_0 drain_n level_bias2 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one slvt fin per unit, about 4 mV
Nlevel2_1 drain_n level_bias2 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel2_2 drain_n level_bias2 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel2_3 drain_n level_bias2 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* bit 3
Nlevel3_0 drain_n level_bias3 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one slvt fin per unit, about 4 mV
Nlevel3_1 drain_n level_bias3 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel3_2 drain_n level_bias3 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel3_3 drain_n level_bias3 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel3_4 drain_n level_bias3 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel3_5 drain_n level_bias3 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel3_6 drain_n level_bias3 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel3_7 drain_n level_bias3 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* bit 4
Nlevel4_0 drain_n level_bias4 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one slvt fin per unit, about 4 mV
Nlevel4_1 drain_n level_bias4 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel4_2 drain_n level_bias4 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel4_3 drain_n level_bias4 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel4_4 drain_n level_bias4 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel4_5 drain_n level_bias4 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel4_6 drain_n level_bias4 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel4_7 drain_n level_bias4 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel4_8 drain_n level_bias4 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel4_9 drain_n level_bias4 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel4_10 drain_n level_bias4 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel4_11 drain_n level_bias4 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel4_12 drain_n level_bias4 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel4_13 drain_n level_bias4 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel4_14 drain_n level_bias4 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel4_15 drain_n level_bias4 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
* bit 5
Nlevel5_0 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ one slvt fin per unit, about 4 mV
Nlevel5_1 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_2 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_3 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_4 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_5 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_6 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_7 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_8 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_9 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_10 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_11 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_12 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_13 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_14 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_15 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_16 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_17 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_18 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_19 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_20 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_21 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_22 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_23 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_24 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_25 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_26 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_27 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_28 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_29 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_30 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel5_31 drain_n level_bias5 tail vss nmos_slvt l=20n nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)}
Nlevel_dummy drain_p vss tail vss nmos_slvt l=20n m=63 nfin=1 asej={1*729e-18} adej={1*729e-18} psej={2*(1*27n+27n)} pdej={2*(1*27n+27n)} delvtrand={mismatch*agauss(0,0.015,1)} $ matches the 63 level fins, always off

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
Cw_cm cm vss {0.15f*wire}
Cw_trim_ref trim_ref vss {0.15f*wire}
Cw_r5b r5b vss {0.15f*wire}
Cw_rail_p rail_p vss {0.15f*wire}
Cw_rail_n rail_n vss {0.15f*wire}
Cw_r0b r0b vss {0.15f*wire}
Cw_r1b r1b vss {0.15f*wire}
Cw_r2b r2b vss {0.15f*wire}
Cw_r3b r3b vss {0.15f*wire}
Cw_r4b r4b vss {0.15f*wire}
Cw_bias_p0 bias_p0 vss {0.15f*wire}
Cw_bias_p1 bias_p1 vss {0.15f*wire}
Cw_bias_p2 bias_p2 vss {0.15f*wire}
Cw_bias_p3 bias_p3 vss {0.15f*wire}
Cw_bias_p4 bias_p4 vss {0.15f*wire}
Cw_bias_n0 bias_n0 vss {0.15f*wire}
Cw_bias_n1 bias_n1 vss {0.15f*wire}
Cw_bias_n2 bias_n2 vss {0.15f*wire}
Cw_bias_n3 bias_n3 vss {0.15f*wire}
Cw_bias_n4 bias_n4 vss {0.15f*wire}
Cw_l0b l0b vss {0.15f*wire}
Cw_level_bias0 level_bias0 vss {0.15f*wire}
Cw_l1b l1b vss {0.15f*wire}
Cw_level_bias1 level_bias1 vss {0.15f*wire}
Cw_l2b l2b vss {0.15f*wire}
Cw_level_bias2 level_bias2 vss {0.15f*wire}
Cw_l3b l3b vss {0.15f*wire}
Cw_level_bias3 level_bias3 vss {0.15f*wire}
Cw_l4b l4b vss {0.15f*wire}
Cw_level_bias4 level_bias4 vss {0.15f*wire}
Cw_l5b l5b vss {0.15f*wire}
Cw_level_bias5 level_bias5 vss {0.15f*wire}

.ends rx_errslicer
