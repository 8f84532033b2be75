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
| `model` | every corner | the lane's AC on `wurrel_rx` over every code and both aggressors, the tap step at every code, the slicers' level and trim steps, a `.noise` run of the termination, CTLE and summer (default solver), the tap loop's settled share at t*, the model's table with the front end's own offsets at rest, training under Verilator, a transient pulse at the trained codes with the large-signal limit fitted on it, the peak-distortion margin there, the calibration short's leak, and the slicers' kickback |
| `offset` | every corner | 20 named mismatch seeds drawn through `wurrel_rx`: each sample's path offsets from front-end operating points at every boost code, each slicer's own threshold and trim gain, training on the model of the sample, and one bracket of each found trim on transistors; the tap DAC's monotonicity on the same draws |
| `slicer` | every corner | both slicers behind the summer's 600 ohm load, clocked through `rx_clkbuf`: the threshold after a 1 and after a 0 at both trim ends, and two reads 30 decisions apart at trim -31, after four warm-up decisions |
| `logic` | none | fifty-one self-checking cases of `wurrel_dig` under `wurrel_train` around the model's tables of every corner, and the Icarus reset test |
| `demux` | every corner | `rx_demux` behind `rx_clkbuf`: the delay of every output from the falling edge of `clk_1g5`, against the flow's input delays |
| `flow` | none | `wurrel_dig` through the stock OpenROAD flow (`flow/run.tcl`, `flow/wurrel_dig/`), then its own timing of the routed design at the slow and the fast corner with a 5% derate |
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
| `scripts/` | the plots, `corners.tcl`, which runs the crossed corners and the doubled wire loads, `demux_delays.tcl` and `logic_sweep.py` |
| `tests/` | unit tests of the model and the measurements, the logic cases in `cases/logic/` with their generator, the planted faults' patches in `faults/`, the stand-ins |
| `doc/` | the review table, the design failures, the datasheet and the plots |

## Results

