Lufbal DAC threshold settling after code jumps
* ============================================================================
* dac_settle.sp     Threshold left one clock after the search's worst jumps
* ============================================================================

.include ../cells/lufbal.spice

* ============================================================================
* Timing
* ============================================================================
* The code jumps 2 ns after a rising edge, as the sequencer moves it, and
* the comparator decides on the next edge. The settled threshold is read at
* the same phase ten periods later, so the comparator's kick on the string
* is the same in both readings.
.param period = 625n
.param first  = 0.2u
.param change = 2n
.param up     = {first + 4*period + change}
.param down   = {first + 16*period + change}
.param over   = {first + 28*period + change}
.param flip   = {first + 40*period + change}
.param back   = {first + 52*period + change}

* ============================================================================
* Supply, bias and clock
* ============================================================================
* The RF and channel bias outputs sink into fixed levels near their
* blocks' own.
vsupply  vdd    0      {vdd}
vdet     ibias_det 0   0.5
vflt     ibias_flt 0   1.2
xbias    ibias_det ibias_flt ibias_cmp istring vdd 0 bias
vclock   clk    0      pulse(0 {vdd} {first} 1n 1n {period/2 - 1n} {period})
vtrim    trim   0      0

* ============================================================================
* Selects
* ============================================================================
* The search's largest jump, from code 128 (row 8, column 0) to its first
* trial above, code 192 (row 12, column 0), and back for the next search.
* Only ref_p swings, by 64 steps. Then the largest swing of the row lines,
* from code 160 (row 10, column 0) to 176 (row 11, column 15) and back,
* which moves every row line by 15 steps, even rows against odd.
vrow0    row0    0      0
vrow1    row1    0      0
vrow2    row2    0      0
vrow3    row3    0      0
vrow4    row4    0      0
vrow5    row5    0      0
vrow6    row6    0      0
vrow7    row7    0      0
vrow8    row8    0      pwl(0 {vdd} {up} {vdd} {up + 1n} 0 {down} 0 {down + 1n} {vdd} {over} {vdd} {over + 1n} 0)
vrow9    row9    0      0
vrow10   row10   0      pwl(0 0 {over} 0 {over + 1n} {vdd} {flip} {vdd} {flip + 1n} 0 {back} 0 {back + 1n} {vdd})
vrow11   row11   0      pwl(0 0 {flip} 0 {flip + 1n} {vdd} {back} {vdd} {back + 1n} 0)
vrow12   row12   0      pwl(0 0 {up} 0 {up + 1n} {vdd} {down} {vdd} {down + 1n} 0)
vrow13   row13   0      0
vrow14   row14   0      0
vrow15   row15   0      0
vcol0    col0    0      pwl(0 {vdd} {flip} {vdd} {flip + 1n} 0 {back} 0 {back + 1n} {vdd})
vcol1    col1    0      0
vcol2    col2    0      0
vcol3    col3    0      0
vcol4    col4    0      0
vcol5    col5    0      0
vcol6    col6    0      0
vcol7    col7    0      0
vcol8    col8    0      0
vcol9    col9    0      0
vcol10   col10   0      0
vcol11   col11   0      0
vcol12   col12   0      0
vcol13   col13   0      0
vcol14   col14   0      0
vcol15   col15   0      pwl(0 0 {flip} 0 {flip + 1n} {vdd} {back} {vdd} {back + 1n} 0)

* ============================================================================
* Filter output, its load resistance and pole capacitor
* ============================================================================
* The filter side sits midway between the thresholds of codes 128 and 192,
* so each jump lands the preamplifier 32 mV from its balance.
vout_p   drive_p 0     0.446
vout_n   drive_n 0     0.414
rout_p   drive_p out_p 447k
rout_n   drive_n out_n 447k
cout_p   out_p  0      1.5p
cout_n   out_n  0      1.5p

* ============================================================================
* Comparator and DAC
* ============================================================================
xdecide  out_p out_n clk dout trim
+        row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12
+        row13 row14 row15 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9
+        col10 col11 col12 col13 col14 col15 vcm ibias_cmp istring vdd 0 lufbal_decide

* ============================================================================
* Analysis
* ============================================================================
* The default reltol leaves up to 0.5 mV on the taps, so it is tightened.
.options reltol=1e-5
.tran 1n {first + 64*period} 0 5n

.meas tran jumped_up   find par('v(xdecide.ref_p) - v(xdecide.ref_n)') at={first + 5*period}
.meas tran settled_up  find par('v(xdecide.ref_p) - v(xdecide.ref_n)') at={first + 15*period}
.meas tran jumped_dn   find par('v(xdecide.ref_p) - v(xdecide.ref_n)') at={first + 17*period}
.meas tran settled_dn  find par('v(xdecide.ref_p) - v(xdecide.ref_n)') at={first + 27*period}
.meas tran flipped     find par('v(xdecide.ref_p) - v(xdecide.ref_n)') at={first + 41*period}
.meas tran settled_fl  find par('v(xdecide.ref_p) - v(xdecide.ref_n)') at={first + 51*period}
.meas tran returned    find par('v(xdecide.ref_p) - v(xdecide.ref_n)') at={first + 53*period}
.meas tran settled_rt  find par('v(xdecide.ref_p) - v(xdecide.ref_n)') at={first + 63*period}
.meas tran span_mv     param='(settled_up - settled_dn) * 1e3'
.meas tran left_up_mv  param='(jumped_up - settled_up) * 1e3'
.meas tran left_dn_mv  param='(jumped_dn - settled_dn) * 1e3'
.meas tran left_fl_mv  param='(flipped - settled_fl) * 1e3'
.meas tran left_rt_mv  param='(returned - settled_rt) * 1e3'
.meas tran settle_mv   param='max(max(abs(left_up_mv), abs(left_dn_mv)), max(abs(left_fl_mv), abs(left_rt_mv)))'

* Preamplifier output at the deciding edge, two clocks after each jump,
* read just before the edge so the latch's own swing stays out
.meas tran decided_up  find par('v(xdecide.xcmp.sum_p) - v(xdecide.xcmp.sum_n)') at={first + 6*period - 2n}
.meas tran steady_up   find par('v(xdecide.xcmp.sum_p) - v(xdecide.xcmp.sum_n)') at={first + 15*period - 2n}
.meas tran decided_dn  find par('v(xdecide.xcmp.sum_p) - v(xdecide.xcmp.sum_n)') at={first + 18*period - 2n}
.meas tran steady_dn   find par('v(xdecide.xcmp.sum_p) - v(xdecide.xcmp.sum_n)') at={first + 27*period - 2n}
.meas tran preamp_gain param='(steady_dn - steady_up) / (settled_up - settled_dn)'
.meas tran preamp_up_mv param='(decided_up - steady_up) / preamp_gain * 1e3'
.meas tran preamp_dn_mv param='(decided_dn - steady_dn) / preamp_gain * 1e3'
.meas tran preamp_settle_mv param='max(abs(preamp_up_mv), abs(preamp_dn_mv))'

* Filter side against its source at the same edges
.meas tran drive       find par('v(drive_p) - v(drive_n)') at={first + 6*period - 2n}
.meas tran filter_up   find par('v(out_p) - v(out_n)') at={first + 6*period - 2n}
.meas tran filter_dn   find par('v(out_p) - v(out_n)') at={first + 18*period - 2n}
.meas tran filter_held find par('v(out_p) - v(out_n)') at={first + 15*period - 2n}
.meas tran kick_mv     param='max(max(abs(filter_up - drive), abs(filter_dn - drive)), abs(filter_held - drive)) * 1e3'

.end
