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
* The diode is half a signal device over twice its source return, so every
* gate at ret draws twice ibias through a signal device. The coil
* secondaries carry ret to the signal gates, and the balun's bypass with the
* series resistor filters the diode's noise.
xmbias   ibias  ibias  sbias  vss  sky130_fd_pr__nfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ half a signal device
xrbias   sbias  vss    vss         sky130_fd_pr__res_high_po w=0.35 l=20                                   $ twice a source return
xrret    ibias  ret    vss         sky130_fd_pr__res_high_po w=0.35 l=50                                   $ 50 kOhm, carries no DC

* ----------------------------------------------------------------------------
* Signal pair
* ----------------------------------------------------------------------------
* Short and wide for weak inversion at 0.6 uA, and no larger, because more
* gate area detunes the balun and splits the source drive with the coupling
* capacitor. Flicker noise is still half of the pair's share.
xm1      det_n  rf_p   s1     vss  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ 10 um2, W/L 10 at 0.6 uA
xm2      det_n  rf_n   s2     vss  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ as xm1
xc1      s1     rf_n        sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                          $ 2 pF, source follows rf_n within 10%
xc2      s2     rf_p        sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                          $ as xc1
* Source returns stay at 20 kOhm or less: a source on a current sink would pin
* the mean current and the envelope would decay within a few tens of ns.
xrs1     s1     vss    vss         sky130_fd_pr__res_high_po w=0.35 l=10                                   $ 10 kOhm, 5 mV of IR
xrs2     s2     vss    vss         sky130_fd_pr__res_high_po w=0.35 l=10                                   $ as xrs1

* ----------------------------------------------------------------------------
* Replica pair
* ----------------------------------------------------------------------------
xm3      det_p  ret    s3     vss  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ matches xm1
xm4      det_p  ret    s4     vss  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ matches xm2
xrs3     s3     vss    vss         sky130_fd_pr__res_high_po w=0.35 l=10                                   $ matches xrs1
xrs4     s4     vss    vss         sky130_fd_pr__res_high_po w=0.35 l=10                                   $ matches xrs2

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Each side gets ten PMOS units against its pair's eight, and the diode at
* common takes the surplus, so the output common mode sits one NMOS diode up.
* With nine units the surplus fell to 1% at slow_cold, because a 10 um
* device carries 2.1 times a 5 um one. The units run in strong inversion,
* which gives them a quarter of a weak-inversion device's current noise.
xmref    pref   ret    sref   vss  sky130_fd_pr__nfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ copies ibias into the PMOS reference
xrref    sref   vss    vss         sky130_fd_pr__res_high_po w=0.35 l=20                                   $ matches xrbias
xmpr1    pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ reference diode, two units
xmpr2    pref   pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ long and narrow, 0.18 V of saturation
xmpp1    det_p  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ ten units, 1.5 uA
xmpp2    det_p  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp3    det_p  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp4    det_p  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp5    det_p  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp6    det_p  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp7    det_p  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp8    det_p  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp9    det_p  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp10   det_p  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn1    det_n  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ ten units, 1.5 uA
xmpn2    det_n  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn3    det_n  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn4    det_n  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn5    det_n  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn6    det_n  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn7    det_n  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn8    det_n  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn9    det_n  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn10   det_n  pref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrlp     det_p  common vss         sky130_fd_pr__res_high_po w=0.35 l=15                                     $ 15 kOhm a side trades rise for noise
xrln     det_n  common vss         sky130_fd_pr__res_high_po w=0.35 l=15                                     $ as xrlp
xmcm     common common vss    vss  sky130_fd_pr__nfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ sinks the 0.6 uA surplus

* ----------------------------------------------------------------------------
* Tie
* ----------------------------------------------------------------------------
* An RF shunt, not a DC switch: both ends sit at ret, so opening it moves no
* charge onto the gates. Its off capacitance is part of the balun's output Cs.
xmtie    rf_p   tie    rf_n   vss  sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=9.4 as=9.4 pd=83.5 ps=83.5 $ low threshold, over 16 dB at slow_cold

.ends detector
