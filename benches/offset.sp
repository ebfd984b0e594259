Lufbal comparator input offset at code 128 with the tie on
* ============================================================================
* offset.sp     Comparator input offset from its copies' balance
* ============================================================================
* The offset is the input at which the latch copies carry equal currents
* with clk low, read as equal voltages on their source resistors, found by
* Newton steps from the operating point because the hold latch makes a DC
* sweep creep through gmin stepping. It holds the pairs, the loads and the
* copies. The latch's own offset lies behind the preamplifier's gain and is
* left to the decision bench.

.include ../cells/lufbal.spice

* ============================================================================
* Supply and static controls
* ============================================================================
* Code 128 selects row 8 and column 0.
vsupply  vdd    0      {vdd}
rsource  rf_in  0      50
vclock   clk    0      0
vtest    test   0      0
vtie     tie    0      {vdd}
vtrim    trim   0      0
vrowon   row8   0      {vdd}
vcolon   col0   0      {vdd}
voff     off    0      0

* ============================================================================
* Receiver parts, with a source at the comparator's positive input
* ============================================================================
xbias    ibias_det ibias_flt ibias_cmp istring vdd 0 bias
xrf      rf_in det_p det_n tie ibias_det vdd 0 lufbal_rf
xchannel det_p det_n out_p out_n vcm test atest_p atest_n ibias_flt vdd 0 lufbal_channel
vinject  compare_p out_p dc 0 ac 1
xdecide  compare_p out_n clk dout trim
+        off off off off off off off off row8 off off off off off off off
+        col0 off off off off off off off off off off off off off off off
+        vcm ibias_cmp istring vdd 0 lufbal_decide
catest_p atest_p 0     5p
catest_n atest_n 0     5p
cdout    dout   0      5f

* ============================================================================
* Analysis
* ============================================================================
.control
op
let reading = v(out_p) - v(out_n)
set idle = $&reading
let reading = v(xdecide.ref_p) - v(xdecide.ref_n)
set threshold = $&reading
let reading = v(xdecide.xcmp.copy_p) - v(xdecide.xcmp.copy_n)
set first = $&reading

* slope of the copies' difference against the injected input
ac lin 1 1k 1k
let reading = real(v(xdecide.xcmp.copy_p) - v(xdecide.xcmp.copy_n))
set slope = $&reading

* two Newton steps from the operating point
let estimate = -$first/$slope
set estimate = $&estimate
alter vinject dc = $estimate
op
let estimate = $estimate - (v(xdecide.xcmp.copy_p) - v(xdecide.xcmp.copy_n))/$slope
set estimate = $&estimate
alter vinject dc = $estimate
op
let residual_uv = (v(xdecide.xcmp.copy_p) - v(xdecide.xcmp.copy_n))/$slope * 1e6
let offset_mv = ($estimate - residual_uv * 1e-6 + $idle - $threshold) * 1e3
let idle_mv = $idle * 1e3
print residual_uv
print idle_mv
print offset_mv
.endc

.end
