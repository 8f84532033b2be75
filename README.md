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
| `make logic-sweep` | outside CI: every logic case at seeds 1 to 70, table in `build/logic_sweep/` and `doc/logic_sweep.rst` |
| `make flow` | `wurrel_dig` through the stock OpenROAD flow in `build/flow/run`, outside signoff, and `doc/layout.png` from it |
| `make demux-delays` | the `demux` bench at tt, ss and ff, written as the flow's input delays in `flow/wurrel_dig/demux_delays.sdc` |
| `make crossed` | outside CI: the `ac` and `model` benches at five crossed corners and the lane at the two worst, tables in `build/crossed/` and `doc/crossed.rst` |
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
| `model` | every corner | the lane's AC on `wurrel_rx` over every code and both aggressors, the tap step at every code, the slicers' level and trim steps, the model's table with the front end's own offsets at rest, training under Verilator, a transient pulse at the trained codes with the large-signal limit fitted on it, the peak-distortion margin there, and the slicers' kickback |
| `offset` | every corner | 20 named mismatch seeds drawn through `wurrel_rx`: each sample's path offsets from front-end operating points at every boost code, each slicer's own threshold and trim gain, training on the model of the sample, and one bracket of each found trim on transistors; the tap DAC's monotonicity on the same draws |
| `logic` | none | thirty-three self-checking cases of `wurrel_dig` under `wurrel_train` around the model's tables of every corner, and the Icarus reset test |
| `demux` | every corner | `rx_demux` behind `rx_clkbuf`: the delay of every output from the falling edge of `clk_1g5`, against the flow's input delays |
| `flow` | none | `wurrel_dig` through the stock OpenROAD flow (`flow/run.tcl`, `flow/wurrel_dig/`), then its own timing of the routed design at the slow and the fast corner with a 5% derate |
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
| `flow/` | `run.tcl`, which runs the stock OpenROAD flow, and the design folder `wurrel_dig/` with its configuration, constraints and the demux's input delays |
| `signoff/` | the configuration, the locked limits and the pending list |
| `scripts/` | the plots, `corners.tcl`, which runs the crossed corners and the doubled wire loads, `demux_delays.tcl` and `logic_sweep.py` |
| `tests/` | unit tests of the model and the measurements, the logic cases in `cases/logic/` with their generator, the planted faults' patches in `faults/`, the stand-ins |
| `doc/` | the review table, the design failures, the datasheet and the plots |

## Results

Every figure below comes from one run of `.ci/run` in a fresh clone of commit `451a6bd`
(signoff 1.6c), on the schematic netlists with 0.15 fF on every local net. Its `signoff run`
ended with `SIGNOFF PASS wurrel: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`.
All 30 specification items passed, as did the 2 lock items and the 3 planted faults that CI
runs, and no item failed or stayed open. Every bench printed the same figures, line for line, as
in the run of the parent commit `b4dd9af`, whose CI also ran the planted layout fault.

