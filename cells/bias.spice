* ============================================================================
* bias.spice     Beta-multiplier reference with ZTAT string current
* ============================================================================
* The core runs in weak inversion with its lower device's body at vss, so
* the resistor carries UT ln 8 and the core current is PTAT. The string
* current adds a PNP emitter voltage over a second high_po resistor, which
* cancels both the PTAT slope and the resistor's own temperature coefficient
* in the DAC step. Both resistors are chains of lengths near 100 units of
* the DAC's 1.41 um high_po, so the step tracks the resistor corner.
* Mirror ratios are repeated unit devices, because the kit's current does
* not scale with width or finger count (a 5 um PMOS carries 3.3 times a
* 1 um one).

.subckt bias ibias_det ibias_flt ibias_cmp istring vdd vss

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
xmp11    leg1         pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ two 50 nA units, long for matching
xmp12    leg1         pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc1    ndiode       pcascode     leg1         vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ cascode, low Vsd for headroom
xmn1     ndiode       ndiode       vss          vss  sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ unit NMOS, weak inversion at 0.1 uA
xmp21    leg2         pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ matches xmp11 and xmp12
xmp22    leg2         pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc2    pgate        pcascode     leg2         vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ matches xmpc1
xmnc2    pgate        ncascode     nleg2        vss  sky130_fd_pr__nfet_01v8     w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ holds nleg2 near ndiode
* Bodies stay at vss, so the source drop is UT ln 8 rather than n UT ln 8.
xmn21    nleg2        ndiode       ptat         vss  sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ eight units of xmn1, K = 8
xmn22    nleg2        ndiode       ptat         vss  sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn23    nleg2        ndiode       ptat         vss  sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn24    nleg2        ndiode       ptat         vss  sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn25    nleg2        ndiode       ptat         vss  sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn26    nleg2        ndiode       ptat         vss  sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn27    nleg2        ndiode       ptat         vss  sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn28    nleg2        ndiode       ptat         vss  sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrptat1  ptat         ptat1        vss               sky130_fd_pr__res_high_po   w=1.41 l=740                                            $ 535 kOhm in all, 0.1 uA at 27 C
xrptat2  ptat1        ptat2        vss               sky130_fd_pr__res_high_po   w=1.41 l=740
xrptat3  ptat2        ptat3        vss               sky130_fd_pr__res_high_po   w=1.41 l=740
xrptat4  ptat3        vss          vss               sky130_fd_pr__res_high_po   w=1.41 l=740

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
xmnpb    pcascode     ndiode       vss          vss  sky130_fd_pr__nfet_01v8     w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ quarter unit, 25 nA
xmppb    pcascode     pcascode     vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ narrow and long, mirrors keep 0.18 V at slow_cold
xmpnb    ncascode     pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58        $ about 25 nA
xmnnb1   ncascode     ncascode     nstack       vss  sky130_fd_pr__nfet_01v8     w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ two stacked diodes, two Vgs
xmnnb2   nstack       nstack       vss          vss  sky130_fd_pr__nfet_01v8     w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The capacitor lifts kick with the supply ramp. The followers then pour
* current into ndiode and ncascode, and xmsp opens the PMOS cascodes.
* Once the core conducts, xmsd holds kick at vss and nothing flows.
xmsn     vdd          kick         ndiode       vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ weak follower, low threshold for slow_cold
xmsc     vdd          kick         ncascode     vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ same for the NMOS cascode gate
xmsp     pcascode     kick         vss          vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ opens the PMOS cascodes
xmsd     kick         ndiode       vss          vss  sky130_fd_pr__nfet_01v8     w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ outruns the ramp current of xcsu
xcsu     vdd          kick                           sky130_fd_pr__cap_mim_m3_1  w=10 l=10                                               $ 0.2 pF, ten times the kick node

