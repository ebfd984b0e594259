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

## 4. Interface

The analog top level `lufbal` in `cells/lufbal.spice` joins the blocks below,
and the sequencer `rtl/lufbal_sequencer.sv` sits beside it in every
testbench, co-simulated through `benches/sequencer.inc`. The ports of the
whole IP are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RF_IN | input | 2.45 GHz on-off-keyed carrier from a 50 ohm source |
| CLK | input | 1.6 MHz comparator and sequencer clock |
| RST_N | input | Asynchronous reset, active low; a trim follows 512 cycles after release |
| TEST | input | Holds the tie, routes the filter output to ATEST_P and ATEST_N, and starts a trim 16 cycles after it falls |
| DOUT | output | Comparator decision, registered on the falling clock edge |
| TRIM_DONE | output | High once the trimmed code is latched |
| TRIM_CODE[7:0] | output | Latched threshold code |
| ATEST_P, ATEST_N | analog output | Filter output in test mode |

The blocks are listed in the next table with their currents at tt and 27 C,
taken from the start-up bench's meters and the block runs named in the
design notes.

| Block | File | Function | Current |
|---|---|---|---|
| coils | `cells/coils.spice` | Coupled-coil model, Ls 3.41 nH, k 0.302, Q 10, off the core | 0 |
| balun | `cells/balun.spice` | MIM capacitors, loss-compensating shunts, 250 ohm terminations, ret bypass | 0 |
| detector | `cells/detector.spice` | Cross-coupled pair, replica pair, loads, gate bias, RF-shunt tie | 1.75 uA |
| filter | `cells/filter.spice` | Two gm-C stages with common-mode feedback, 26 dB, 146 kHz | 5.2 uA |
| comparator | `cells/comparator.spice` | Two degenerated pairs, precharged latch, output register | 1.0 uA |
| dac | `cells/dac.spice` | Folded 256-unit high_po string, 272 switches, half step | 0.5 uA |
| bias | `cells/bias.spice` | Beta multiplier, start-up, PTAT and compensated currents | 0.6 uA |
| testmux | `cells/testmux.spice` | Transmission gates to the test pins | 0 |

The sequencer's own current is not in the supply-current figure, which is
taken from the transistors alone.

## 5. Bench times

