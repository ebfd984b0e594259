* ============================================================================
* filter.spice     Two-stage fully differential gm-C low-pass
* ============================================================================
* Each stage is an input transconductor loaded by a second one wired as a
* resistor, so its gain is the ratio of the two tail currents (4.5) and its
* pole sits at the load's gm over the output capacitance. Both transconductors
* run in weak inversion from a PTAT current, which keeps gm, and so the pole,
* flat over temperature. A PMOS pair against vcm on each output sets the
* output common mode through the NMOS sinks. Signal devices are low-threshold
* PMOS, since a standard PMOS gate at 0.45 V leaves its tail no headroom at
* 1.62 V and -40 C.

.subckt filter det_p det_n out_p out_n vcm ibias vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmpb     ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4 ad=0.73 as=0.73 pd=6.32 ps=6.32  $ reference, four 1 um fingers at 0.125 uA each

* ============================================================================
* Stage 1
* ============================================================================
* Input pair and its tail
xmt1     tail1  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=18 l=4 nf=18 ad=2.76 as=2.76 pd=28.44 ps=28.44  $ 2.25 uA tail, fingers match the reference
xmi1a    mid_n  det_p  tail1  vdd  sky130_fd_pr__pfet_01v8_lvt w=60 l=3.5 nf=6 ad=7.54 as=10.1 pd=65.2 ps=87.0  $ 210 um2 for flicker noise
xmi1b    mid_p  det_n  tail1  vdd  sky130_fd_pr__pfet_01v8_lvt w=60 l=3.5 nf=6 ad=7.54 as=10.1 pd=65.2 ps=87.0  $ as xmi1a

* Load transconductor, tail sets the gain
xml1     load1  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4 ad=0.73 as=0.73 pd=6.32 ps=6.32  $ 0.5 uA, gain 2.25/0.5
xml1a    mid_p  mid_p  load1  vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=2 nf=1 ad=2.32 as=2.32 pd=16.6  ps=16.6    $ weak inversion at 0.25 uA
xml1b    mid_n  mid_n  load1  vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=2 nf=1 ad=2.32 as=2.32 pd=16.6  ps=16.6    $ as xml1a

* Sinks
xmn1a    mid_p  cmfb1  vss    vss  sky130_fd_pr__nfet_01v8 w=11 l=4 nf=11 ad=1.74 as=1.74 pd=17.96 ps=17.96  $ 1.375 uA, eleven diode fingers
xmn1b    mid_n  cmfb1  vss    vss  sky130_fd_pr__nfet_01v8 w=11 l=4 nf=11 ad=1.74 as=1.74 pd=17.96 ps=17.96  $ as xmn1a

* Common-mode loop
xmc1t1   ctail1 ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.16 ps=2.16  $ 0.125 uA
xmc1a    vss    mid_p  ctail1 vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ senses the output
xmc1b    cmfb1  vcm    ctail1 vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ against vcm
xmc1t2   ctail2 ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.16 ps=2.16  $ 0.125 uA
xmc1c    vss    mid_n  ctail2 vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ senses the output
xmc1d    cmfb1  vcm    ctail2 vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ against vcm
xmd1     cmfb1  cmfb1  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.16 ps=2.16  $ mirror diode, 0.125 uA

* Pole capacitors
xcf1p    mid_p  vss          sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                        $ 3.2 pF sets the first pole
xcf1n    mid_n  vss          sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                        $ as xcf1p

* ============================================================================
* Stage 2
* ============================================================================
* Input pair and its tail
xmt2     tail2  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=4 nf=10 ad=1.60 as=1.60 pd=15.80 ps=15.80  $ 1.25 uA tail
xmi2a    out_n  mid_p  tail2  vdd  sky130_fd_pr__pfet_01v8_lvt w=30 l=2 nf=3 ad=5.80 as=5.80 pd=45.8 ps=45.8    $ weak inversion, noise follows stage 1 gain
xmi2b    out_p  mid_n  tail2  vdd  sky130_fd_pr__pfet_01v8_lvt w=30 l=2 nf=3 ad=5.80 as=5.80 pd=45.8 ps=45.8    $ as xmi2a

* Load transconductor
xml2     load2  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=2 ad=0.44 as=0.44 pd=3.16 ps=3.16  $ 0.25 uA, gain 1.25/0.25
xml2a    out_p  out_p  load2  vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ weak inversion at 0.125 uA
xml2b    out_n  out_n  load2  vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ as xml2a

* Sinks
xmn2a    out_p  cmfb2  vss    vss  sky130_fd_pr__nfet_01v8 w=6 l=4 nf=6 ad=1.02 as=1.02 pd=9.48 ps=9.48  $ 0.75 uA, six diode fingers
xmn2b    out_n  cmfb2  vss    vss  sky130_fd_pr__nfet_01v8 w=6 l=4 nf=6 ad=1.02 as=1.02 pd=9.48 ps=9.48  $ as xmn2a

* Common-mode loop
xmc2t1   ctail3 ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.16 ps=2.16  $ 0.125 uA
xmc2a    vss    out_p  ctail3 vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ senses the output
xmc2b    cmfb2  vcm    ctail3 vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ against vcm
xmc2t2   ctail4 ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.16 ps=2.16  $ 0.125 uA
xmc2c    vss    out_n  ctail4 vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ senses the output
xmc2d    cmfb2  vcm    ctail4 vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58    $ against vcm
xmd2     cmfb2  cmfb2  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.16 ps=2.16  $ mirror diode, 0.125 uA

* Pole capacitors
xcf2p    out_p  vss          sky130_fd_pr__cap_mim_m3_1 w=28 l=28                                        $ 1.6 pF sets the second pole
xcf2n    out_n  vss          sky130_fd_pr__cap_mim_m3_1 w=28 l=28                                        $ as xcf2p

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cw_mid_p mid_p  vss    10f                                                                               $ estimate
cw_mid_n mid_n  vss    10f                                                                               $ estimate
cw_out_p out_p  vss    20f                                                                               $ estimate, to comparator and testmux
cw_out_n out_n  vss    20f                                                                               $ estimate
.ends filter
