Wurrel front end, noise at the even summer output with the slicers as its load, every boost code
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/wurrel_rx.sp
.include @ROOT@/bench/pads.sp
.param wire=@WIRE@ mismatch=0
.param code=15
* As in the lane AC deck, every node carries 100 Mohm and each code goes straight to source
* stepping, because the whole receiver's operating point fails otherwise.
.option rshunt=1e8
.option noopiter gminsteps=0 itl2=200

* SOURCE, 50 OHM PER SIDE
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180
Rsp srcp txp 50
Rsn srcn txn 50
Csp txp padp 1u
Csn txn padn 1u
xpad padp padn 0 rx_pad

* CLOCKS LOW THROUGH 50 OHM
Vcki ckis 0 0
Vckbi ckbis 0 0
Rcki ckis cki 50
Rckbi ckbis ckbi 50

* RECEIVER AT THE CODE, TAP AND TRIMS AT REST
Vrx vdd 0 {vdd}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vlow low 0 0
xrx padp padn cki ckbi low b0 b1 b2 b3 low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low
+ d0 d1 d2 d3 d4 d5 d6 d7 err clk_1g5 vdd 0 wurrel_rx

* The default solver, because KLU breaks .noise. The sweep is the band that is integrated.
.control
set num_threads=1
echo "" > noise_frontend.txt
foreach step @CODES@
  alterparam code = $step
  reset
  destroy all
  noise v(xrx.sep,xrx.sen) vsp dec 50 @LOW@ @HIGH@
  setplot noise2
  let total = onoise_total
  echo "noise $step $&total" >> noise_frontend.txt
end
quit
.endc
.end
