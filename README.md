# Wurrel

Wurrel is the receive end of a 12 Gb/s NRZ lane on the ASAP7 predictive FinFET kit at 0.7 V,
from the pads to a word of eight bits at 1.5 GHz. Six transistor blocks and their clock buffer
make up the lane: a 50 ohm termination, a two-stage CTLE, two half-rate current-mode summers
with a direct first DFE tap, StrongARM slicers with SR latches, an error slicer and a 1:4 demux.
A Python link model takes the front end's AC response from the same simulations and picks the
boost, the tap and the sampling instant. The logic that finishes the 32-bit word and trains the
lane is not built yet.

Two things set the design apart. One 4-bit boost code moves Rs and Cs of both CTLE stages
together, so the zero 1/(RsCs) holds over all sixteen codes. The first tap of each summer is
steered straight from the opposite half-rate SR latch, with no speculation.

```
 bench TX 800 mVppd --> coupled channel, --> pads --> rx_term --> rx_ctle --+--> rx_summer even --> rx_slicer even ---+--> rx_demux --> d[7:0]
 PRBS-7, 2 aggressors   16 dB at 6 GHz      200 fF    (cal)      b[3:0]    |        ^  t[5:0]  --> rx_errslicer ----+      err, clk_1g5
                                                                           +--> rx_summer odd  --> rx_slicer odd ----+
                                                                                   ^___ tap from the opposite latch
 bench clocks 6 GHz, 50 ohm, 15 ps --> rx_clkbuf --> ck_e ck_o ck_x ck_d ckb_d
```

## Use

| Command | What it does |
|---|---|
| `make` | builds the Python environment in `build/venv` |
| `make lane` | the whole transistor lane at the typical corner, through `signoff sim` |
| `make test` | the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make lane-standins` | the lane bench on the behavioural stand-ins of `tests/standins/`, outside signoff |

The project needs the `signoff` command of the chip machine, with ngspice 45 and the ASAP7
models under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that every miss is listed in `signoff/pending`, which is the one list of
unmet figures and of parts not built yet.

## Layout of the tree

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, and `wurrel_rx.sp`, which only wires them |
| `bench/` | `wurrel.tcl` and its bench procedures, the channel and pad models, and the deck templates in `decks/` |
| `model/` | the channel's S-parameters, the front end's figures, the lane's peak-distortion search and its measurements |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code and the model, the stand-ins, and their inputs in `cases/` |
| `doc/` | the review table, the design failures, the datasheet and the plots |

## Results

RESULTS
