Wurrel clock-to-sample delay, a step at the pads bisected against one even clock edge
.include @HEADER@
.include @NETLIST@
.param wire=@WIRE@ mismatch=0
* As in the other whole-path decks. Without it the operating point at ff found no solution on the
* merged 6-bit trim slicers and level reservoir (fresh-clone CI of 5764a01).
.option rshunt=1e8
.param period={2/12e9} edge=15p first=@FIRST@p step=@EARLY@ swing=20m

* The source rises to swing after the operating point and falls to -swing at step (ps), with
* the 20 ps edges of the transmitter. It is AC-coupled like the lane's, 1 us behind 100 ohm,
* so the termination keeps its own common mode.
Vsp sp 0 pwl(0 0 20p {swing} {step*1p} {swing} {step*1p+20p} {-swing})
Vsn sn 0 pwl(0 0 20p {-swing} {step*1p} {-swing} {step*1p+20p} {swing})
Rsp sp cp 50
Rsn sn cn 50
Ccp cp padp 10n
Ccn cn padn 10n

* CLOCKS THROUGH 50 OHM, FIRST RISING EDGE OF CKI AT ITS 50% POINT AT first
* Both clocks are low through the operating point, so no StrongARM evaluates a balanced input.
Vcki ckis 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
Vckbi ckbis 0 pulse(0 {vdd} {first+period/2-edge/2} {edge} {edge} {period/2-edge} {period})
Rcki ckis cki 50
Rckbi ckbis ckbi 50

* CODES, TAP, LEVEL AND TRIMS AT ZERO
Vrx vdd 0 {vdd}
Vcal cal 0 0
Vb0 b0 0 {@B0@*vdd}
Vb1 b1 0 {@B1@*vdd}
Vb2 b2 0 {@B2@*vdd}
Vb3 b3 0 {@B3@*vdd}
Vzero zero 0 0

* EVEN PATH UNDER ITS LANE NAMES
* The odd summer stays as the load of the CTLE and of the even latch, which steers its tap.
* The odd latch is held at rest by the bench, since the tap is off. The error slicer loads
* the even summer, and its clock is tied to the even one. The odd slicer and the demux load
* neither the even summer nor ck_e, so they are left out.
Vqo qo 0 0
Vqob qob 0 {vdd}
xterm padp padn cal vcm vdd 0 rx_term
xctle padp padn ctp ctn b0 b1 b2 b3 vdd 0 rx_ctle
xsum_e ctp ctn sep sen qo qob zero zero zero zero zero zero cal vdd 0 rx_summer
xsum_o ctp ctn sop son qe qeb zero zero zero zero zero zero cal vdd 0 rx_summer
xclk cki ckbi ck_e ck_o ck_x ck_d ckb_d vdd 0 rx_clkbuf
xslice_e sep sen ck_e qe qeb zero zero zero zero zero zero zero vdd 0 rx_slicer
xslice_x sep sen ck_x qx qxb zero zero zero zero zero zero zero zero zero zero zero zero zero vdd 0 rx_errslicer

.save v(sep) v(sen) v(qe) v(qeb)

* BISECTION
* Each run moves the step (ps) and reads the even latch after the first clock edge. The step
* that flips the decision puts the summer output's zero crossing at the sampling instant,
* so every run also records the crossing that follows its step.
.control
set early = @EARLY@
set late = @LATE@
echo "* step_ps latch_v crossing_s" > sample_delay.txt
set expected = 0
foreach probe $early $late
  alterparam step = $probe
  reset
  tran 1p @STOP@p 0 1p
  let after = $probe * 1e-12
  let decided = v(qe) - v(qeb)
  let summer = v(sep) - v(sen)
  meas tran latch find decided at=@READ@p
  meas tran crossing when summer=0 fall=1 td=$&after
  echo "$probe $&latch $&crossing" >> sample_delay.txt
  let wrong = (latch gt 0) ne $expected
  if wrong
    echo "error: a step at $probe ps leaves the even decision at $&latch V"
    quit
  end
  set expected = 1
end
repeat @BISECTIONS@
  let middle = ($early + $late) / 2
  set probe = "$&middle"
  alterparam step = $probe
  reset
  tran 1p @STOP@p 0 1p
  let after = $probe * 1e-12
  let decided = v(qe) - v(qeb)
  let summer = v(sep) - v(sen)
  meas tran latch find decided at=@READ@p
  meas tran crossing when summer=0 fall=1 td=$&after
  echo "$probe $&latch $&crossing" >> sample_delay.txt
  if latch gt 0
    set late = $probe
  else
    set early = $probe
  end
end
quit
.endc
.end
