* ============================================================================
* dac.spice     Folded 256-unit resistor-string threshold DAC
* ============================================================================
* Typed out by dac.py. Edit that script rather than this file.

* ----------------------------------------------------------------------------
* One row of sixteen units
* ----------------------------------------------------------------------------
* Tap k of a row reaches the row's line while c(k) is high. Odd rows are
* placed with their column selects reversed, which folds the string.

.subckt dac_row bottom top line c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vss
xr0       bottom    t1        vss            sky130_fd_pr__res_high_po w=1.41 l=7.47                                           $ 2 kOhm unit, wide for matching
xr1       t1        t2        vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr2       t2        t3        vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr3       t3        t4        vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr4       t4        t5        vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr5       t5        t6        vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr6       t6        t7        vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr7       t7        t8        vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr8       t8        t9        vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr9       t9        t10       vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr10      t10       t11       vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr11      t11       t12       vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr12      t12       t13       vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr13      t13       t14       vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr14      t14       t15       vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr15      t15       top       vss            sky130_fd_pr__res_high_po w=1.41 l=7.47

xs0       line      c0        bottom    vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the string's 1 MOhm dominates
xs1       line      c1        t1        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2       line      c2        t2        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3       line      c3        t3        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4       line      c4        t4        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5       line      c5        t5        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6       line      c6        t6        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7       line      c7        t7        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8       line      c8        t8        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs9       line      c9        t9        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10      line      c10       t10       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs11      line      c11       t11       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs12      line      c12       t12       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs13      line      c13       t13       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs14      line      c14       t14       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs15      line      c15       t15       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_row

* ----------------------------------------------------------------------------
* Row 8, with its bottom unit split for the trim half step
* ----------------------------------------------------------------------------
.subckt dac_row_split bottom top half line c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vss
xr0a      bottom    half      vss            sky130_fd_pr__res_high_po w=1.41 l=3.13                                           $ half unit, 1 kOhm
xr0b      half      t1        vss            sky130_fd_pr__res_high_po w=1.41 l=3.13                                           $ matches xr0a
xr1       t1        t2        vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr2       t2        t3        vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr3       t3        t4        vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr4       t4        t5        vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr5       t5        t6        vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr6       t6        t7        vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr7       t7        t8        vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr8       t8        t9        vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr9       t9        t10       vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr10      t10       t11       vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr11      t11       t12       vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr12      t12       t13       vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr13      t13       t14       vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr14      t14       t15       vss            sky130_fd_pr__res_high_po w=1.41 l=7.47
xr15      t15       top       vss            sky130_fd_pr__res_high_po w=1.41 l=7.47

xs0       line      c0        bottom    vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the string's 1 MOhm dominates
xs1       line      c1        t1        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2       line      c2        t2        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3       line      c3        t3        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4       line      c4        t4        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5       line      c5        t5        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6       line      c6        t6        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7       line      c7        t7        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8       line      c8        t8        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs9       line      c9        t9        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10      line      c10       t10       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs11      line      c11       t11       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs12      line      c12       t12       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs13      line      c13       t13       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs14      line      c14       t14       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs15      line      c15       t15       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_row_split

* ============================================================================
* DAC
* ============================================================================

.subckt dac row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11
+ row12 row13 row14 row15 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9
+ col10 col11 col12 col13 col14 col15 trim istring ref_p ref_n vcm vdd vss

* ----------------------------------------------------------------------------
* String
* ----------------------------------------------------------------------------
* Tap 128 is vcm itself, and istring is the top of row 15.
xrow0     tap0    tap16   line0    col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 vss dac_row
xrow1     tap16   tap32   line1    col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0 vss dac_row
xrow2     tap32   tap48   line2    col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 vss dac_row
xrow3     tap48   tap64   line3    col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0 vss dac_row
xrow4     tap64   tap80   line4    col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 vss dac_row
xrow5     tap80   tap96   line5    col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0 vss dac_row
xrow6     tap96   tap112  line6    col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 vss dac_row
xrow7     tap112  vcm     line7    col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0 vss dac_row
xrow8     vcm     tap144  half     line8  col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 vss dac_row_split
xrow9     tap144  tap160  line9    col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0 vss dac_row
xrow10    tap160  tap176  line10   col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 vss dac_row
xrow11    tap176  tap192  line11   col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0 vss dac_row
xrow12    tap192  tap208  line12   col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 vss dac_row
xrow13    tap208  tap224  line13   col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0 vss dac_row
xrow14    tap224  tap240  line14   col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 vss dac_row
xrow15    tap240  istring line15   col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0 vss dac_row

xrfoot1   tap0      foot1     vss            sky130_fd_pr__res_high_po w=1.41 l=866                                            $ three 200 kOhm lengths, 0.3 V at the bottom tap
xrfoot2   foot1     foot2     vss            sky130_fd_pr__res_high_po w=1.41 l=866
xrfoot3   foot2     vss       vss            sky130_fd_pr__res_high_po w=1.41 l=866

* The string's own RC is near 0.5 us, so the charge that a code change puts
* on the lines comes mostly from this capacitor, whose small droop moves
* every tap together.
xcfoot    tap0      vss                      sky130_fd_pr__cap_mim_m3_1 w=50 l=50                                              $ 5 pF, ten times the string

* ----------------------------------------------------------------------------
* Row select
* ----------------------------------------------------------------------------
* The column selects drive the tap switches, so each row's line holds its
* tap in the selected column. A row change, which makes the search's
* largest jumps, then swings only ref_p, and the sixteen lines move only
* when the column changes, by at most 15 steps, even rows against odd.
xsel0     line0     row0      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, second switch of every path
xsel1     line1     row1      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel2     line2     row2      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel3     line3     row3      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel4     line4     row4      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel5     line5     row5      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel6     line6     row6      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel7     line7     row7      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel8     line8     row8      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel9     line9     row9      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel10    line10    row10     ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel11    line11    row11     ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel12    line12    row12     ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel13    line13    row13     ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel14    line14    row14     ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel15    line15    row15     ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Reference side
* ----------------------------------------------------------------------------
* Two switches per path, as on ref_p. The half-step path replaces tap 128
* by tap 128.5 while trim is high. The search keeps the highest code under
* the idle level, so lowering its threshold by half a step centres the
* trimmed code on idle plus four steps.
xnmid1    vcm       vdd       mid       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ always on, matches a tap switch
xnmid2    mid       trim_n    ref_n     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches a row switch
xnhalf1   half      vdd       halfway   vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ always on, matches a tap switch
xnhalf2   halfway   trim      ref_n     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches a row switch
xinvp     trim_n    trim      vdd       vdd  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS, drives two gates
xinvn     trim_n    trim      vss       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

.ends dac
