Wurrel demux clock-to-data delay, every output edge against the falling edge of clk_1g5
.include @HEADER@
.include @NETLIST@
.param wire=@WIRE@ mismatch=0
.param period={2/12e9} edge=15p first=@FIRST@p latch=@LATCH@p
.param stream={8*period} pin=0.6f route=1f

* CLOCKS THROUGH 50 OHM, BOTH LOW THROUGH THE OPERATING POINT
Vcki ckis 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
Vckbi ckbis 0 pulse(0 {vdd} {first+period/2-edge/2} {edge} {edge} {period/2-edge} {period})
Rcki ckis cki 50
Rckbi ckbis ckbi 50

* SLICER LATCH OUTPUTS
* Each stream is four ones and four zeros, so every bit of one word is the inverse of the
* same bit of the next and every output toggles once a word, whatever the word phase. Each
* changes latch (ps) after its slicer's clock edge. The word register is clocked by the
* divided clock alone, so this timing moves no output edge while every flop captures its bit.
* 4 kohm is about the SR latch's q driver at half swing (2-fin nmos, 3-fin pmos, lvt, tt).
Vde des 0 pulse(0 {vdd} {first+latch-edge/2} {edge} {edge} {stream/2-edge} {stream})
Vdeb debs 0 pulse({vdd} 0 {first+latch-edge/2} {edge} {edge} {stream/2-edge} {stream})
Vdo dos 0 pulse(0 {vdd} {first+period/2+2*period+latch-edge/2} {edge} {edge} {stream/2-edge} {stream})
Vdob dobs 0 pulse({vdd} 0 {first+period/2+2*period+latch-edge/2} {edge} {edge} {stream/2-edge} {stream})
Ve es 0 pulse(0 {vdd} {first+period+latch-edge/2} {edge} {edge} {stream/2-edge} {stream})
Veb ebs 0 pulse({vdd} 0 {first+period+latch-edge/2} {edge} {edge} {stream/2-edge} {stream})
Rde des qe 4k
Rdeb debs qeb 4k
Rdo dos qo 4k
Rdob dobs qob 4k
Re es qx 4k
Reb ebs qxb 4k

* CLOCK BUFFER AND DEMUX UNDER THEIR LANE NAMES
* The slicers' clock gates are left off. They load ck_e, ck_o and ck_x alone, and every
* output and clk_1g5 come from one edge of ck_d, so they do not move one against the other.
Vrx vdd 0 {vdd}
xclk cki ckbi ck_e ck_o ck_x ck_d ckb_d vdd 0 rx_clkbuf
xdemux qe qeb qo qob qx qxb ck_d ckb_d d0 d1 d2 d3 d4 d5 d6 d7 err clk_1g5 vdd 0 rx_demux

* LOGIC INPUTS
* Every output and clk_1g5 carries the D pin of an ASAP7 DFFHQNx1 (0.52 to 0.62 fF in the
* kit's tables) and 1 fF of route to the logic, which scales with the wire loads.
Cd0 d0 0 {pin+route*wire}
Cd1 d1 0 {pin+route*wire}
Cd2 d2 0 {pin+route*wire}
Cd3 d3 0 {pin+route*wire}
Cd4 d4 0 {pin+route*wire}
Cd5 d5 0 {pin+route*wire}
Cd6 d6 0 {pin+route*wire}
Cd7 d7 0 {pin+route*wire}
Cerr err 0 {pin+route*wire}
Cclk clk_1g5 0 {pin+route*wire}

.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(err) v(clk_1g5)

* EDGES, ONE WINDOW A WORD
* A window runs from one rising edge of clk_1g5 to the next and holds one falling edge.
* Every output must cross vdd/2 once in it and then hold its new side to the window's end,
* which the least and greatest value after the crossing show. Each value starts at -1,
* because a failed meas keeps what the vector held before.
* A 2 ps step moved no delay by more than 0.05 ps against a 0.5 ps step at tt.
.control
tran 2p @STOP@p 0 2p
let mid = @VDD@/2
let start = @SETTLE@e-12
echo "* window output fall_s cross_s open_s close_s open_v close_v low_v high_v" > demux_delay.txt
let open = -1
meas tran open when v(clk_1g5)=$&mid rise=1 td=$&start
let window = 0
repeat @WINDOWS@
  let window = window + 1
  let fall = -1
  meas tran fall when v(clk_1g5)=$&mid fall=1 td=$&open
  let close = -1
  meas tran close when v(clk_1g5)=$&mid rise=1 td=$&fall
  foreach output d0 d1 d2 d3 d4 d5 d6 d7 err
    let cross = -1
    let level_open = -1
    let level_close = -1
    let low = -1
    let high = -1
    meas tran cross when v($output)=$&mid cross=1 td=$&open
    let after = cross + 2e-12
    meas tran level_open find v($output) at=$&open
    meas tran level_close find v($output) at=$&close
    meas tran low min v($output) from=$&after to=$&close
    meas tran high max v($output) from=$&after to=$&close
    echo "$&window $output $&fall $&cross $&open $&close $&level_open $&level_close $&low $&high" >> demux_delay.txt
  end
  let open = close
end
rusage
quit
.endc
.end
