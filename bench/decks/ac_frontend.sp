Wurrel front end, CTLE transfer over the sixteen boost codes and input return loss
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/pads.sp
.param wire=@WIRE@ mismatch=0
.param code=15

* SOURCE, ONE DIFFERENTIAL VOLT OPEN CIRCUIT BEHIND 50 OHM PER SIDE
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180
Rsp srcp txp 50
Rsn srcn txn 50
* The return loss is taken from the pad voltage and the source current,
* so these coupling capacitors do not enter it.
Csp txp padp 1u
Csn txn padn 1u

* SUPPLIES, ONE PER BLOCK FOR ITS POWER
Vterm vdd_term 0 {vdd}
Vctle vdd_ctle 0 {vdd}
Vsum vdd_sum 0 {vdd}

* BOOST CODE
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}

* FRONT END
Vcalterm calterm 0 0
xpad padp padn 0 rx_pad
xterm padp padn calterm vcm vdd_term 0 rx_term
xctle padp padn ctp ctn b0 b1 b2 b3 vdd_ctle 0 rx_ctle

* SUMMERS, TAP OFF
Vcal cal 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
xsum_e ctp ctn sep sen high low low low low low low low cal vdd_sum 0 rx_summer
xsum_o ctp ctn sop son low high low low low low low low cal vdd_sum 0 rx_summer

.control
op
let power_term = -v(vdd_term)*i(vterm)
let power_ctle = -v(vdd_ctle)*i(vctle)
let power_summers = -v(vdd_sum)*i(vsum)
let input_cm = (v(padp)+v(padn))/2
let output_cm = (v(ctp)+v(ctn))/2
let output_offset = v(ctp)-v(ctn)
echo "power_term $&power_term" > ac_frontend_op.txt
echo "power_ctle $&power_ctle" >> ac_frontend_op.txt
echo "power_summers $&power_summers" >> ac_frontend_op.txt
echo "input_cm $&input_cm" >> ac_frontend_op.txt
echo "output_cm $&output_cm" >> ac_frontend_op.txt
echo "output_offset $&output_offset" >> ac_frontend_op.txt

* ONE FILE PER CODE
* The CTLE input is the pad voltage, and the differential current into the pads
* gives the input impedance for the return loss. The even summer output gives the
* gain from the pads to the slicer input.
set wr_vecnames
set wr_singlescale
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $step
  reset
  * Five whole decades from 600 kHz, so a point falls on 6 GHz itself, the edge of the
  * return loss band.
  ac dec 100 600e3 60e9
  let ctle_in = v(padp)-v(padn)
  let ctle_out = v(ctp)-v(ctn)
  let pad_current = (i(vsn)-i(vsp))/2
  let summer_out = v(sep)-v(sen)
  wrdata ac_frontend_code{$step}.txt ctle_in ctle_out pad_current summer_out
end
quit
.endc
.end
