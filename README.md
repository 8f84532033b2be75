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
| `make logic-cases` | remakes the logic bench's cases from the committed model tables |
| `make crossed` | outside CI: the `ac` and `model` benches at five crossed corners and the lane at the two worst, tables in `build/crossed/` and `doc/crossed.rst` |
| `make wire2 [WIRE1=DIR]` | outside CI: the `ac`, `model` and `lane` benches at every corner with every wire load doubled, against wire 1 from `DIR` (a CI run's `build/signoff/wurrel`) or run again, tables in `build/wire2/` and `doc/wire2.rst` |

The project needs the `signoff` command of the chip machine, with ngspice 45, Verilator 5,
Icarus Verilog and the ASAP7 models under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that every miss is listed in
`signoff/pending`, which is the one list of unmet figures and of parts not built yet.

## Benches

`bench/wurrel.tcl` serves every bench. Each prints its figures and its own `cpu_minutes`.

| Bench | Corners | What it runs |
|---|---|---|
| `ac` | every corner | the channel's AC (a scikit-rf network, also written as `channel.s4p`) and the front end's AC over the sixteen boost codes |
| `model` | every corner | the lane's AC on `wurrel_rx` over every code and both aggressors, the tap step at every code, the slicers' level and trim steps, the model's table, training under Verilator, a transient pulse at the trained codes with the large-signal limit fitted on it, the peak-distortion margin there, and the slicers' kickback |
| `offset` | every corner | 20 named mismatch seeds drawn through `wurrel_rx`: each sample's path offsets from front-end operating points at every boost code, each slicer's own threshold and trim gain, training on the model of the sample, and one bracket of each found trim on transistors; the tap DAC's monotonicity on the same draws |
| `logic` | none | thirty self-checking cases of `wurrel_dig` under `wurrel_train` around the model's tables of every corner, and the Icarus reset test |
| `lane` | every corner | the model bench's runs again, training on the model of mismatch seed 1, the tap loop, the clock-to-sample delay, the aggressors' worst delay for the lane's own pattern, 200 bits of PRBS-7 on transistors with seed 1's mismatch and the trims found for it, the bits through `wurrel_dig`, the eye and the energy, and the model's eye on the same bits |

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
| `scripts/` | the plots, and `corners.tcl`, which runs the crossed corners and the doubled wire loads |
| `tests/` | unit tests of the model and the measurements, the logic cases in `cases/logic/` with their generator, the stand-ins |
| `doc/` | the review table, the design failures, the datasheet and the plots |

## Results

Every figure below comes from one run of `.ci/run` in a fresh clone of commit `957df35`
(signoff 1.6c), on the schematic netlists with 0.15 fF on every local net and without
mismatch. The verdict was `SIGNOFF OPEN`: 15 of 27 items passed, and every miss stands in
`signoff/pending`. Each figure says where it comes from: the schematic (ngspice on the
blocks), the model (the link model on the same run's block simulations) or the RTL (the logic
under Verilator or Icarus). The lane simulated 200 bits at each corner and compared 128 of them
on the words that `wurrel_dig` assembled, which proves no error rate.

| Row | Source | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| PRBS-7 bit errors with both aggressors (lane) | schematic, RTL words | 0 | 0 | 0 | 0 |
| Bits compared (lane) | schematic | at least 127 | 128 | 128 | 128 |
| Eye height at the summer output (lane) | schematic | at least 50 mV at ss | 180 mV | 102 mV | 230 mV |
| Eye width at the summer output (lane, stretch) | schematic | at least 0.35 UI at ss | 0.81 UI | 0.73 UI | 0.90 UI |
| Energy of all seven blocks (lane) | schematic | at most 1.2 pJ/bit at tt | 0.200 pJ/bit | 0.148 pJ/bit | 0.274 pJ/bit |
| Model eye against the lane's (lane) | model against schematic | at most 20% | 20.2% (missed) | 31.3% (missed) | 7.6% |
| Training time to converged (model) | model, RTL | at most 100 us | 17.6 us | 18.8 us | 16.9 us |
| Peak-distortion margin, worst crosstalk (model, stretch) | model | at least 20 mV | 32.6 mV | -14.3 mV (missed) | 72.5 mV |
| CTLE boost, top code (ac) | schematic | at least 11 dB at ss | 15.38 dB | 14.28 dB | 15.69 dB |
| CTLE boost, top code, ss with R and C 20% low (ac) | schematic | at least 11 dB | | 13.02 dB | |
| CTLE boost, bottom code (ac) | schematic | at most 4 dB at ss | 0.87 dB | 1.40 dB | 0.48 dB |
| Return loss to 6 GHz, pads included (ac) | schematic | at most -10 dB | -14.06 dB | -12.70 dB | -13.62 dB |
| Channel loss at 6 GHz (ac) | channel model | 16 to 16.5 dB | 16.24 dB | | |
| Far-end crosstalk under the through path (ac) | channel model | 24.5 to 25 dB | 24.75 dB each | | |
| Failed checks of the logic bench (logic) | RTL | 0 | 9 of 627 (missed) | | |
| Logic cases, and those flagged beyond the trim range (logic) | RTL | at least 4, at least 1 | 30, 3 | | |
| Output bits unknown after reset (logic, Icarus) | RTL | 0 | 0 | | |

The lane ran on the codes that the logic and its firmware found on the model of that corner.
The model's own peak-distortion search is printed beside them as a check of where the loops
should land.

| Lane setting | Source | tt | ss | ff |
|---|---|---|---|---|
| Trained boost, tap, level | model, RTL | 11, 24, 37 | 15, 20, 27 | 10, 14, 41 |
| Trained trims, even, odd, error | model, RTL | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Share of err ones at the trained level | model, RTL | 0.46 | 0.59 | 0.46 |
| Search's boost, tap, level | model | 12, 21, 37 | 15, 20, 29 | 7, 21, 43 |
| Main cursor at the summer output, t* | model | 176 mV | 140 mV | 175 mV |
| Aggressor delays, worst for the lane's pattern | model | 39.1, 39.1 ps | 43.0, 44.3 ps | 43.0, 43.0 ps |
| Model eye on the lane's own bits | model | 216 mV | 134 mV | 247 mV |
| Clock pin to the slicer's sampling instant | schematic | 24.5 ps | 33.1 ps | 19.0 ps |
| Direct tap loop, clock edge to 90% of the tap step | schematic | 57.2 ps | 73.7 ps | 46.7 ps |
| Slicer kickback at 150 mV of input | schematic | 8.8 mV | 7.3 mV | 1.7 mV |

The model's eye exceeds the transistors' at tt and ss. At ss the lane's mean of ones at t* is
118 mV against the model's main cursor of 140 mV, so the front end compresses at full swing,
which the model's small-signal pulses do not see. `doc/eye_tt.png` is the tt lane's eye from
the run above (`scripts/plot_eye.py`), `doc/training_tt.png` the training at tt from the same
run's model bench (`scripts/plot_training.py`), and `doc/channel.png` the channel's loss
(`scripts/plot_channel.py`, from `bench/decks/channel_ac.sp`). The datasheet is
`doc/datasheet.rst`.

## CPU ledger

CI must finish within 30 minutes on 8 cores and within 180 CPU minutes, so that a 2-core
machine still finishes inside CI's 120 minutes. Every bench prints `cpu_minutes`, its own and
its children's user and system time. The figures below come from a run of `.ci/run` in a fresh
clone of commit `350bbd1`, which gave every figure of the results above unchanged. The whole
run took 26.1 minutes and 90.4 CPU minutes (`/usr/bin/time`), the build and unit tests
included, against 28.1 and 94.7 for the run of `957df35`.

| Bench | tt | ss | ss, R and C 20% low | ff |
|---|---|---|---|---|
| ac | 0.14 | 0.13 | 0.14 | 0.11 |
| model | 6.74 | 3.63 | | 6.71 |
| logic (no corners) | 0.08 | | | |
| lane | 23.84 | 21.70 | | 23.85 |
| planted faults | none built yet | | | |

The lane repeats the model bench's block runs and training (3.6 to 6.7 CPU minutes) before its
own tap loop, clock-to-sample search and 200-bit transient. The benches add up to 87.1 CPU
minutes; the build of the logic, the Python environment and the unit tests take the rest.