Every figure below comes from one run of `.ci/run` in a fresh clone of commit `3eab211`, alone on
the machine, on the schematic netlists with 0.15 fF on every local net, unless its row names
another run. Its `signoff run` ended with `SIGNOFF FAIL wurrel (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. 27 of 34 specification items passed, the lock's 2 items passed and all 3 planted faults that CI runs were caught. Of the 7 items that failed, `logic_bench`, `flow_cpu` and `lane_cpu` stand in `signoff/pending`. The lane at ff failed (below, mended since), and `setup_slack_slow` fell to -0.0596 ns on clk_word paths that the logic repairs lengthened. That row now stands in `signoff/pending`, so the next CI run is expected to end `SIGNOFF OPEN`, not `SIGNOFF PASS`.

The lane at ff failed in that run: training on the model found tap code 0 at ff, and the tap-loop
run then had no step to time, so the bench stopped before its transient. The bench now times the
loop at full scale when the trained tap is 0, and the ff column of the lane rows comes from
`signoff sim signoff/wurrel.toml lane --corner ff` on the final commit, run alone with the tail of
that CI run (23.01 CPU minutes).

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
| Eye height at the summer output, each half-rate path (lane) | schematic | at least 50 mV at ss | 227 mV | 145 mV | 177 mV |
| Eye width at the summer output (lane, stretch) | schematic | at least 0.35 UI at ss | 0.95 UI | 0.93 UI | 0.90 UI |
| Energy of all seven blocks (lane) | schematic | at most 1.2 pJ/bit at tt | 0.237 pJ/bit | 0.178 pJ/bit | 0.322 pJ/bit |
| Model eye against the lane's (lane) | model against schematic | at most 20% | 1.3% | 5.4% | 8.0% |
| Tap-1 loop, clock edge to 90% of the tap step (lane, project row) | schematic | at most 70 ps at ss | 52.2 ps | 68.2 ps | 42.2 ps (at tap 63) |
| Lane bench CPU (lane, project row) | bench's own record | at most 14 min | 23.0 | 21.4 | 23.0 |
| Residual offset after trim, worst of 20 seeds and 3 slicers (offset) | schematic, model trims | at most 10 mV | 7.4 mV | 9.0 mV | 6.3 mV |
| Mismatch samples (offset) | schematic | at least 20 | 20 | 20 | 20 |
| Path offset sigma before trim (offset, printed) | schematic | none | 43.8 mV | 38.6 mV | 45.5 mV |
| Largest trim step over the samples (offset, printed) | schematic | none | 8.96 mV | 9.54 mV | 8.33 mV |
| Training time to converged (model) | model, RTL | at most 100 us | 20.2 us | 19.4 us | 20.3 us |
| Peak-distortion margin at the trained codes, worst crosstalk (model, stretch) | model | at least 20 mV | 75.0 mV | 35.1 mV | 56.7 mV |
| Calibration short's leak at the summer output (model, project row) | schematic | at most 0.10 | 0.068 | 0.095 | 0.055 |
| Noise at the summer output, rms (model, printed) | schematic, `.noise` | none | 1.84 mV | 1.84 mV | 1.78 mV |
| Front end's large-signal limit V_L (model, pulse run) | schematic | none | 306 mV | 202 mV | 546 mV |
| CTLE boost, top code (ac) | schematic | at least 11 dB at ss | 14.80 dB | 14.03 dB | 14.33 dB |
| CTLE boost, top code, ss with R and C 20% low (ac) | schematic | at least 11 dB | | 12.03 dB | |
| CTLE boost, bottom code (ac) | schematic | at most 4 dB at ss | 0.20 dB | 0.71 dB | 0.01 dB |
| Least boost step from one code to the next (ac) | schematic | at least 0 dB | 0.62 dB | 0.59 dB (0.51 dB with R and C 20% low) | 0.56 dB |
| Return loss to 6 GHz, pads included (ac) | schematic | at most -10 dB | -11.05 dB | -10.08 dB (-11.33 dB with R and C 20% low) | -11.22 dB |
| Channel loss at 6 GHz (ac) | channel model | 16 to 16.5 dB | 16.24 dB | | |
| Far-end crosstalk under the through path (ac) | channel model | 24.5 to 25 dB | 24.75 dB each | | |
| Least delay less the flow's minimum input delay of 7.1 ps (demux) | schematic | at least 0 ps | 3.21 ps | 8.43 ps | 0.09 ps |
| Flow's maximum input delay of 19.0 ps less the greatest delay (demux) | schematic | at least 0 ps | 5.00 ps | 0.00 ps | 8.32 ps |
| Logic cases (logic) | RTL | at least 4 | 48 | | |
| Checks made in those cases (logic, printed) | RTL | none | 1101 | | |
| Failed checks (logic) | RTL | 0 | 1 (`ff_late_partner`, listed) | | |
| Cases beyond the trim range that end in a flagged time-out (logic) | RTL | at least 1 | 3 | | |
| Output bits unknown after reset (logic, Icarus) | RTL | 0 | 0 | | |
| Detailed-route violations (flow) | layout | 0 | 0 | | |
| Derate, early and late (flow) | layout | at least 5% | 5% | | |
| Period timed for `clk_1g5` (flow) | layout | at most 0.6667 ns | 0.666667 ns | | |
| Period timed for `clk_word` (flow) | layout | at most 2.6667 ns | 2.666668 ns | | |
| Worst setup slack, slow corner (flow) | layout | at least 0 ns | -0.0596 ns (listed) | | |
| Worst hold slack, slow corner (flow) | layout | at least 0 ns | 0.0575 ns | | |
| Worst setup slack, fast corner (flow) | layout | at least 0 ns | 0.3274 ns | | |
| Worst hold slack, fast corner (flow) | layout | at least 0 ns | 0.0252 ns | | |
| Flow bench CPU (flow, project row) | bench's own record | at most 15 min | 72.2 (listed) | | |

The lane ran on the codes and trims that the logic and its firmware found on the model of its
mismatch sample. The model bench's own training, without mismatch, and the model's peak-distortion
search are printed beside them as a check of where the loops should land.

| Lane setting | Source | tt | ss | ff |
|---|---|---|---|---|
| Trained boost, tap, level, seed 1 (lane) | model, RTL | 11, 8, 30 | 12, 11, 22 | 14, 0, 26 |
| Trained trims, even, odd, error, seed 1 (lane) | model, RTL | -3, -22, -2 | -3, -21, 0 | -3, -25, -2 |
| Trained boost, tap, level, no mismatch (model) | model, RTL | 11, 7, 31 | 13, 10, 23 | 14, 0, 26 |
| Search's boost, tap (model) | model | 9, 12 | 12, 11 | 11, 4 |
| Share of err ones at the trained level (model) | model, RTL | 0.43 | 0.47 | 0.51 |
| Main cursor at the summer output, t* (model) | model | 159 mV | 123 mV | 130 mV |
| Tap-1 settled share at t* (lane) | schematic | 1.016 | 1.017 | 1.000 (at tap 63) |
| Clock pin to the slicer's sampling instant (lane) | schematic | 25.4 ps | 34.4 ps | 20.0 ps |
| Slicer kickback at 150 mV of input (model) | schematic | 9.5 mV | 8.5 mV | 7.1 mV |

At ff the model's search puts the best eye at boost 11 with tap 4, but training lands on boost 14
with tap 0, where the first post-cursor is 0.4 mV and the tap has nothing to cancel.

The model's budget takes 7 sigma of the front end's own noise (`noise_mv`) and the tap-1 share
that the tap-loop run leaves unsettled at t*, in place of the fixed 1.5 mV and 10% of earlier
runs. `doc/eye_ss.png`, `doc/eye_tt.png`, `doc/bathtub_ss.png` and `doc/training_tt.png` were not
redrawn and still come from the run of `451a6bd`. `doc/layout.png` comes from the same run's flow
bench, and `doc/channel.png` from `bench/decks/channel_ac.sp` (`scripts/plot_channel.py`),
whose loss is unchanged. The datasheet is `doc/datasheet.rst`. Its crossed corners and doubled
wire loads come from `make crossed` and `make wire2` on `451a6bd`, before these repairs, and were
not run again on this design.

### Release run

`signoff run signoff/wurrel.toml --release` was not run on this design. The last one ran on
`451a6bd` and ended `SIGNOFF PASS` with all four planted faults caught.

## CPU ledger

CI must finish within 30 minutes on 8 cores and within 180 CPU minutes, so that a 2-core
machine still finishes inside CI's 120 minutes. Every bench prints `cpu_minutes`, its own and
its children's user and system time. The figures below come from the fresh-clone run of
`3eab211` above, with three planted faults, the layout fault running under `--release` only.
CPU time here rises with load: the same 3 ns lane deck took 90 CPU seconds on a quiet machine and
137 on a loaded one, and every CI run loads all 8 cores.

| Bench | tt | ss | ss, R and C 20% low | ff |
|---|---|---|---|---|
| ac | 0.18 | 0.18 | 0.21 | 0.20 |
| model | 10.41 | 7.48 | | 10.72 |
| offset | 24.88 | 21.91 | | 23.45 |
| demux | 1.32 | 1.31 | | 1.48 |
| lane | 23.00 | 21.40 | | failed before its transient (23.01 alone on the final commit) |
| logic (no corner) | 0.32 | | | |
| flow (no corner) | 72.22 | | | |
| fault `ctle_cap_decimal_point` (ac) | | | 0.20 | |
| fault `summer_pair_flavour` (model) | 8.87 | 7.17 | | 8.21 |
| fault `trim_end_not_failed` (logic, no corner) | 0.29 | | | |
| fault `flow_derate_swapped` (flow, no corner) | not run | | | |

| Total | `3eab211` |
|---|---|
| Benches, CPU minutes (lane at ff not counted) | 220.7 |
| Planted faults' reruns, CPU minutes | 24.7 |
| Whole run, CPU minutes (`/usr/bin/time`, user and system) | 266.8 |
| Whole run, wall minutes (`/usr/bin/time`) | 53.3 |
| signoff's spec check, wall seconds | 2404 |
| signoff's faults check, wall seconds | 554 |
| Unit tests | 534 passed in 141 s |

The run misses both budgets, as `ci_wall_budget` in `signoff/pending` records. Against the run of
`451a6bd` (153 CPU minutes of benches), the model bench doubled with its noise and tap-loop runs,
the offset bench grew from 13 to 22 to 25 CPU minutes a corner with the larger summer, and the
flow rose from 41.9 to 72.2 CPU minutes, the same flow on cores that every bench shared. The
lane's own transient halved against the old deck run beside it, but the lane bench as a whole
did not fall, because the model runs that it repeats grew. The spec check took 40 minutes.

