* ============================================================================
* detector.spice     Cross-coupled subthreshold envelope detector
* ============================================================================
* Each signal device takes its gate from one balun output and its source,
* through a MIM capacitor, from the other, so its gate-source voltage carries
* the full differential swing. In weak inversion the mean drain current then
* rises by about ((1 + kappa) v / 2 UT)^2 / 4, some 5.5 times what gate drive
* alone gives, and the carrier cancels where the two drains join. The replica
* pair has no RF and sets the reference side of the output.

.subckt detector rf_p rf_n ret det_p det_n tie ibias vdd vss

* ----------------------------------------------------------------------------
* Gate bias on ret
* ----------------------------------------------------------------------------
* The diode copies a signal device and its source return, so every gate at
* ret carries ibias. The coil secondaries carry ret to the signal gates, and
* the balun's bypass with the series resistor filters the diode's noise.
xmbias   ibias  ibias  sbias  vss  sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ copy of a signal device
xrbias   sbias  vss    vss         sky130_fd_pr__res_high_po w=0.35 l=20                                   $ copy of a source return
xrret    ibias  ret    vss         sky130_fd_pr__res_high_po w=0.35 l=50                                   $ 50 kOhm, carries no DC

* ----------------------------------------------------------------------------
* Signal pair
* ----------------------------------------------------------------------------
xm1      det_n  rf_p   s1     vss  sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 10 um2 for flicker noise, weak inversion at 0.25 uA
xm2      det_n  rf_n   s2     vss  sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ as xm1
xc1      s1     rf_n        sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                          $ 0.29 pF, ten times the source node's own
xc2      s2     rf_p        sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                          $ as xc1
* Source returns stay at 20 kOhm or less: a source on a current sink would pin
* the mean current and the envelope would decay within a few tens of ns.
xrs1     s1     vss    vss         sky130_fd_pr__res_high_po w=0.35 l=20                                   $ 20 kOhm, 5 mV of IR
xrs2     s2     vss    vss         sky130_fd_pr__res_high_po w=0.35 l=20                                   $ as xrs1

* ----------------------------------------------------------------------------
* Replica pair
* ----------------------------------------------------------------------------
xm3      det_p  ret    s3     vss  sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ matches xm1
xm4      det_p  ret    s4     vss  sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ matches xm2
xrs3     s3     vss    vss         sky130_fd_pr__res_high_po w=0.35 l=20                                   $ matches xrs1
xrs4     s4     vss    vss         sky130_fd_pr__res_high_po w=0.35 l=20                                   $ matches xrs2

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Each side gets five PMOS units against its pair's four, and the diode at
* common takes the surplus, so the output common mode sits one NMOS diode up.
xmref    pref   ret    sref   vss  sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ copies ibias into the PMOS reference
xrref    sref   vss    vss         sky130_fd_pr__res_high_po w=0.35 l=20                                   $ matches xrs1
xmpr1    pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ reference diode, two units
xmpr2    pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ long channel for current noise
xmpp1    det_p  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ five units, 0.625 uA
xmpp2    det_p  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpp3    det_p  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpp4    det_p  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpp5    det_p  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn1    det_n  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ five units, 0.625 uA
xmpn2    det_n  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn3    det_n  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn4    det_n  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn5    det_n  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrlp     det_p  common vss         sky130_fd_pr__res_high_po w=0.35 l=60                                   $ 60 kOhm a side sets the conversion gain
xrln     det_n  common vss         sky130_fd_pr__res_high_po w=0.35 l=60                                   $ as xrlp
xmcm     common common vss    vss  sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ sinks the 0.25 uA surplus

* ----------------------------------------------------------------------------
* Tie
* ----------------------------------------------------------------------------
* An RF shunt, not a DC switch: both ends sit at ret, so opening it moves no
* charge onto the gates. Its off capacitance is part of the balun's output Cs.
xmtie    rf_p   tie    rf_n   vss  sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=9.4 as=9.4 pd=83.5 ps=83.5 $ low threshold, over 16 dB at slow_cold

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
cw_det_p det_p  vss    5f                                                                                $ estimate
cw_det_n det_n  vss    5f                                                                                $ estimate
cw_ret   ret    vss    10f                                                                               $ estimate
.ends detector
