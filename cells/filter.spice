* ============================================================================
* filter.spice     Two-stage fully differential low-pass, 26 dB
* ============================================================================
* Each stage is a weak-inversion PMOS pair into high_po load resistors, with
* a capacitor setting its pole. The loads are linear and the second pair is
* degenerated, so gain and poles hold over the output offset. No current
* source or sink drives a signal node on its own: every tail and the only
* sink sit on nodes that carry common mode alone, so their noise cancels.
* Signal devices are low-threshold PMOS, because the detector's output sits
* near 0.45 V at fast_hot.

.subckt filter det_p det_n out_p out_n vcm ibias vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* A pair's gm is its current over n UT, and n of the low-threshold PMOS is
* some 10 to 15% higher at slow_cold than at tt. The tails therefore copy a
* degenerated device that puts n UT ln 32 across xrw, which roughly halves
* the gain's fall at slow_cold. Tails are standard PMOS units, because
* weak-inversion low-threshold mirrors did not hold their finger ratio over
* the corners.
xmpb     ibias    ibias    vdd      vdd     sky130_fd_pr__pfet_01v8_lvt w=16   l=1    nf=8   ad=2.32 as=2.9  pd=18.6  ps=23.2    $ reference diode, weak inversion at 0.5 uA
xmw      wide     ibias    wsource  wsource sky130_fd_pr__pfet_01v8_lvt w=128  l=1    nf=64  ad=18.6 as=18.8 pd=148   ps=151     $ eight times the diode's fingers at a quarter of its current
xrw      wsource  vdd      vss              sky130_fd_pr__res_high_po   w=0.35 l=1520                                            $ 1.52 MOhm sets 0.125 uA
xmwn     wide     wide     vss      vss     sky130_fd_pr__nfet_01v8     w=2    l=16   nf=1   ad=0.58 as=0.58 pd=4.58  ps=4.58    $ 32 um2, so the copy matches
xmwm     pgate    wide     vss      vss     sky130_fd_pr__nfet_01v8     w=2    l=16   nf=1   ad=0.58 as=0.58 pd=4.58  ps=4.58    $ copies xmwn
xmwp     pgate    pgate    vdd      vdd     sky130_fd_pr__pfet_01v8     w=2    l=8    nf=1   ad=0.58 as=0.58 pd=4.58  ps=4.58    $ unit of every tail, 16 um2 for matching

* ============================================================================
* Stage 1
* ============================================================================
* The loads return to vss, so the stage needs no common-mode loop. Its output
* common mode is the tail current times the load, about 0.46 V at 27 C.
xmt1     tail1    pgate    vdd      vdd     sky130_fd_pr__pfet_01v8     w=48   l=8    nf=24  ad=6.96 as=7.54 pd=55    ps=59.5    $ 3.0 uA, 24 units
xmi1a    mid_n    det_p    tail1    vdd     sky130_fd_pr__pfet_01v8_lvt w=1200 l=1    nf=120 ad=174  as=177  pd=1234  ps=1255    $ wide for gm, 1200 um2 against offset and flicker noise
xmi1b    mid_p    det_n    tail1    vdd     sky130_fd_pr__pfet_01v8_lvt w=1200 l=1    nf=120 ad=174  as=177  pd=1234  ps=1255    $ as xmi1a
xrl1a    mid_p    vss      vss              sky130_fd_pr__res_high_po   w=0.5  l=466                                             $ 312 kOhm, gain of 9.3 with the pair
xrl1b    mid_n    vss      vss              sky130_fd_pr__res_high_po   w=0.5  l=466                                             $ as xrl1a

* Pole capacitors, crossed so that each side sees both plates
xcf1a    mid_p    mid_n                     sky130_fd_pr__cap_mim_m3_1  w=17.2 l=17.2                                            $ 0.59 pF, floating, 2.4 pF a side with xcf1b
xcf1b    mid_n    mid_p                     sky130_fd_pr__cap_mim_m3_1  w=17.2 l=17.2                                            $ as xcf1a

* ============================================================================
* Stage 2
* ============================================================================
xmt2     tail2    pgate    vdd      vdd     sky130_fd_pr__pfet_01v8     w=12   l=8    nf=6   ad=1.74 as=2.32 pd=13.7  ps=18.3    $ 0.75 uA, six units
xrd2a    tail2    source2p vss              sky130_fd_pr__res_high_po   w=0.5  l=75                                              $ 51 kOhm, linearises the pair over the 45 mV it sees
xrd2b    tail2    source2n vss              sky130_fd_pr__res_high_po   w=0.5  l=75                                              $ as xrd2a
xmi2a    out_n    mid_p    source2p vdd     sky130_fd_pr__pfet_01v8_lvt w=40   l=2    nf=4   ad=5.8  as=8.7  pd=41.2  ps=61.7    $ weak inversion at 0.375 uA
xmi2b    out_p    mid_n    source2n vdd     sky130_fd_pr__pfet_01v8_lvt w=40   l=2    nf=4   ad=5.8  as=8.7  pd=41.2  ps=61.7    $ as xmi2a
xrl2a    out_p    common2  vss              sky130_fd_pr__res_high_po   w=0.5  l=667                                             $ 447 kOhm, gain of 2.2
xrl2b    out_n    common2  vss              sky130_fd_pr__res_high_po   w=0.5  l=667                                             $ as xrl2a
xmn2     common2  cmfb2    vss      vss     sky130_fd_pr__nfet_01v8     w=6    l=4    nf=6   ad=0.87 as=1.16 pd=7.74  ps=10.3    $ six diode fingers, 0.75 uA

* Common-mode loop
xmc2t1   ctail3   pgate    vdd      vdd     sky130_fd_pr__pfet_01v8     w=2    l=8    nf=1   ad=0.58 as=0.58 pd=4.58  ps=4.58    $ one unit
xmc2a    vss      out_p    ctail3   vdd     sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1   ad=1.16 as=1.16 pd=8.58  ps=8.58    $ senses the output
xmc2b    cmfb2    vcm      ctail3   vdd     sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1   ad=1.16 as=1.16 pd=8.58  ps=8.58    $ against vcm
xmc2t2   ctail4   pgate    vdd      vdd     sky130_fd_pr__pfet_01v8     w=2    l=8    nf=1   ad=0.58 as=0.58 pd=4.58  ps=4.58    $ one unit
xmc2c    vss      out_n    ctail4   vdd     sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1   ad=1.16 as=1.16 pd=8.58  ps=8.58    $ senses the output
xmc2d    cmfb2    vcm      ctail4   vdd     sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1   ad=1.16 as=1.16 pd=8.58  ps=8.58    $ against vcm
xmd2     cmfb2    cmfb2    vss      vss     sky130_fd_pr__nfet_01v8     w=1    l=4    nf=1   ad=0.29 as=0.29 pd=2.58  ps=2.58    $ mirror diode, 0.125 uA

* Pole capacitors
xcf2p    out_p    vss                       sky130_fd_pr__cap_mim_m3_1  w=27.5 l=27.5                                            $ 1.5 pF sets the second pole
xcf2n    out_n    vss                       sky130_fd_pr__cap_mim_m3_1  w=27.5 l=27.5                                            $ as xcf2p

.ends filter
