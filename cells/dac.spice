* ============================================================================
* dac.spice     Folded 256-unit resistor-string threshold DAC
* ============================================================================
* Typed out by dac.py. Edit that script rather than this file.

* ----------------------------------------------------------------------------
* One row of sixteen units
* ----------------------------------------------------------------------------
* Tap k of a row goes to c(k). Odd rows are placed with their column ports
* reversed, which folds the string.

.subckt dac_row bottom top select c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vss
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

xs0       c0        select    bottom    vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the string's 1 MOhm dominates
xs1       c1        select    t1        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2       c2        select    t2        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3       c3        select    t3        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4       c4        select    t4        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5       c5        select    t5        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6       c6        select    t6        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7       c7        select    t7        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8       c8        select    t8        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs9       c9        select    t9        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10      c10       select    t10       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs11      c11       select    t11       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs12      c12       select    t12       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs13      c13       select    t13       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs14      c14       select    t14       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs15      c15       select    t15       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_row

* ----------------------------------------------------------------------------
* Row 8, with its bottom unit split for the trim half step
* ----------------------------------------------------------------------------
.subckt dac_row_split bottom top half select c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vss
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

xs0       c0        select    bottom    vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the string's 1 MOhm dominates
xs1       c1        select    t1        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2       c2        select    t2        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3       c3        select    t3        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4       c4        select    t4        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5       c5        select    t5        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6       c6        select    t6        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7       c7        select    t7        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8       c8        select    t8        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs9       c9        select    t9        vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10      c10       select    t10       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs11      c11       select    t11       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs12      c12       select    t12       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs13      c13       select    t13       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs14      c14       select    t14       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs15      c15       select    t15       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
xrow0     tap0    tap16   row0     column0 column1 column2 column3 column4 column5 column6 column7 column8 column9 column10 column11 column12 column13 column14 column15 vss dac_row
xrow1     tap16   tap32   row1     column15 column14 column13 column12 column11 column10 column9 column8 column7 column6 column5 column4 column3 column2 column1 column0 vss dac_row
xrow2     tap32   tap48   row2     column0 column1 column2 column3 column4 column5 column6 column7 column8 column9 column10 column11 column12 column13 column14 column15 vss dac_row
xrow3     tap48   tap64   row3     column15 column14 column13 column12 column11 column10 column9 column8 column7 column6 column5 column4 column3 column2 column1 column0 vss dac_row
xrow4     tap64   tap80   row4     column0 column1 column2 column3 column4 column5 column6 column7 column8 column9 column10 column11 column12 column13 column14 column15 vss dac_row
xrow5     tap80   tap96   row5     column15 column14 column13 column12 column11 column10 column9 column8 column7 column6 column5 column4 column3 column2 column1 column0 vss dac_row
xrow6     tap96   tap112  row6     column0 column1 column2 column3 column4 column5 column6 column7 column8 column9 column10 column11 column12 column13 column14 column15 vss dac_row
xrow7     tap112  vcm     row7     column15 column14 column13 column12 column11 column10 column9 column8 column7 column6 column5 column4 column3 column2 column1 column0 vss dac_row
xrow8     vcm     tap144  half     row8  column0 column1 column2 column3 column4 column5 column6 column7 column8 column9 column10 column11 column12 column13 column14 column15 vss dac_row_split
xrow9     tap144  tap160  row9     column15 column14 column13 column12 column11 column10 column9 column8 column7 column6 column5 column4 column3 column2 column1 column0 vss dac_row
xrow10    tap160  tap176  row10    column0 column1 column2 column3 column4 column5 column6 column7 column8 column9 column10 column11 column12 column13 column14 column15 vss dac_row
xrow11    tap176  tap192  row11    column15 column14 column13 column12 column11 column10 column9 column8 column7 column6 column5 column4 column3 column2 column1 column0 vss dac_row
xrow12    tap192  tap208  row12    column0 column1 column2 column3 column4 column5 column6 column7 column8 column9 column10 column11 column12 column13 column14 column15 vss dac_row
xrow13    tap208  tap224  row13    column15 column14 column13 column12 column11 column10 column9 column8 column7 column6 column5 column4 column3 column2 column1 column0 vss dac_row
xrow14    tap224  tap240  row14    column0 column1 column2 column3 column4 column5 column6 column7 column8 column9 column10 column11 column12 column13 column14 column15 vss dac_row
xrow15    tap240  istring row15    column15 column14 column13 column12 column11 column10 column9 column8 column7 column6 column5 column4 column3 column2 column1 column0 vss dac_row

xrfoot1   tap0      foot1     vss            sky130_fd_pr__res_high_po w=1.41 l=866                                            $ three 200 kOhm lengths, 0.3 V at the bottom tap
xrfoot2   foot1     foot2     vss            sky130_fd_pr__res_high_po w=1.41 l=866
xrfoot3   foot2     vss       vss            sky130_fd_pr__res_high_po w=1.41 l=866

* The string's own RC is near 0.5 us. Every row change moves all sixteen
* column lines, and without this reservoir the charge they draw leaves
* several steps of error after one clock. The charge now comes mostly from
* this capacitor, whose small droop moves every tap together.
xcfoot    tap0      vss                      sky130_fd_pr__cap_mim_m3_1 w=50 l=50                                              $ 5 pF, ten times the string

* ----------------------------------------------------------------------------
* Column select
* ----------------------------------------------------------------------------
xcol0     column0   col0      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, second switch of every path
xcol1     column1   col1      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol2     column2   col2      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol3     column3   col3      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol4     column4   col4      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol5     column5   col5      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol6     column6   col6      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol7     column7   col7      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol8     column8   col8      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol9     column9   col9      ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol10    column10  col10     ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol11    column11  col11     ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol12    column12  col12     ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol13    column13  col13     ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol14    column14  col14     ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol15    column15  col15     ref_p     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Reference side
* ----------------------------------------------------------------------------
* Two switches per path, as on ref_p. The half-step path replaces tap 128
* by tap 128.5 while trim is high. The search keeps the highest code under
* the idle level, so lowering its threshold by half a step centres the
* trimmed code on idle plus four steps.
xnmid1    vcm       vdd       mid       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ always on, matches a row switch
xnmid2    mid       trim_n    ref_n     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches a column switch
xnhalf1   half      vdd       halfway   vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ always on, matches a row switch
xnhalf2   halfway   trim      ref_n     vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches a column switch
xinvp     trim_n    trim      vdd       vdd  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS, drives two gates
xinvn     trim_n    trim      vss       vss  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

.ends dac
