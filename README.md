# Lufbal

Lufbal is a 2.45 GHz on-off-keying wake-up receiver IP for SKY130. It
recovers a 200 kb/s wake pattern at -32 dBm from a single-ended 50 ohm input,
from 1.62 to 1.98 V and -40 to 85 C, so that a sensor node's main radio can
stay off between events. It draws at most 11 uA at 1.8 V and 27 C on typical
transistors, and more at 85 C, because its bias currents rise with
temperature. An on-chip lumped-element Marchand balun drives a
cross-coupled subthreshold NMOS envelope detector, whose output is filtered
and amplified by a two-stage low-pass of subthreshold transconductors with
resistor loads, and decided by a clocked comparator against a trimmed
threshold. A SystemVerilog sequencer trims that threshold to 4 mV above the
idle level at power-up and at sort. The code is held until the next trim,
and over mismatch some parts trimmed at 27 C missed the 1.5 mV threshold
error at -40 and 85 C, and one trimmed at 1.8 V missed it at 1.98 V, as
listed in `signoff/pending`.

```
             coils (Q = 10 model, off the core)
RF_IN --50 ohm-- balun --rf_p/rf_n-- detector --det_p/det_n-- filter --out_p/out_n--+-- comparator -- DOUT
                  ret: gate bias     tie (RF shunt)   26 dB, 150 kHz                |        ^ ref_p/ref_n
                                                                 testmux -- ATEST <-+       dac <-- sequencer (SV)
             bias: beta multiplier, start-up, PTAT block currents, compensated string current
```

## 1. Results

The tables below are the specification table of the last sign-off run, the
project cases and the drawn blocks' own verdicts. They are written by
`doc/results.py` from those runs and are not edited by hand.

<!-- results: written by doc/results.py from the last signoff run -->

