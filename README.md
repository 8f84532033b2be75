# Wurrel

Wurrel is the receive end of a 12 Gb/s NRZ lane on the ASAP7 predictive FinFET kit at 0.7 V.
Six transistor blocks and their clock buffer take the signal from the pads to eight bits at
1.5 GHz: a 50 ohm termination, a two-stage CTLE whose one boost code moves Rs and Cs together
so that its zero holds, two half-rate current-mode summers with a direct first DFE tap from the
opposite latch, StrongARM slicers with SR latches, an error slicer and a 1:4 demux.

```
channel (3 coupled pairs) -> pads -> rx_term -> rx_ctle -> rx_summer even -> rx_slicer even --+-> rx_demux -> d[7:0], err, clk_1g5
                                                  |            ^  tap      -> rx_errslicer   |
                                                  +-> rx_summer odd  -> rx_slicer odd -------+
                                                               ^___ tap from the opposite latch
bench clocks 6 GHz -> rx_clkbuf -> ck_e, ck_o, ck_x, ck_d
```

## Use

| Command | What it does |
|---|---|
| `make lane` | the whole transistor lane at the typical corner, through `signoff sim` |
| `make test` | builds the Python environment, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

The project needs the `signoff` command of the chip machine, with ngspice 45 and the ASAP7
models under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that every miss is listed in `signoff/pending`, which is the one list of
unmet figures and unbuilt parts.