Each figure says where it comes from: the schematic (ngspice on the blocks), the model (the
link model on the same run's block simulations), the RTL (the logic under Verilator or Icarus)
or the layout (the logic through the stock OpenROAD flow, timed on the routed design with its
extracted parasitics). The logic and flow benches simulate no die corner, so their figures stand
in the tt column, and the flow times its own slow and fast corners. The lane ran on mismatch
seed 1, trained on the model of that sample, simulated 200 bits at each corner and compared 128
of them on the words that `wurrel_dig` assembled, which proves no error rate.

| Row | Source | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| PRBS-7 bit errors with both aggressors, mismatch seed 1 (lane) | schematic, RTL words | 0 | 0 | 0 | 0 |
| Bits compared (lane) | schematic | at least 127 | 128 | 128 | 128 |
| Eye height at the summer output, each half-rate path (lane) | schematic | at least 50 mV at ss | 226 mV | 151 mV | 169 mV |
| Eye width at the summer output (lane, stretch) | schematic | at least 0.35 UI at ss | 0.91 UI | 0.89 UI | 0.88 UI |
| Energy of all seven blocks (lane) | schematic | at most 1.2 pJ/bit at tt | 0.201 pJ/bit | 0.150 pJ/bit | 0.275 pJ/bit |
| Model eye against the lane's (lane) | model against schematic | at most 20% | 2.6% | 1.7% | 13.0% |
| Residual offset after trim, worst of 20 seeds and 3 slicers (offset) | schematic, model trims | at most 10 mV | 8.2 mV | 7.0 mV | 6.8 mV |
| Mismatch samples (offset) | schematic | at least 20 | 20 | 20 | 20 |
| Path offset sigma before trim, larger of the start and trained codes (offset, printed) | schematic | none | 43.6 mV | 38.2 mV | 45.1 mV |
| Systematic offset at the summer output with the input at rest, even, odd, error (model, printed) | schematic | none | 0.01, 0.01, 0.01 mV | 0.10, 0.11, 0.10 mV | 0.00, 0.00, 0.00 mV |
| Training time to converged (model) | model, RTL | at most 100 us | 18.5 us | 18.1 us | 18.8 us |
| Peak-distortion margin at the trained codes, worst crosstalk (model, stretch) | model | at least 20 mV | 75.5 mV | 35.2 mV | 59.3 mV |
| CTLE boost, top code (ac) | schematic | at least 11 dB at ss | 14.85 dB | 14.08 dB | 14.37 dB |
| CTLE boost, top code, ss with R and C 20% low (ac) | schematic | at least 11 dB | | 12.05 dB | |
| CTLE boost, bottom code (ac) | schematic | at most 4 dB at ss | 0.24 dB | 0.75 dB | 0.04 dB |
| Least boost step from one code to the next (ac) | schematic | at least 0 dB | 0.62 dB | 0.59 dB (0.51 dB with R and C 20% low) | 0.56 dB |
| Return loss to 6 GHz, pads included (ac) | schematic | at most -10 dB | -14.07 dB | -12.69 dB | -13.63 dB |
| Channel loss at 6 GHz (ac) | channel model | 16 to 16.5 dB | 16.24 dB | | |
| Far-end crosstalk under the through path (ac) | channel model | 24.5 to 25 dB | 24.75 dB each | | |
| Demux clock-to-data delay after the falling edge of `clk_1g5`, least to greatest (demux) | schematic | inside the flow's input delays | 10.31 to 14.00 ps | 15.53 to 19.00 ps | 7.19 to 10.68 ps |
| Least delay less the flow's minimum input delay of 7.1 ps (demux) | schematic | at least 0 ps | 3.21 ps | 8.43 ps | 0.09 ps |
| Flow's maximum input delay of 19.0 ps less the greatest delay (demux) | schematic | at least 0 ps | 5.00 ps | 0.00 ps | 8.32 ps |
| Logic cases (logic) | RTL | at least 4 | 33 | | |
| Checks made in those cases (logic, printed) | RTL | none | 711 | | |
| Failed checks (logic) | RTL | 0 | 0 | | |
| Cases beyond the trim range that end in a flagged time-out (logic) | RTL | at least 1 | 3 | | |
| Output bits unknown after reset (logic, Icarus) | RTL | 0 | 0 | | |
| Detailed-route violations (flow) | layout | 0 | 0 | | |
| Derate, early and late (flow) | layout | at least 5% | 5% | | |
| Period timed for `clk_1g5` (flow) | layout | at most 0.6667 ns | 0.666667 ns | | |
| Period timed for `clk_word` (flow) | layout | at most 2.6667 ns | 2.666668 ns | | |
| Worst setup slack, slow corner (flow) | layout | at least 0 ns | 0.0487 ns | | |
| Worst hold slack, slow corner (flow) | layout | at least 0 ns | 0.0593 ns | | |
| Worst setup slack, fast corner (flow) | layout | at least 0 ns | 0.3265 ns | | |
| Worst hold slack, fast corner (flow) | layout | at least 0 ns | 0.0261 ns | | |

The flow's input delays in `flow/wurrel_dig/demux_delays.sdc` were written by `make demux-delays`
from the demux bench's own figures, rounded outward to 0.1 ps, so the margin is near zero at ss
and ff by construction. The two demux rows fail as soon as the demux moves outside the delays
that the flow was timed with.

The lane ran on the codes and trims that the logic and its firmware found on the model of its
mismatch sample. The model bench's own training, without mismatch, and the model's peak-distortion
search are printed beside them as a check of where the loops should land.

| Lane setting | Source | tt | ss | ff |
|---|---|---|---|---|
| Trained boost, tap, level, seed 1 (lane) | model, RTL | 10, 8, 31 | 12, 9, 23 | 13, 1, 27 |
| Trained trims, even, odd, error, seed 1 (lane) | model, RTL | -3, -20, -2 | -3, -19, 0 | -3, -23, -2 |
| Seed 1's path offsets at code 15, even, odd, error (lane) | schematic | -21.5, -125.1, -7.6 mV | -18.2, -106.3, -2.1 mV | -20.0, -129.7, -11.7 mV |
| Trained boost, tap, level, no mismatch (model) | model, RTL | 10, 8, 31 | 12, 9, 23 | 12, 1, 28 |
| Search's boost, tap, level (model) | model | 7, 14, 33 | 12, 9, 23 | 10, 5, 31 |
| Share of err ones at the trained level (model) | model, RTL | 0.57 | 0.52 | 0.50 |
| Main cursor at the summer output, t* (model) | model | 166 mV | 123 mV | 135 mV |
| Front end's large-signal limit V_L (model, pulse run) | schematic | 299 mV | 204 mV | 479 mV |
| Aggressor delays, worst for the lane's pattern (lane) | model | 44.3, 44.3 ps | 40.4, 41.7 ps | 39.1, 40.4 ps |
| Model eye on the lane's own bits (lane) | model | 232 mV | 154 mV | 191 mV |
| Clock pin to the slicer's sampling instant (lane) | schematic | 24.7 ps | 33.2 ps | 19.2 ps |
| Direct tap loop, clock edge to 90% of the tap step (lane) | schematic | 61.2 ps | 77.7 ps | 53.7 ps |
| Slicer kickback at 150 mV of input (model) | schematic | 9.4 mV | 8.9 mV | 3.3 mV |

`doc/eye_ss.png` and `doc/eye_tt.png` are the lane's eyes at ss and tt from the run of `451a6bd`
above, each half-rate path drawn about its own eye centre (`scripts/plot_eye.py`).
`doc/bathtub_ss.png` is the model's margin scan and estimated bathtub at ss from the same run's
model bench, with 1.5 mV of noise and 1.0 ps rms of jitter (`scripts/plot_bathtub.py`), and
`doc/training_tt.png` the training at tt from the same run (`scripts/plot_training.py`).
`doc/layout.png` is the routed logic from the same run's flow bench (`scripts/plot_layout.py`).
`doc/channel.png` is the channel's loss (`scripts/plot_channel.py`, from
`bench/decks/channel_ac.sp`), which the same run's ac bench at tt draws unchanged. The datasheet
is `doc/datasheet.rst`. Its crossed corners and doubled wire loads come from `make crossed` and
`make wire2`, whose full tables are `doc/crossed.rst` and `doc/wire2.rst`.

