Wurrel channel, differential through and far-end crosstalk
.include @HEADER@
.include @ROOT@/bench/channel.sp
.include @ROOT@/bench/pads.sp
.param wire=@WIRE@ mismatch=0
.option indverbosity=1

* LINK
* Every near end sits behind 50 ohm to its source node, and every far end sees 50 ohm per side
* and its own pads.
.subckt link src_vp src_vn src_a1p src_a1n src_a2p src_a2n near_p near_n far_p far_n
Rs_vp src_vp near_p 50
Rs_vn src_vn near_n 50
Rs_a1p src_a1p a1_in_p 50
Rs_a1n src_a1n a1_in_n 50
Rs_a2p src_a2p a2_in_p 50
Rs_a2n src_a2n a2_in_n 50
Xchannel near_p near_n a1_in_p a1_in_n a2_in_p a2_in_n far_p far_n a1_out_p a1_out_n a2_out_p a2_out_n 0 channel
Rl_vp far_p 0 50
Rl_vn far_n 0 50
Rl_a1p a1_out_p 0 50
Rl_a1n a1_out_n 0 50
Rl_a2p a2_out_p 0 50
Rl_a2n a2_out_n 0 50
Xpad_v far_p far_n 0 rx_pad
Xpad_a1 a1_out_p a1_out_n 0 rx_pad
Xpad_a2 a2_out_p a2_out_n 0 rx_pad
.ends link

* VICTIM DRIVEN
Vthru_p thru_src_p 0 dc 0 ac 0.5
Vthru_n thru_src_n 0 dc 0 ac 0.5 180
Xthru thru_src_p thru_src_n 0 0 0 0 thru_near_p thru_near_n thru_far_p thru_far_n link

* AGGRESSOR 1 DRIVEN
Vfext1_p fext1_src_p 0 dc 0 ac 0.5
Vfext1_n fext1_src_n 0 dc 0 ac 0.5 180
Xfext1 0 0 fext1_src_p fext1_src_n 0 0 fext1_near_p fext1_near_n fext1_far_p fext1_far_n link

* AGGRESSOR 2 DRIVEN
Vfext2_p fext2_src_p 0 dc 0 ac 0.5
Vfext2_n fext2_src_n 0 dc 0 ac 0.5 180
Xfext2 0 0 0 0 fext2_src_p fext2_src_n fext2_near_p fext2_near_n fext2_far_p fext2_far_n link

.control
ac dec 200 1meg 20g
set wr_vecnames
set wr_singlescale
wrdata channel_ac.txt thru_src_p thru_src_n thru_near_p thru_near_n thru_far_p thru_far_n fext1_src_p fext1_src_n fext1_near_p fext1_near_n fext1_far_p fext1_far_n fext2_src_p fext2_src_n fext2_near_p fext2_near_n fext2_far_p fext2_far_n
quit
.endc

.end