From `signoff run signoff/lufbal.toml` on 2026-12-27 13:09 UTC, at commit bc0dbb4, verdict OPEN. The balun, DAC, detector, filter and comparator are simulated from their extracted layouts, the filter's with its fingers merged back into the schematic's devices by `layout/merge.py`. The bias block and the test multiplexer are simulated from their schematics, which signoff's status column reports as 'on the schematic' for every row, and the coils are a model off the core. The Netlist column says what each figure comes from. The noise figures are `.noise` estimates, and the comparator's offset comes from operating points.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Trim, then silence decides 0 and a 3 us burst at -32 dBm decides 1 (schematic, typical) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted core |
| Trim, then silence decides 0 and a 3 us burst at -32 dBm decides 1 (schematic) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | extracted core |
| Filter output rise over a 3 us burst at -32 dBm (schematic) | at least 8 | 9.8803 | mV | slow_cold | 9.8803 | 10.973 | met on the schematic | extracted core |
| Total supply current, receiving, from a transient (transistors) | at most 11 | 10.323 | uA | tt | 10.323 | 10.323 | met on the schematic | extracted core |
| Balun amplitude imbalance at 2.45 GHz, detector load, capacitor mismatch | at most 0.5 | 0.15847 | dB | tt sample 12 | 0.00088764 | 0.15847 | met on the schematic | extracted core |
| Balun phase imbalance from 180 deg at 2.45 GHz, detector load, capacitor mismatch | at most 5 | 1.1185 | deg | fast_hot sample 12 | 0.00053529 | 1.1185 | met on the schematic | extracted core |
| Input S11 at 2.45 GHz, 50 ohm source (extracted core once drawn) | at most -8 | -15.494 | dB | fast_hot | -20.047 | -15.494 | met on the schematic | extracted core |
| Input S11 at 2.45 GHz, stretch goal | at most -12 | -15.494 | dB | fast_hot | -20.047 | -15.494 | met on the schematic (stretch) | extracted core |
| Magnitude of trimmed threshold less idle level less 4 mV, at the comparator input (schematic) | at most 1.5 | 0.7656 | mV | slow_cold sample 4 | 0.0156 | 0.7656 | met on the schematic | extracted core |
| Magnitude of sequencer code less swept best code | at most 1 | 1 | steps | tt sample 18 | 0 | 1 | met on the schematic | extracted core |
| Noise at the comparator input, 1 kHz to 10 MHz, 85 C (.noise estimate) | at most 0.5 | 0.4594 | mV | fast_hot temp=85 | 0.41136 | 0.4594 | met on the schematic | extracted core |
| Least phase margin over every feedback loop in the receiver | at least 45 | 69.42 | deg | fast_hot | 69.42 | 70.93 | met on the schematic | extracted core |
| Supply ramp to every bias current within 10% of its final value | at most 50 | 19.975 | us | slow_cold | 9.45 | 19.975 | met on the schematic | extracted core |
| 12-bit patterns recovered of 1000 at -32 dBm (model, this corner's block parameters) | at least 99 | 100 | % | tt | 100 | 100 | met on the schematic | model |
| Least input power with 99% of patterns recovered (model), stretch goal | at most -35 | -34.5 | dBm | fast_hot | -36 | -34.5 | missed on the schematic (stretch) | model |
| Model detector output at -32 dBm against transistors, magnitude | at most 15 | 0.161 | % | tt | 0.03 | 0.161 | met on the schematic | model |
| Self-checking sequencer bench failures against its reference model (Icarus) | at most 0 |  |  |  |  |  | not measured | RTL |
| Unknown outputs after reset (Icarus) | at most 0 |  |  |  |  |  | not measured | RTL |
| Routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met | flow |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.9938 | ns | tt | 0.9938 | 0.9938 | met | flow |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.3068 | ns | tt | 0.3068 | 0.3068 | met | flow |
| Project case: 12-bit patterns recovered of 1000 at -32 dBm on the worst threshold of 200 trims with noise (model) | at least 99 | 100 | % | tt | 100 | 100 | met on the schematic | model |
| Project case: largest threshold error of 200 trims with filter and comparator noise, less idle and 4 mV (model) | at most 1.5 | 1.069 | mV | fast_hot | 1.002 | 1.069 | met on the schematic | model |
| Project case: patterns recovered at -32 dBm at -40 and 85 C with the code trimmed at 27 C, the lesser (model) | at least 99 | 100 | % | tt | 100 | 100 | met on the schematic | model |
| Project case: patterns recovered at -32 dBm at -40 and 85 C after a retrim there, the lesser (model) | at least 99 | 100 | % | tt | 100 | 100 | met on the schematic | model |
| Project row: the sequencer's supply current while receiving, the flow's estimate at tt | at most 0.7 | 0.2689 | uA | tt | 0.2689 | 0.2689 | met | flow |
| Filter small-signal gain change over plus and minus 100 mV of output offset (schematic) | at most 15 | 9.2687 | % | slow_cold | 4.3994 | 9.2687 | met on the schematic | extracted core |
| Filter pole shift over plus and minus 100 mV of output offset, either pole (schematic) | at most 15 | 0.43371 | % | fast_hot | 0.27804 | 0.43371 | met on the schematic | extracted core |
| Comparator's own decision noise: preamplifier output from the comparator's and DAC's devices, 1 kHz to 10 MHz, 85 C, referred to its input by its gain (.noise estimate) | at most 0.3 | 0.28116 | mV | fast_hot temp=85 | 0.27638 | 0.28116 | met on the schematic | extracted core |
| Comparator input offset at code 128 with the tie on, from its copies' balance, sigma over 20 samples | at most 5 | 2.6202 | mV | tt, sigma of 20 samples | 2.6202 | 2.6202 | met on the schematic | extracted core |

The project cases, from `signoff run signoff/cases.toml` on 2026-12-27 13:00 UTC, verdict PASS, use the same drawn blocks as the receiver. Their limits are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Project case: burst rise at -32 dBm over 3 us with a detector offset held for +90 mV idle at the filter output | at least 8 | 8.9907 | mV | slow_cold side=1 | 8.9907 | 8.9907 | met on the schematic | extracted core |
| Project case: burst rise at -32 dBm over 3 us with a detector offset held for -90 mV idle at the filter output | at least 8 | 9.0787 | mV | slow_cold side=-1 | 9.0787 | 9.0787 | met on the schematic | extracted core |
| Project case: code of a power-up trim from a supply ramp less the TEST trim's code | at most 1 | 0 | steps | slow_cold | 0 | 0 | met on the schematic | extracted core |
| Project case: with the tie on, a 3 us burst at -32 dBm moves the filter output by less than half a DAC step, over the burst and 1 us after it | at most 0.5 | 0.3774 | mV | slow_cold | 0.3774 | 0.3774 | met on the schematic | extracted core |
| Project case: threshold error after a trim with plus 5 mV held at the filter input (about 100 mV at its output) | at most 1.5 | 0.4844 | mV | slow_cold | 0.0156 | 0.4844 | met on the schematic | extracted core |
| Project case: threshold error after a trim with minus 5 mV held at the filter input | at most 1.5 | 0.4531 | mV | fast_hot | 0.0469 | 0.4531 | met on the schematic | extracted core |
| Project case: threshold error at 1.62 V with the code trimmed at 1.8 V, nominal sample | at most 1.5 | 0.2344 | mV | fast_hot | 0.0469 | 0.2344 | met on the schematic | extracted core |
| Project case: threshold error at 1.98 V with the code trimmed at 1.8 V, nominal sample | at most 1.5 | 0.7656 | mV | fast_hot | 0.0469 | 0.7656 | met on the schematic | extracted core |
| Project case: threshold error at -40 C with the code trimmed at 27 C, without a retrim, nominal sample | at most 1.5 | 0.0781 | mV | tt | 0.0781 | 0.0781 | met on the schematic | extracted core |
| Project case: threshold error at 85 C with the code trimmed at 27 C, without a retrim, nominal sample | at most 1.5 | 0.1094 | mV | tt | 0.1094 | 0.1094 | met on the schematic | extracted core |

Each drawn block has a sign-off of its own, with DRC, LVS, extraction and rows on the block alone. The verdicts of the same run are listed below.

| Block | Configuration | Verdict |
|---|---|---|
| balun | `signoff/balun.toml` | PASS |
| dac | `signoff/dac.toml` | OPEN |
| detector | `signoff/detector.toml` | PASS |
| filter | `signoff/filter.toml` | PASS |
| comparator | `signoff/comparator.toml` | PASS |

<!-- end of results -->

Rows that are not met, and parts of the specification not built yet, are
listed with their reasons in `signoff/pending`, which CI prints.

## 2. Use

Two commands do all set-up on a fresh machine of this project's kind.

| Command | What it does |
|---|---|
| `make receive` | Installs the Python packages, compiles the sequencer for co-simulation, draws and extracts the layouts, and runs the receive bench at the typical corner |
| `make test` | Installs the Python packages and compiles the sequencer, then runs the tests of the project's own measurements and scripts |

`make bench BENCH=NAME CORNER=slow_cold` runs any bench at one corner,
`make flow` takes the sequencer through the OpenROAD flow (section 6),
`make layout` draws the five core blocks into `build/gds/`, `make signoff`
runs the whole sign-off of the receiver, and `make crossings` runs the short
benches at the crossings of the specification's ranges, outside CI. `make
carrier-trim` runs a TEST trim under a continuous -32 dBm carrier at tt,
also outside CI, and writes its result to `doc/carrier_trim.rst`. `make
mismatch-cases` runs the supply-step and temperature cases over 8 mismatch
samples at tt, outside CI, and its figures are recorded in the design notes.

The project needs these tools, which the machine provides.

| Tool | Use |
|---|---|
| `signoff` | The sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | Every bench, with the sequencer co-simulated |
| Icarus Verilog 13 | Compiles the sequencer for d_cosim |
| OpenROAD-flow-scripts with Yosys, OpenROAD and KLayout | The sequencer's flow on sky130hd, under `$FLOW_HOME` |
| Magic, netgen, KLayout | DRC, LVS and extraction of the drawn blocks, run by `signoff` |
| Python 3.11 with pytest, gdstk and numpy | Layout scripts, the receiver model, command benches and their tests |

## 3. Files

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file: coils, balun, detector, filter, comparator, dac, bias, testmux, and `lufbal.spice` with the top level and its three parts |
| `rtl/` | The trim sequencer |
| `benches/` | ngspice decks and the command benches (trim search, loop gain, noise shares, the model's block runs) |
| `flow/` | The sequencer's OpenROAD flow script, its settings, constraints and report scripts |
| `model/` | The envelope-domain receiver model and its measurements |
| `layout/` | gdstk scripts that draw the balun, DAC, detector, filter and comparator, and the finger merge of the filter's extraction |
| `signoff/` | The receiver's sign-off configuration, the copy of the locked limits, the project cases, one configuration a drawn block, and `pending` |
| `doc/` | Design review, design notes, crossings and carrier-trim tables, layout figures and their writers |
| `tests/` | Tests of the project's own measurements and scripts, and the planted faults |

## 4. Interface

The analog top level `lufbal` in `cells/lufbal.spice` joins the bias block
and three parts, and the sequencer `rtl/lufbal_sequencer.sv` sits beside it
in every testbench, co-simulated through `benches/sequencer.inc`. The ports
of the whole IP are listed in the following table.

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

The three parts are the places where a testbench may reach between blocks,
for an offset at the filter or comparator input or a meter in a bias line.

| Part | Blocks | Joined to the next by |
|---|---|---|
| `lufbal_rf` | coils, balun, detector | det_p, det_n |
| `lufbal_channel` | filter, testmux | out_p, out_n, vcm |
| `lufbal_decide` | comparator, dac | ref_p and ref_n inside |

The blocks are listed in the next table with their design currents at tt and
27 C. The supply-current row of the results gives the whole receiver's
current from a transient.

| Block | File | Function | Design current |
|---|---|---|---|
| coils | `cells/coils.spice` | Coupled-coil model, Ls 3.41 nH, k 0.302, Q 10, off the core | 0 |
| balun | `cells/balun.spice` | MIM capacitors, loss-compensating shunts, 250 ohm terminations, ret bypass | 0 |
| detector | `cells/detector.spice` | Cross-coupled pair at 0.6 uA a device, replica pair, strong-inversion loads, gate bias, RF-shunt tie | 3.3 uA |
| filter | `cells/filter.spice` | Two resistor-loaded stages, the second with common-mode feedback, 26 dB, 145 kHz | 4.7 uA |
| comparator | `cells/comparator.spice` | Two degenerated pairs into resistor-set loads (gain about 4, pole near 1 MHz), precharged latch with neutralised copies, output register | 0.88 uA static; 1.22 uA drawn and clocked (design note 37) |
| dac | `cells/dac.spice` | Folded 256-unit high_po string, 272 switches, half step | 0.5 uA |
| bias | `cells/bias.spice` | Beta multiplier, start-up, PTAT and compensated currents | 0.9 uA |
| testmux | `cells/testmux.spice` | Transmission gates to the test pins | 0 |

The sequencer's own current is not in the supply-current figure, which is
taken from the transistors alone. The flow's estimate of it is added to that
figure in a goal of the project's own (section 6).

## 5. Bench times

The times below are wall times from the CI run of commit bc0dbb4 on a clean
clone with an empty HOME, on this project's 8-core machine, with the
receiver's configuration on five cores and the project cases and drawn
blocks on three, and no other simulation beside it. The decision and
settling rows come from the comparator's and the DAC's own configurations.
Every bench that clocks the comparator steps at most 10 ns (design note 38).

| Bench | Form | Time |
|---|---|---|
| `receive` | deck with the co-simulated sequencer, KLU | 5.6 to 5.8 min a corner |
| `trim` | command, one sample, KLU | 1.0 min median, 1.4 min at most |
| `current` | deck with the co-simulated sequencer, KLU | 46 s |
| `case_filter_offset` | deck, one burst a run, KLU | 5.5 min a run, two runs |
| `case_power_up` | command, two trim runs | 4.6 min |
| `case_tie` | deck, KLU | 3.5 min |
| other trim cases | command, one run | 1.0 to 2.2 min |
| `startup` | deck | about 40 s a corner |
| `decide` | deck, 1 ns steps | about 1 min a corner |
| `dac_settle` | deck | about 1.5 min a corner |
| `offset` | deck, operating points | about 3 s a sample |
| `noise` | deck, `.noise`, two runs | about 3 s |
| `balun`, `match` | deck, AC | under 1 s a run |
| `model` | command, block runs at three temperatures, then the model | 0.5 to 1.1 min a corner |
| `flow` | command, the stock OpenROAD flow on one thread | 2.1 min |

That CI run passed (exit 0) in 1246 s, about 21 minutes, within the 30
minutes that CI aims at: the receiver's configuration gave OPEN on the
pending rows alone, with its goal and both of its planted faults passed, the
project cases, the balun, comparator, detector and filter PASS, and the DAC
OPEN on its preamplifier-settling row. Its netlists were those of the run of
cc7ddb5, which gave the same figures in 7157 s with other runs beside it;
the benches above ran four to ten times faster than in that run. The trim's
60 samples, three cycles a bit, take most of the CPU time, then the three
receive runs and the two filter-offset runs (design note 39). `make
carrier-trim` took 2.0 hours beside other simulations, and `make crossings`
55 minutes, on earlier designs.

## 6. Sequencer flow

The sequencer is taken through the stock OpenROAD-flow-scripts flow for
sky130hd by `flow/sequencer_flow.py`, which is the `flow` bench of
`signoff/lufbal.toml` and also runs as `make flow`. The script copies the
RTL, `flow/config.mk`, the constraints `flow/sequencer.sdc` and two report
scripts into a fresh run folder (the bench's own folder under signoff, or
`build/flow`), runs the flow from Yosys synthesis to the routed layout and
KLayout's DRC, and reads its figures from the flow's reports. A failed
step, a missing report or a line that it cannot read fails the bench, and
no figure is then printed. The settings are listed in the following table.

| Setting | Value |
|---|---|
| Clock | CLK at 1.6 MHz (625 ns) |
| Gated clock | Generated, combinational, on the output of the clock gate's AND cell |
| Slow corner | ss, -40 C, 1.60 V |
| Fast corner | ff, -40 C, 1.95 V |
| Typical corner | tt, 25 C, 1.80 V, for the power estimate |
| Derate | 5%, early and late, on cells and nets |
| Hold margin of the repair | 0.1 ns |
| Core | 35% utilisation, square, 2 um margin, placement density 0.6 |
| Clock-tree buffers | clkbuf_2 |
| Threads and seed | One thread, OR_SEED = 1 |

DOUT is timed against the falling edge of CLK, on which the comparator's
register changes it. RST_N and TEST are asynchronous to CLK, so they carry a
maximum delay of 125 ns to every register and gate and no hold check
(design note 45).

The bench prints the figures below. The values are those of the CI run of
bc0dbb4, in which the bench took 2.1 minutes on one thread.

| Figure | Read from | Value |
|---|---|---|
| `flow.route_violations` | Last violation count of the detailed router, plus the nets of its antenna check and the flow's KLayout DRC count | 0 |
| `flow.slack_slow_ns` | Worst setup or hold endpoint at the slow corner, from `report_checks` of that corner in the final report stage | 0.9938 ns |
| `flow.slack_fast_ns` | The same at the fast corner | 0.3068 ns |
| `flow.logic_current_ua` | The flow's `report_power` at the typical corner, divided by 1.8 V | 0.2689 uA |

The logic current is an estimate at the clock's activity. It is OpenSTA's
vectorless power with CLK toggling at 1.6 MHz and the inputs at the tool's
default activity, in the receiving state. The gated clock is taken as
stopped there, because it runs only during a trim. During a trim the same
layout draws about 2.7 uA by the same estimate, from a separate OpenROAD
session on the bench's results and not printed by the bench. A goal of the
project's own, `receiver_current_ua`, bounds the transistors' supply current
(`current.idd_ua`) plus this estimate at 11 uA. In the CI run of bc0dbb4
the sum was 10.59 uA (10.323 and 0.2689 uA), and the goal passed.

