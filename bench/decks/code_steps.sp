Wurrel code steps, each from its pins to the node that the code moves
.include @HEADER@
.include @NETLIST@
.param wire=@WIRE@ mismatch=0
.param step=@STEP@p level_step=@LEVEL_STEP@p edge=20p drive=1k route=1f
.option rshunt=1e8

* Two front ends, so that the boost step moves no other code's node. Every pin that changes
* is driven rail to rail with a 20 ps edge through 1 kohm, which stands in for the logic's
* output cell, and carries 1 fF of route. The delay counts from the pin's own mid-swing
* crossing, where the flow's timing of the code path ends.

* BOOST STEP AT THE CTLE OUTPUT
* 2 mA across the pads behind 100 ohm is a differential source of 50 ohm a side at 100 mV DC,
* so that the step in DC gain shows at the CTLE output. The common mode is left to the
* termination, as behind AC coupling.
Vrx vdd 0 {vdd}
Ia_tx a_padn a_padp dc 2m
Ra_tx a_padp a_padn 100
Va_cal a_cal 0 0
@BOOST_PINS@
xa_term a_padp a_padn a_cal a_vcm vdd 0 rx_term
xa_ctle a_padp a_padn a_ctp a_ctn a_b0 a_b1 a_b2 a_b3 vdd 0 rx_ctle
Va_fbp a_fbp 0 {vdd}
Va_fbn a_fbn 0 0
xa_sum_e a_ctp a_ctn a_sep a_sen a_fbp a_fbn a_t0 a_t1 a_t2 a_t3 a_t4 a_t5 a_cal vdd 0 rx_summer
xa_sum_o a_ctp a_ctn a_sop a_son a_fbn a_fbp a_t0 a_t1 a_t2 a_t3 a_t4 a_t5 a_cal vdd 0 rx_summer

* TAP AND LEVEL STEPS
* The input is at rest and the feedback holds one sign, so the even summer output moves by the
* tap weight step alone. The level moves the error slicer's threshold only while it decides,
* so its unit gates stand in for the threshold. The clocks are held low, which leaves the
* slicers in precharge with their input pairs as the summer's load. The bench steps the level
* across 31 to 32, the worst carry, where all six unit gates switch and the top bit's gates
* draw their charge from the common-mode reservoir. The sense then restores the reservoir from
* the summer output, which moves that output a little, so the level steps only once the tap
* has settled.
Rb_sp b_padp 0 1meg
Rb_sn b_padn 0 1meg
Vb_cal b_cal 0 0
Vb_ck b_ck 0 0
@TAP_LEVEL_PINS@
xb_term b_padp b_padn b_cal b_vcm vdd 0 rx_term
xb_ctle b_padp b_padn b_ctp b_ctn b_b0 b_b1 b_b2 b_b3 vdd 0 rx_ctle
Vb_fbp b_fbp 0 {vdd}
Vb_fbn b_fbn 0 0
xb_sum_e b_ctp b_ctn b_sep b_sen b_fbp b_fbn b_t0 b_t1 b_t2 b_t3 b_t4 b_t5 b_cal vdd 0 rx_summer
xb_sum_o b_ctp b_ctn b_sop b_son b_fbn b_fbp b_t0 b_t1 b_t2 b_t3 b_t4 b_t5 b_cal vdd 0 rx_summer
xb_slice_e b_sep b_sen b_ck b_qe b_qeb b_re0 b_re1 b_re2 b_re3 b_re4 b_re5 b_re6 vdd 0 rx_slicer
xb_slice_x b_sep b_sen b_ck b_qx b_qxb b_l0 b_l1 b_l2 b_l3 b_l4 b_l5 b_rx0 b_rx1 b_rx2 b_rx3 b_rx4 b_rx5 b_rx6 vdd 0 rx_errslicer

.save @SAVE@
.control
set num_threads=1
tran 2p @STOP@p 0 10p

wrdata code_steps.txt @PROBES@
rusage
quit
.endc
.end
