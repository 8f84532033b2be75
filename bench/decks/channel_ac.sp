Wurrel channel, each differential port driven in turn
.include @HEADER@
.include @ROOT@/bench/channel.sp
.include @ROOT@/bench/pads.sp
.param wire=@WIRE@ mismatch=0
.option indverbosity=1

* LINK
* Every near end sits behind 50 ohm to its source node, the victim's far end behind 50 ohm a side
* to its own, and the aggressors' far ends see 50 ohm per side. Every far end has its pads.
.subckt link src_vp src_vn src_a1p src_a1n src_a2p src_a2n src_fp src_fn near_p near_n far_p far_n
+ a1_p a1_n a2_p a2_n
Rs_vp src_vp near_p 50
Rs_vn src_vn near_n 50
Rs_a1p src_a1p a1_p 50
Rs_a1n src_a1n a1_n 50
Rs_a2p src_a2p a2_p 50
Rs_a2n src_a2n a2_n 50
Xchannel near_p near_n a1_p a1_n a2_p a2_n far_p far_n a1_out_p a1_out_n a2_out_p a2_out_n 0 channel
Rl_vp far_p src_fp 50
Rl_vn far_n src_fn 50
Rl_a1p a1_out_p 0 50
Rl_a1n a1_out_n 0 50
Rl_a2p a2_out_p 0 50
Rl_a2n a2_out_n 0 50
Xpad_v far_p far_n 0 rx_pad
Xpad_a1 a1_out_p a1_out_n 0 rx_pad
Xpad_a2 a2_out_p a2_out_n 0 rx_pad
.ends link

* One copy of the link for each port driven, every other port matched.
* VICTIM DRIVEN AT ITS NEAR END
Vthru_p thru_src_p 0 dc 0 ac 0.5
Vthru_n thru_src_n 0 dc 0 ac 0.5 180
Xthru thru_src_p thru_src_n 0 0 0 0 0 0 thru_near_p thru_near_n thru_far_p thru_far_n
+ thru_a1_p thru_a1_n thru_a2_p thru_a2_n link

* VICTIM DRIVEN AT ITS FAR END
Vback_p back_src_p 0 dc 0 ac 0.5
Vback_n back_src_n 0 dc 0 ac 0.5 180
Xback 0 0 0 0 0 0 back_src_p back_src_n back_near_p back_near_n back_far_p back_far_n
+ back_a1_p back_a1_n back_a2_p back_a2_n link

* AGGRESSOR 1 DRIVEN
Vfext1_p fext1_src_p 0 dc 0 ac 0.5
Vfext1_n fext1_src_n 0 dc 0 ac 0.5 180
Xfext1 0 0 fext1_src_p fext1_src_n 0 0 0 0 fext1_near_p fext1_near_n fext1_far_p fext1_far_n
+ fext1_a1_p fext1_a1_n fext1_a2_p fext1_a2_n link

* AGGRESSOR 2 DRIVEN
Vfext2_p fext2_src_p 0 dc 0 ac 0.5
Vfext2_n fext2_src_n 0 dc 0 ac 0.5 180
Xfext2 0 0 0 0 fext2_src_p fext2_src_n 0 0 fext2_near_p fext2_near_n fext2_far_p fext2_far_n
+ fext2_a1_p fext2_a1_n fext2_a2_p fext2_a2_n link

.control
ac dec 200 1meg 20g
set wr_vecnames
set wr_singlescale
wrdata channel_ac.txt thru_src_p thru_src_n thru_near_p thru_near_n thru_far_p thru_far_n thru_a1_p thru_a1_n thru_a2_p thru_a2_n back_src_p back_src_n back_near_p back_near_n back_far_p back_far_n back_a1_p back_a1_n back_a2_p back_a2_n fext1_src_p fext1_src_n fext1_near_p fext1_near_n fext1_far_p fext1_far_n fext1_a1_p fext1_a1_n fext1_a2_p fext1_a2_n fext2_src_p fext2_src_n fext2_near_p fext2_near_n fext2_far_p fext2_far_n fext2_a1_p fext2_a1_n fext2_a2_p fext2_a2_n
quit
.endc

.end
