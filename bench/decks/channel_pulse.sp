Wurrel channel, single-bit pulse through the victim
.include @HEADER@
.include @ROOT@/bench/channel.sp
.include @ROOT@/bench/pads.sp
.param wire=@WIRE@ mismatch=0
.option indverbosity=1

* SOURCE
* The source swings 1.6 V differential behind 50 ohm per side, so a matched line sees 800 mV.
* The bit is 83.33 ps wide at half height with 20 ps edges and starts at 50 ps.
Vsrc_p src_p 0 pwl(0 0 50p 0 70p 0.8 133.33p 0.8 153.33p 0)
Vsrc_n src_n 0 pwl(0 0 50p 0 70p -0.8 133.33p -0.8 153.33p 0)
Rs_p src_p near_p 50
Rs_n src_n near_n 50

* QUIET AGGRESSORS
Rs_a1p a1_in_p 0 50
Rs_a1n a1_in_n 0 50
Rs_a2p a2_in_p 0 50
Rs_a2n a2_in_n 0 50

Xchannel near_p near_n a1_in_p a1_in_n a2_in_p a2_in_n far_p far_n a1_out_p a1_out_n a2_out_p a2_out_n 0 channel

* FAR-END LOADS
Rl_p far_p 0 50
Rl_n far_n 0 50
Rl_a1p a1_out_p 0 50
Rl_a1n a1_out_n 0 50
Rl_a2p a2_out_p 0 50
Rl_a2n a2_out_n 0 50
Xpad_v far_p far_n 0 rx_pad
Xpad_a1 a1_out_p a1_out_n 0 rx_pad
Xpad_a2 a2_out_p a2_out_n 0 rx_pad

.control
tran 0.5p 3n 0 0.5p
let src_diff = v(src_p) - v(src_n)
let far_diff = v(far_p) - v(far_n)
set wr_vecnames
set wr_singlescale
wrdata channel_pulse.txt src_diff far_diff
quit
.endc

.end
