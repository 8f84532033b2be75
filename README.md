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
| `make lane` | builds the logic, then runs the whole transistor lane at the typical corner through `signoff sim` |
| `make test` | the logic, the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make lane-standins` | the lane bench on the behavioural stand-ins of `tests/standins/`, outside signoff |
| `make logic-cases` | remakes the logic bench's cases from the committed model tables |
| `make logic-sweep` | outside CI: every logic case at seeds 1 to 70, table in `build/logic_sweep/` and `doc/logic_sweep.rst` |
| `make flow` | `wurrel_dig` through the stock OpenROAD flow in `build/flow/run`, outside signoff, and `doc/layout.png` from it |
| `make demux-delays` | the `demux` bench at tt, ss and ff, written as the flow's input delays in `flow/wurrel_dig/demux_delays.sdc` |
| `make crossed` | outside CI: the `ac` and `model` benches at five crossed corners through `signoff sim --at`, and the lane at the two worst, tables in `build/crossed/` and `doc/crossed.rst` |
| `make wire2 [WIRE1=DIR]` | outside CI: the `ac`, `model` and `lane` benches at every corner with every wire load doubled, against wire 1 from `DIR` (a CI run's `build/signoff/wurrel`) or run again, tables in `build/wire2/` and `doc/wire2.rst` |
| `make offset-fresh` | outside CI: the `offset` bench at ss and tt on mismatch seeds 501 to 520, which no recorded run drew before, runs in `build/offset_fresh/` and the page `doc/offset_fresh.rst` |

The project needs the `signoff` command of the chip machine, with ngspice 45, Verilator 5,
Icarus Verilog, the ASAP7 models under `$PDK_ROOT` and the stock OpenROAD flow with its asap7
platform under `$FLOW_HOME`. `make flow` draws the layout with `$PYTHON_EXE`, which carries the
klayout module. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that every miss is listed in `signoff/pending`, which is the one list of
unmet figures and of parts not built yet.

## Benches

`bench/wurrel.tcl` serves every bench. Each prints its figures and its own `cpu_minutes`.

| Bench | Corners | What it runs |
|---|---|---|
| `ac` | every corner | the channel's AC (a scikit-rf network, also written as `channel.s4p`) and the front end's AC over the sixteen boost codes |
| `model` | every corner | the lane's AC on `wurrel_rx` over every code and both aggressors, the tap step at every code, the slicers' level and trim steps, a `.noise` run of the termination, CTLE and summer (default solver), the tap loop's settled share at t*, the model's table with the front end's own offsets at rest, training under Verilator, a transient pulse at the trained codes with the large-signal limit fitted on it, the peak-distortion margin there, the calibration short's leak, the slicers' kickback, and a code-step run of the boost, tap and level codes whose slowest step, with the logic's budget, is the tables' code latency |
| `offset` | every corner | 20 named mismatch seeds drawn through `wurrel_rx`: each sample's path offsets from front-end operating points at every boost code, each slicer's own threshold and trim gain, training on the model of the sample, and one bracket of each found trim on transistors; the tap DAC's monotonicity on the same draws |
| `slicer` | every corner | both slicers behind the summer's 600 ohm load, clocked through `rx_clkbuf`: the threshold after a 1 and after a 0 at both trim ends (-63 and +63), and two reads 30 decisions apart at trim -63, after four warm-up decisions |
| `logic` | none | fifty-four self-checking cases of `wurrel_dig` under `wurrel_train` around the model's tables of every corner, and the Icarus reset test |
| `demux` | every corner | `rx_demux` behind `rx_clkbuf`: the delay of every output from the falling edge of `clk_1g5`, against the flow's input delays, and the decision latency from a bit's sampling instant to the `clk_1g5` edge that takes it into the logic |
| `flow` | none | `wurrel_dig` through the stock OpenROAD flow (`flow/run.tcl`, `flow/wurrel_dig/`), then its own timing of the routed design at the slow and the fast corner with a 5% derate, and the logic's path from `clk_1g5` to the latest code pin |
| `lane` | every corner | the model bench's runs again, training on the model of mismatch seed 1, the tap loop, the clock-to-sample delay, the aggressors' worst delay for the lane's own pattern, 168 bits of PRBS-7 on transistors (KLU, transmitters and clocks as functions of time, 3 ps step ceiling) with seed 1's mismatch and the trims found for it, the bits through `wurrel_dig` with the latency found on the 128 compared bits, the eye and the energy, and the model's eye on the same bits |

## Layout of the tree

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, and `wurrel_rx.sp`, which only wires them |
| `rtl/` | `wurrel_dig` and its modules, one a file |
| `fw/` | the training firmware and its register access layer |
| `tb/` | the Verilator harnesses, their build script and the Icarus reset test |
| `bench/` | `wurrel.tcl` and its bench procedures, the channel and pad models, and the deck templates in `decks/` |
| `model/` | the AC reader, the channel's network, the front end's figures, the link model and its tables, the training run, the lane's measurements |
| `flow/` | `run.tcl`, which runs the stock OpenROAD flow, and the design folder `wurrel_dig/` with its configuration, constraints and the demux's input delays |
| `signoff/` | the configuration, the locked limits and the pending list |
| `scripts/` | the plots, `corners.tcl`, which runs the crossed corners and the doubled wire loads, `demux_delays.tcl`, `offset_fresh.tcl` and the procedures they share in `runs.tcl`, and `logic_sweep.py` |
| `tests/` | unit tests of the model and the measurements, the logic cases in `cases/logic/` with their generator, the planted faults' patches in `faults/`, the stand-ins |
| `doc/` | the review table, the design failures, the datasheet and the plots |

## Results

Every figure below comes from one run of `.ci/run` in a fresh clone of commit `7cd2563`, on the
schematic netlists with 0.15 fF on every local net, unless its row names another run. Its
`signoff run` ended with `SIGNOFF OPEN wurrel (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals`,
and the run exited 0. 37 of the 38 specification items passed. The one open item is the project
row `flow_cpu` (26.47 against 15 CPU minutes), which stands in `signoff/pending` as
`wurrel:spec:flow_cpu`. All four planted faults were caught. The clone had no `../shared` beside
it, so that run compared no lock; `signoff lock` in the working tree ends `LOCK PASS`. The run took
35.3 minutes of wall time and 205.6 CPU minutes, over both of CI's budgets (`ci_budget` in
`signoff/pending`).

Each figure says where it comes from: the schematic (ngspice on the blocks), the model (the link
model on the same run's block simulations), the RTL (the logic under Verilator or Icarus) or the
layout (the logic through the stock OpenROAD flow, timed on the routed design with its extracted
parasitics). The logic and flow benches simulate no die corner, so their figures stand in the tt
column, and the flow times its own slow and fast corners. The lane ran on mismatch seed 1, trained
on the model of that sample, simulated 168 bits at each corner and compared 128 of them on the
words that `wurrel_dig` assembled, which proves no error rate.

| Row | Source | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| PRBS-7 bit errors with both aggressors, mismatch seed 1 (lane) | schematic, RTL words | 0 | 0 | 0 | 0 |
| Bits compared (lane) | schematic | at least 127 | 128 | 128 | 128 |
| Eye height at the summer output, each half-rate path (lane) | schematic | at least 50 mV at ss | 230 mV | 143 mV | 179 mV |
| Eye width at the summer output (lane, stretch) | schematic | at least 0.35 UI at ss | 0.94 UI | 0.93 UI | 0.90 UI |
| Energy of all seven blocks (lane) | schematic | at most 1.2 pJ/bit at tt | 0.267 pJ/bit | 0.200 pJ/bit | 0.361 pJ/bit |
| Model eye against the lane's (lane) | model against schematic | at most 20% | 0.3% | 4.9% | 5.0% |
| Tap-1 loop, clock edge to 90% of the tap step (lane, project row) | schematic | at most 70 ps at ss | 52.5 ps | 69.5 ps | 43.0 ps |
| Slicer memory, threshold after a 1 less after a 0, worst of both slicers at both trim ends (slicer, project row) | schematic | at most 0.5 mV | 0.282 mV | 0.434 mV | 0.192 mV |
| Threshold move between two reads 30 decisions apart at trim -63 (slicer, project row) | schematic | at most 0.3 mV | 0.063 mV | 0.155 mV | 0.009 mV |
| Lane bench CPU (lane, project row) | bench's own record | at most 14 min | 11.14 | 10.89 | 11.08 |
| Residual offset after trim, worst of 20 seeds and 3 slicers, thresholds read with the tap at code 21 (offset) | schematic, model trims | at most 10 mV | 6.7 mV | 4.4 mV | 7.1 mV |
| Mismatch samples (offset) | schematic | at least 20 | 20 | 20 | 20 |
| Path offset sigma before trim (offset, printed) | schematic | none | 43.7 mV | 38.6 mV | 45.1 mV |
| Largest trim step with a sample's own gain (offset, printed) | schematic | none | 5.75 mV | 8.19 mV | 5.44 mV |
| Training time to converged (model) | model, RTL | at most 100 us | 20.8 us | 20.2 us | 20.9 us |
| Peak-distortion margin at the trained codes, worst crosstalk (model, stretch) | model | at least 20 mV | 77.2 mV | 34.3 mV | 54.7 mV |
| Calibration short's leak at the summer output (model, project row) | schematic | at most 0.10 | 0.070 | 0.097 | 0.057 |
| Noise at the summer output, rms (model, printed) | schematic, `.noise` | none | 1.84 mV | 1.84 mV | 1.78 mV |
| Front end's large-signal limit V_L (model, pulse run) | schematic | none | 300 mV | 211 mV | 574 mV |
| Code latency, the flow's 800 ps budget and the slowest code step (model, printed) | schematic, layout budget | none | 60.4 UI | 71.4 UI | 55.6 UI |
| Slowest code step, the boost's, to 97% (model, printed) | schematic | none | 4.23 ns | 5.15 ns | 3.83 ns |
| Decision latency, odd slicer clock edge to the `clk_1g5` edge that takes the word (demux, project row) | schematic | at most 9 UI | 7.68 UI | 8.31 UI | 7.29 UI |
| CTLE boost, top code (ac) | schematic | at least 11 dB at ss | 14.80 dB | 14.03 dB | 14.33 dB |
| CTLE boost, top code, ss with R and C 20% low (ac) | schematic | at least 11 dB | | 12.03 dB | |
| CTLE boost, bottom code (ac) | schematic | at most 4 dB at ss | 0.20 dB | 0.71 dB | 0.01 dB |
| Least boost step from one code to the next (ac) | schematic | at least 0 dB | 0.62 dB | 0.59 dB (0.51 dB with R and C 20% low) | 0.56 dB |
| Return loss to 6 GHz, pads included, worst sweep point up to 6 GHz itself (ac) | schematic | at most -10 dB | -11.05 dB | -10.09 dB (-11.34 dB with R and C 20% low) | -11.23 dB |
| Channel loss at 6 GHz (ac) | channel model | 16 to 16.5 dB | 16.24 dB | | |
| Far-end crosstalk under the through path (ac) | channel model | 24.5 to 25 dB | 24.75 dB each | | |
| Least delay less the flow's minimum input delay of 7.1 ps (demux) | schematic | at least 0 ps | 3.21 ps | 8.43 ps | 0.09 ps |
| Flow's maximum input delay of 19.0 ps less the greatest delay (demux) | schematic | at least 0 ps | 5.00 ps | 0.00 ps | 8.32 ps |
| Logic cases (logic) | RTL | at least 4 | 54 | | |
| Checks made in those cases (logic, printed) | RTL | none | 1275 | | |
| Failed checks (logic) | RTL | 0 | 0 | | |
| Cases beyond the trim range that end in a flagged time-out (logic) | RTL | at least 1 | 3 | | |
| Output bits unknown after reset (logic, Icarus) | RTL | 0 | 0 | | |
| Detailed-route violations (flow) | layout | 0 | 0 | | |
| Derate, early and late (flow) | layout | at least 5% | 5% | | |
| Period timed for `clk_1g5` (flow) | layout | at most 0.6667 ns | 0.666667 ns | | |
| Period timed for `clk_word` (flow) | layout | at most 2.6667 ns | 2.666668 ns | | |
| Worst setup slack, slow corner (flow) | layout | at least 0 ns | 0.238 ns | | |
| Worst hold slack, slow corner (flow) | layout | at least 0 ns | 0.0598 ns | | |
| Worst setup slack, fast corner (flow) | layout | at least 0 ns | 0.330 ns | | |
| Worst hold slack, fast corner (flow) | layout | at least 0 ns | 0.0253 ns | | |
| `clk_1g5_i` edge to the latest code pin, slow corner (flow, project row) | layout | at most 800 ps | 686.4 ps | | |
| Flow bench CPU (flow, project row) | bench's own record | at most 15 min | 26.47 (listed) | | |

The lane ran on the codes and trims that the logic and its firmware found on the model of its
mismatch sample. The model bench's own training, without mismatch, and the model's peak-distortion
search are printed beside them as a check of where the loops should land.

| Lane setting | Source | tt | ss | ff |
|---|---|---|---|---|
| Trained boost, tap, level, seed 1 (lane) | model, RTL | 10, 10, 24 | 12, 11, 18 | 14, 0, 16 |
| Trained trims, even, odd, error, seed 1 (lane) | model, RTL | -6, -12, +9 | -4, -7, +12 | -6, -13, +9 |
| Trained boost, tap, level, no mismatch (model) | model, RTL | 10, 10, 24 | 13, 9, 17 | 14, 0, 16 |
| Search's boost, tap (model) | model | 9, 12 | 12, 10 | 10, 5 |
| Share of err ones at the trained level (model) | model, RTL | 0.51 | 0.52 | 0.68 |
| Main cursor at the summer output, t* (model) | model | 159 mV | 123 mV | 136 mV |
| Tap-1 settled share at t* (lane) | schematic | 1.015 | 1.016 | 1.000 |
| Clock pin to the slicer's sampling instant (lane) | schematic | 26.0 ps | 35.9 ps | 20.5 ps |
| Slicer kickback at 150 mV of input (model) | schematic | 8.5 mV | 8.4 mV | 7.3 mV |

The trims are sign and a 6-bit magnitude, -63 to +63. At ff the model's search puts the best eye
at boost 10 with tap 5, but training lands on boost 14 with tap 0, where the first post-cursor is
-1.0 mV and the tap has nothing to cancel.

The model's budget takes 7 sigma of the front end's own noise (`noise_mv`) and the tap-1 share
that the tap-loop run leaves unsettled at t*. The harness holds each decision for the budget of
9 UI that `decision_latency` holds and each code for the code latency above. `doc/eye_ss.png`,
`doc/eye_tt.png`, `doc/bathtub_ss.png` and `doc/training_tt.png` were drawn from the run folders of
the fresh-clone CI run of `0944f7d`, and `doc/layout.png` from `make flow` on `5fbd826`. They were
not drawn again from this run. `doc/channel.png` comes from `bench/decks/channel_ac.sp`
(`scripts/plot_channel.py`), whose loss is unchanged. The datasheet is `doc/datasheet.rst`. Its
crossed corners and doubled wire loads come from `make crossed` and `make wire2` on `0944f7d`,
before the 6-bit trims, and were not run again since.

### Release run

`signoff run signoff/wurrel.toml --release` was not run on this design. A release run allows
nothing open, and `flow_cpu` is open. The last release run was of `451a6bd` and ended
`SIGNOFF PASS`.

## CPU ledger

CI must finish within 30 minutes on 8 cores and within 180 CPU minutes, so that a 2-core
machine still finishes inside CI's 120 minutes. Every bench prints `cpu_minutes`, its own and
its children's user and system time. The figures below come from the fresh-clone CI run of
`7cd2563`, with all four planted faults. CPU time here rises with load: the same benches read two
to three times higher on fully loaded cores than one at a time, and every CI run loads all 8
cores.

| Bench | tt | ss | ss, R and C 20% low | ff |
|---|---|---|---|---|
| ac | 0.07 | 0.07 | 0.07 | 0.07 |
| model | 7.50 | 7.26 | | 8.36 |
| offset | 20.73 | 23.65 | | 20.70 |
| slicer | 1.71 | 1.65 | | 1.68 |
| demux | 0.66 | 0.63 | | 0.69 |
| lane | 11.14 | 10.89 | | 11.08 |
| logic (no corner) | 0.16 | | | |
| flow (no corner) | 26.47 | | | |
| fault `ctle_cap_decimal_point` (ac) | | | 0.14 | |
| fault `summer_pair_flavour` (model) | 7.34 | 7.01 | | 8.07 |
| fault `trim_end_not_failed` (logic, no corner) | 0.21 | | | |
| fault `flow_derate_swapped` (flow, no corner) | 23.06 | | | |

| Total | `7cd2563` | `3689675` | `b47f9f6` | `0944f7d` | `3eab211` |
|---|---|---|---|---|---|
| Benches, CPU minutes | 155.2 | 151.0 | 100.5 | 95.4 | 220.7 |
| Planted faults' reruns, CPU minutes | 45.8 (four faults) | 38.0 printed (four faults, one model run at tt stopped without a figure) | 36.2 (four faults) | 29.9 (four faults) | 24.7 (three faults) |
| Whole run, CPU minutes (`/usr/bin/time`, user and system) | 205.6 | 199.5 | 140.8 | 129.2 | 266.8 |
| Whole run, wall minutes (`/usr/bin/time`) | 35.3 | 44.3 | 27.5 | 25.1 | 53.3 |
| signoff's spec check, wall seconds | 1350 | 1315 | 914 | 874 | 2404 |
| signoff's faults check, wall seconds | 650 | 1206 | 630 | 536 | 554 |
| Unit tests | 629 passed in 70 s | 626 passed in 81 s | 559 passed in 60 s | 559 passed in 53 s | 534 passed in 141 s |

The run of `7cd2563` missed both budgets: 35.3 minutes of wall time against 30 and 205.6 CPU
minutes against 180. The benches alone cost 54.7 CPU minutes more than on `b47f9f6`. The offset
bench rose from about 12.8 to about 21.7 a corner with the 6-bit trims, in line with the 19.3 to
21.3 that its own runs on `4f19ba7` gave. The lane rose from about 6.8 to about 11.0 a corner and
the model bench from about 3.9 to about 7.7, and no run has said which of the changes since
`b47f9f6` (the code-step run, the 7-pin trims, the load of the machine) cost what. The flow
still misses its own row of 15 CPU minutes (`wurrel:spec:flow_cpu` in `signoff/pending`), at
26.47 CPU minutes in this run against 19.56 in its own run on the settings of `37ca158`, and with
its planted fault it reruns once more for 23.06.