* ----------------------------------------------------------------------------
* CTAT current
* ----------------------------------------------------------------------------
* xma and xmb run at the same current density, so the source of xmb sits
* one PNP emitter voltage above vss.
xmp31    follow       pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ 0.1 uA PTAT into the PNP
xmp32    follow       pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma      follow       follow       emitter      vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ deep weak inversion, headroom at slow_cold
xq       vss          vss          emitter           sky130_fd_pr__pnp_05v5_W3p40L3p40                                                   $ largest kit PNP, 0.63 V at 27 C
xmb      pctat        follow       ctat         vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58         $ 2.5 times xma, long against DIBL
xrctat1  ctat         ctat1        vss               sky130_fd_pr__res_high_po   w=1.41 l=769.2                                          $ 2.45 MOhm in all, 0.25 uA at 27 C
xrctat2  ctat1        ctat2        vss               sky130_fd_pr__res_high_po   w=1.41 l=769.2
xrctat3  ctat2        ctat3        vss               sky130_fd_pr__res_high_po   w=1.41 l=769.2
xrctat4  ctat3        ctat4        vss               sky130_fd_pr__res_high_po   w=1.41 l=769.2
xrctat5  ctat4        ctat5        vss               sky130_fd_pr__res_high_po   w=1.41 l=769.2
xrctat6  ctat5        ctat6        vss               sky130_fd_pr__res_high_po   w=1.41 l=769.2
xrctat7  ctat6        ctat7        vss               sky130_fd_pr__res_high_po   w=1.41 l=769.2
xrctat8  ctat7        ctat8        vss               sky130_fd_pr__res_high_po   w=1.41 l=769.2
xrctat9  ctat8        ctat9        vss               sky130_fd_pr__res_high_po   w=1.41 l=769.2
xrctat10 ctat9        ctat10       vss               sky130_fd_pr__res_high_po   w=1.41 l=769.2
xrctat11 ctat10       ctat11       vss               sky130_fd_pr__res_high_po   w=1.41 l=769.2
xrctat12 ctat11       ctat12       vss               sky130_fd_pr__res_high_po   w=1.41 l=769.2
xrctat13 ctat12       ctat13       vss               sky130_fd_pr__res_high_po   w=1.41 l=769.2
xrctat14 ctat13       vss          vss               sky130_fd_pr__res_high_po   w=1.41 l=769.2
xmp41    leg4         pctat        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ five units, 0.25 uA
xmp42    leg4         pctat        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp43    leg4         pctat        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp44    leg4         pctat        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp45    leg4         pctat        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc4    pctat        pcascode     leg4         vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58           $ cascode, same density as xmpc1

* ----------------------------------------------------------------------------
* String current
* ----------------------------------------------------------------------------
* Weights set by the unit counts, 0.25 uA PTAT and 0.25 uA CTAT at 27 C,
* for a flat step over -40 to 85 C.
xmps1    legsp        pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ five PTAT units
xmps2    legsp        pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps3    legsp        pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps4    legsp        pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps5    legsp        pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpcs    istring      pcascode     legsp        vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58           $ cascode for supply rejection
xmpt1    legst        pctat        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ five CTAT units
xmpt2    legst        pctat        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt3    legst        pctat        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt4    legst        pctat        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt5    legst        pctat        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpct    istring      pcascode     legst        vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58           $ cascode for supply rejection

* ----------------------------------------------------------------------------
* Block outputs
* ----------------------------------------------------------------------------
xmpd1    legdet       pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ six units, 0.3 uA to the detector
xmpd2    legdet       pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd3    legdet       pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd4    legdet       pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd5    legdet       pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd6    legdet       pgate        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpcd    ibias_det    pcascode     legdet       vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58           $ cascode, matches xmpcs
xmnf1    legflt       ndiode       vss          vss  sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ 0.5 uA from the filter
xmnf2    legflt       ndiode       vss          vss  sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnf3    legflt       ndiode       vss          vss  sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnf4    legflt       ndiode       vss          vss  sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnf5    legflt       ndiode       vss          vss  sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncf    ibias_flt    ncascode     legflt       vss  sky130_fd_pr__nfet_01v8     w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58         $ cascode, same density as xmnc2
xmnc1    legcmp       ndiode       vss          vss  sky130_fd_pr__nfet_01v8     w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 0.05 uA from the comparator
xmncc    ibias_cmp    ncascode     legcmp       vss  sky130_fd_pr__nfet_01v8     w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ cascode, same density as xmnc2

* ----------------------------------------------------------------------------
* Wire load estimate
* ----------------------------------------------------------------------------
cwire1   pgate        vdd          5f
cwire2   pctat        vdd          5f
cwire3   pcascode     vdd          5f
cwire4   ndiode       vss          5f
cwire5   ncascode     vss          5f

.ends bias
