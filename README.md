# Lufbal

Lufbal is a 2.45 GHz on-off-keying wake-up receiver IP for SKY130. It
recovers a 200 kb/s wake pattern at -32 dBm from a single-ended 50 ohm input
within 11 uA from 1.62 to 1.98 V, over -40 to 85 C, so that a sensor node's
main radio can stay off between events. An on-chip lumped-element Marchand
balun drives a cross-coupled subthreshold NMOS envelope detector, whose
output is filtered and amplified by a two-stage gm-C low-pass and decided by
a clocked comparator against a trimmed threshold. A SystemVerilog sequencer
trims that threshold to 4 mV above the idle level at power-up and at sort.

```
             coils (Q = 10 model, off the core)
RF_IN --50 ohm-- balun --rf_p/rf_n-- detector --det_p/det_n-- filter --out_p/out_n--+-- comparator -- DOUT
                  ret: gate bias     tie (RF shunt)   26 dB, 150 kHz                |        ^ ref_p/ref_n
                                                                 testmux -- ATEST <-+       dac <-- sequencer (SV)
             bias: beta multiplier, start-up, PTAT block currents, compensated string current
```

## 1. Results

The table below is the specification table of the last sign-off run. It is
written by `doc/results.py` from that run and is not edited by hand.

<!-- results: written by doc/results.py from the last signoff run -->
<!-- end of results -->

Rows that are not met, and parts of the specification not built yet, are
listed with their reasons in `signoff/pending`.

## 2. Use

Two commands do all set-up on a fresh machine of this project's kind:

| Command | What it does |
|---|---|
| `make receive` | Installs the Python test packages, compiles the sequencer for co-simulation and runs the receive bench at the typical corner |
| `make test` | The same set-up, then the tests of the project's own measurements |

`make bench BENCH=NAME CORNER=slow_cold` runs any bench at one corner, and
`make signoff` runs the whole sign-off.

The project needs these tools, which the machine provides:

| Tool | Use |
|---|---|
| `signoff` | The sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | Every bench, with the sequencer co-simulated |
| Icarus Verilog 13 | Compiles the sequencer for d_cosim |
| Python 3.11 with pytest | Command benches and their tests |

## 3. Files

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file: coils, balun, detector, filter, comparator, dac, bias, testmux, and the top level `lufbal.spice` |
| `rtl/` | The trim sequencer |
| `benches/` | ngspice decks and the command benches (trim search, loop gain) |
| `signoff/` | The sign-off configuration, the copy of the locked limits, and `pending` |
| `doc/` | Design review, design notes and the results writer |
| `tests/` | Tests of the project's own measurements |

## 4. Bench times

One run of each bench at tt, as `make bench BENCH=NAME`, took the CPU times
below on this project's machine.

| Bench | Time at tt |
|---|---|
