Lufbal DAC step with the bias block's string current
* ============================================================================
* dac_step.sp     DAC step and half step at the string's ends and middle
* ============================================================================

.include ../cells/lufbal.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* The RF and channel bias outputs sink into fixed levels near their
* blocks' own.
vsupply  vdd    0      {vdd}
vdet     ibias_det 0   0.5
vflt     ibias_flt 0   1.2
xbias    ibias_det ibias_flt ibias_cmp istring vdd 0 bias

* ----------------------------------------------------------------------------
* Selects, all low until a code is set
* ----------------------------------------------------------------------------
vrow0    row0    0      0
vrow1    row1    0      0
vrow2    row2    0      0
vrow3    row3    0      0
vrow4    row4    0      0
vrow5    row5    0      0
vrow6    row6    0      0
vrow7    row7    0      0
vrow8    row8    0      0
vrow9    row9    0      0
vrow10   row10   0      0
vrow11   row11   0      0
vrow12   row12   0      0
vrow13   row13   0      0
vrow14   row14   0      0
vrow15   row15   0      0
vcol0    col0    0      0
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
vcol15   col15   0      0
vtrim    trim   0      0
vclk     clk    0      0
vout_p   out_p  0      0.9
vout_n   out_n  0      0.9

* ----------------------------------------------------------------------------
* Comparator and DAC
* ----------------------------------------------------------------------------
xdecide  out_p out_n clk dout trim
+        row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12
+        row13 row14 row15 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9
+        col10 col11 col12 col13 col14 col15 vcm ibias_cmp istring vdd 0 lufbal_decide

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* Code c selects row c/16 and tap c%16 of that row, which odd rows take
* from column 15 - c%16. ref_p drives only gates, so each reading is the tap.
* The half step is read at code 128 with only trim changed, because each
* row selected shifts every tap by about 0.1 mV through its switches.
* The taps are read in separate operating points, so the solution must
* hold them far inside one step: the default reltol leaves up to 0.5 mV.
.options reltol=1e-7 vntol=1e-9 abstol=1e-15

.control
op
let reading = v(vdd)
set level = $&reading

alter vrow0 dc = $level
alter vcol0 dc = $level
op
let reading = v(xdecide.ref_p)
set code0 = $&reading
alter vcol0 dc = 0
alter vcol1 dc = $level
op
let reading = v(xdecide.ref_p)
set code1 = $&reading
alter vcol1 dc = 0
alter vrow0 dc = 0

alter vrow7 dc = $level
alter vcol0 dc = $level
op
let reading = v(xdecide.ref_p)
set code127 = $&reading
alter vrow7 dc = 0
alter vrow8 dc = $level
op
let reading = v(xdecide.ref_p)
set code128 = $&reading
let reading = v(xdecide.ref_n)
set vcm0 = $&reading
alter vtrim dc = $level
op
let reading = v(xdecide.ref_n)
set vcm1 = $&reading
alter vtrim dc = 0
alter vcol0 dc = 0
alter vcol1 dc = $level
op
let reading = v(xdecide.ref_p)
set code129 = $&reading
alter vcol1 dc = 0
alter vrow8 dc = 0

alter vrow15 dc = $level
alter vcol1 dc = $level
op
let reading = v(xdecide.ref_p)
set code254 = $&reading
alter vcol1 dc = 0
alter vcol0 dc = $level
op
let reading = v(xdecide.ref_p)
set code255 = $&reading

* Readings live in variables, because each op opens a new plot
let step = 1000*($code1 - $code0)
echo "step_mv = $&step"
let step = 1000*($code128 - $code127)
echo "step_mv = $&step"
let step = 1000*($code129 - $code128)
echo "step_mv = $&step"
let step = 1000*($code255 - $code254)
echo "step_mv = $&step"
let mean_step = 1000*($code255 - $code0)/255
echo "mean_step_mv = $&mean_step"
let half_step = 1000*($vcm1 - $vcm0)
echo "half_step_mv = $&half_step"
let bottom = $code0
echo "bottom_tap_v = $&bottom"
.endc

.end
