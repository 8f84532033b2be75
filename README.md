# Wurrel

Wurrel is the receive end of a 12 Gb/s NRZ lane on the ASAP7 predictive FinFET kit at 0.7 V,
from the pads to a 32-bit word at 375 MHz. Six transistor blocks and their clock buffer
make up the lane: a 50 ohm termination, a two-stage CTLE, two half-rate current-mode summers
with a direct first DFE tap, StrongARM slicers with SR latches, an error slicer and a 1:4 demux.
The logic, `wurrel_dig`, assembles the 32-bit word and trains the lane: it calibrates the three
slicers' offsets and adapts the level, the tap and the boost by sign-sign LMS, under C firmware.
A Python link model takes the front end's responses from block simulations at each corner and
stands in for the analog path while the logic trains under Verilator. The transistor lane then
runs on the codes that the logic found.

Two things set the design apart. One 4-bit boost code moves Rs and Cs of both CTLE stages
together, so the zero 1/(RsCs) holds over all sixteen codes. The first tap of each summer is
steered straight from the opposite half-rate SR latch, with no speculation.

```
 bench TX 800 mVppd --> coupled channel, --> pads --> rx_term --> rx_ctle --+--> rx_summer even --> rx_slicer even ---+--> rx_demux --> d[7:0] --> wurrel_dig --> word[31:0]
 PRBS-7, 2 aggressors   16 dB at 6 GHz      200 fF    (cal)      b[3:0]    |        ^  t[5:0]  --> rx_errslicer ----+      err, clk_1g5     APB, firmware
                                                                           +--> rx_summer odd  --> rx_slicer odd ----+                       b t l re ro rx cal
                                                                                   ^___ tap from the opposite latch
 bench clocks 6 GHz, 50 ohm, 15 ps --> rx_clkbuf --> ck_e ck_o ck_x ck_d ckb_d
```

## Use

| Command | What it does |
|---|---|
| `make` | builds the Python environment in `build/venv` |
| `make logic` | builds the firmware and the Verilator harnesses `wurrel_train` and `wurrel_replay` in `build/logic` |
| `make lane` | the whole transistor lane at the typical corner, through `signoff sim` |
| `make test` | the logic, the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make lane-standins` | the lane bench on the behavioural stand-ins of `tests/standins/`, outside signoff |

The project needs the `signoff` command of the chip machine, with ngspice 45, Verilator 5,
Icarus Verilog and the ASAP7 models under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that every miss is listed in
`signoff/pending`, which is the one list of unmet figures and of parts not built yet.

## Benches

`bench/wurrel.tcl` serves every bench. Each prints its figures and its own `cpu_minutes`.

| Bench | Corners | What it runs |
|---|---|---|
| `ac` | every corner | the channel's AC (a scikit-rf network, also written as `channel.s4p`) and the front end's AC over the sixteen boost codes |
| `model` | every corner | the lane's AC on `wurrel_rx` over every code and both aggressors, the tap step, the slicers' level and trim steps, the model's table and peak-distortion margin, training under Verilator, and the slicers' kickback |
| `logic` | none | thirty self-checking cases of `wurrel_dig` under `wurrel_train` around the model's tables of every corner, and the Icarus reset test |
| `lane` | every corner | the model bench's runs and training again, the tap loop, the clock-to-sample delay, the aggressors' worst delay for the lane's own pattern, 200 bits of PRBS-7 on transistors, the bits through `wurrel_dig`, the eye and the energy, and the model's eye on the same bits |

## Layout of the tree

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, and `wurrel_rx.sp`, which only wires them |
| `rtl/` | `wurrel_dig` and its modules, one a file |
| `fw/` | the training firmware and its register access layer |
| `tb/` | the Verilator harnesses, their build script and the Icarus reset test |
| `bench/` | `wurrel.tcl` and its bench procedures, the channel and pad models, and the deck templates in `decks/` |
| `model/` | the AC reader, the channel's network, the front end's figures, the link model and its tables, the training run, the lane's measurements |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the model and the measurements, the logic cases in `cases/logic/` with their generator, the stand-ins |
| `doc/` | the review table, the design failures, the datasheet and the plots |

## Results

Every figure below comes from one run of `.ci/run` in a fresh clone of commit `cca6e83`
(signoff 1.6c), on the schematic netlists with 0.15 fF on every local net and without
mismatch. The verdict was `SIGNOFF OPEN`: every row that was measured is met, and the rows of
the parts not built yet stand in `signoff/pending`. The lane simulated 240 bits at each
corner and compared 136 of them, which proves no error rate.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS-7 bit errors with both aggressors (lane) | 0 | 0 | 0 | 0 |
| Bits compared (lane) | at least 127 | 136 | 136 | 136 |
| Eye height at the summer output (lane) | at least 50 mV at ss | 149 mV | 100 mV | 182 mV |
| Eye width at the summer output (lane, stretch) | at least 0.35 UI at ss | 0.87 UI | 0.77 UI | 0.94 UI |
| Energy of all seven blocks (lane) | at most 1.2 pJ/bit at tt | 0.197 pJ/bit | 0.147 pJ/bit | 0.274 pJ/bit |
| CTLE boost, top code (ac) | at least 11 dB at ss | 15.38 dB | 14.28 dB | 15.69 dB |
| CTLE boost, top code, ss with R and C 20% low (ac) | at least 11 dB | | 13.02 dB | |
| CTLE boost, bottom code (ac) | at most 4 dB at ss | 0.87 dB | 1.40 dB | 0.48 dB |
| Return loss to 6 GHz, pads included (ac) | at most -10 dB | -14.06 dB | -12.70 dB | -13.62 dB |
| Channel loss at 6 GHz (ac, channel model) | 16 to 16.5 dB | 16.24 dB | | |
| Far-end crosstalk under the through path (ac, channel model) | 24.5 to 25 dB | 24.75 dB each | | |

The lane ran with the codes that the model's peak-distortion search found on the lane's own
AC runs at that corner, since the logic that trains them is not built yet.

| Lane setting (model search and block runs) | tt | ss | ff |
|---|---|---|---|
| Boost code | 12 | 15 | 7 |
| Tap code (tap step) | 21 (2.38 mV) | 20 (2.19 mV) | 21 (2.55 mV) |
| Main cursor at the summer output | 179 mV | 142 mV | 179 mV |
| Peak-distortion eye, aggressors at worst alignment | 139 mV | 44 mV | 223 mV |
| Clock pin to the slicer's sampling instant | 21.9 ps | 28.0 ps | 19.6 ps |
| Direct tap loop, clock edge to 90% of the tap step | 46.7 ps | 60.2 ps | 38.2 ps |

The whole CI run took about 33 minutes on 8 cores, against an aim of 30. The benches ran side by
side, each as one single-threaded ngspice process at a time, so their wall times below bound
their CPU times; CPU time was not measured apart.

| Bench | tt | ss | ss, R and C 20% low | ff |
|---|---|---|---|---|
| ac | 7 s | 7 s | 6 s | 8 s |
| lane | 29.3 min | 31.9 min | | 28.6 min |

Not built yet, and listed in `signoff/pending`: the offset bench and its mismatch run, the model
bench (training time and the peak-distortion margin row), the model's comparison with the lane,
the logic with its firmware and bench, the logic's flow, the four planted faults, the crossed
corners and the doubled wire loads. `doc/eye_tt.png` is the tt lane's eye from the run above, made by
`scripts/plot_eye.py`. `doc/channel.png` is made by `scripts/plot_channel.py` from a run of the
channel's AC deck, `bench/decks/channel_ac.sp`. The datasheet is `doc/datasheet.rst`.