### Release run

`signoff run signoff/wurrel.toml --release` ran once, in a clean clone of `451a6bd`, while
`make crossed` and `make wire2` shared the cores. It ended
`SIGNOFF PASS wurrel: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`:
all 30 specification items, the 2 lock items and all 4 planted faults passed, the layout fault
`flow_derate_swapped`, which CI leaves to this run, included. Nothing was open. It took 45.4
minutes of wall time and 205.7 CPU minutes. The rows of `signoff/pending` are the project's own
keys with no colon (misses at crossings, at doubled wire loads and of the plan's own targets),
which no signoff item covers.

## CPU ledger

CI must finish within 30 minutes on 8 cores and within 180 CPU minutes, so that a 2-core
machine still finishes inside CI's 120 minutes. Every bench prints `cpu_minutes`, its own and
its children's user and system time. The figures below come from two runs of `.ci/run` in a
fresh clone. The run of `451a6bd` named above is CI as it now runs, with three planted faults.
The run of its parent `b4dd9af` also ran the planted layout fault `flow_derate_swapped`, and its
benches printed the same figures. Both runs exceeded the budget: `451a6bd` took 30.7 minutes of
wall time against 30 (and 172.2 CPU minutes, within 180), and `b4dd9af` took 37.2 minutes and
206.6 CPU minutes against 30 and 180. Sampled once a minute, the machine showed no busy process
outside the run of `451a6bd` but a few seconds of plotting. The load during the run of
`b4dd9af` was not recorded.

| Bench | Run | tt | ss | ss, R and C 20% low | ff |
|---|---|---|---|---|---|
| ac | `451a6bd` | 0.10 | 0.10 | 0.10 | 0.09 |
| ac | `b4dd9af` | 0.06 | 0.05 | 0.05 | 0.06 |
| model | `451a6bd` | 4.72 | 4.00 | | 4.90 |
| model | `b4dd9af` | 4.11 | 3.53 | | 4.85 |
| offset | `451a6bd` | 13.62 | 12.95 | | 12.86 |
| offset | `b4dd9af` | 13.11 | 12.41 | | 12.14 |
| demux | `451a6bd` | 0.93 | 0.77 | | 0.85 |
| demux | `b4dd9af` | 0.82 | 0.77 | | 0.68 |
| lane | `451a6bd` | 18.32 | 18.39 | | 18.65 |
| lane | `b4dd9af` | 18.03 | 17.99 | | 18.36 |
| logic (no corner) | `451a6bd` | 0.04 | | | |
| logic (no corner) | `b4dd9af` | 0.05 | | | |
| flow (no corner) | `451a6bd` | 41.93 | | | |
| flow (no corner) | `b4dd9af` | 43.67 | | | |
| fault `ctle_cap_decimal_point` (ac) | `451a6bd` | | | 0.11 | |
| fault `ctle_cap_decimal_point` (ac) | `b4dd9af` | | | 0.12 | |
| fault `summer_pair_flavour` (model) | `451a6bd` | 5.03 | 3.91 | | 4.73 |
| fault `summer_pair_flavour` (model) | `b4dd9af` | 4.23 | 3.31 | | 3.53 |
| fault `trim_end_not_failed` (logic, no corner) | `451a6bd` | 0.07 | | | |
| fault `trim_end_not_failed` (logic, no corner) | `b4dd9af` | 0.07 | | | |
| fault `flow_derate_swapped` (flow, no corner) | `451a6bd` | not run | | | |
| fault `flow_derate_swapped` (flow, no corner) | `b4dd9af` | 39.99 | | | |

| Total | `451a6bd` | `b4dd9af` |
|---|---|---|
| Benches, CPU minutes | 153.3 | 150.7 |
| Planted faults' reruns, CPU minutes | 13.9 | 51.3 |
| Whole run, CPU minutes (`/usr/bin/time`, user and system) | 172.2 | 206.6 |
| Whole run, wall minutes (`/usr/bin/time`) | 30.7 | 37.2 |
| signoff's spec check, wall seconds | 1308 | 1280 |
| signoff's faults check, wall seconds | 377 | 827 |

A planted fault reruns only its own row's bench, at that row's corners. `trim_end_not_failed`
also rebuilds the logic with `make logic` before its run. Its build log gives no CPU time, and
the times of its log files put that build at 24 s of wall time in the run of `451a6bd` and 26 s
in that of `b4dd9af`. The rest of each whole run, 5.1 and 4.6 CPU minutes, is the build of the
logic, the Python environment, the 494 unit tests (94 s and 76 s of wall time), that rebuild and
signoff's own work.

The flow bench is the largest single run, 41.9 CPU minutes against the 5 that the bench table of
the Wurrel receiver architecture (Benches and sign-off) aimed at, and detailed routing alone
took 511 s of the flow's 964 s (its `flow.log` in the run of `451a6bd`). Its planted fault
reruns the whole flow, which cost the run of `b4dd9af` another 40.0 CPU minutes and 822 s of its
827 s of fault checks.

The lane repeats the model bench's block runs, the pulse check and the training, adds the
mismatch sample's path offsets and trim gains, and runs its tap loop and clock-to-sample search
at once before its 200-bit transient. The offset bench spends most of its time on one transient
round a sample for each slicer's own threshold and trim gain, and one for the residual.

Outside CI, `make crossed` and `make wire2` ran on `451a6bd` in a clean clone of it. Their 12
and 9 runs took 56.8 and 52.9 CPU minutes (the sums of their own records), the longest single
run being a lane of 19.0 and 29.2 minutes. They shared the cores with each other and with
`signoff run --release`, so these figures overstate their cost alone. The two runs of `make
wire2` at ss stopped in the slicer-step search, as listed in `signoff/pending`.
