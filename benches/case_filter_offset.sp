Lufbal filter offset case testbench
* ============================================================================
* case_filter_offset.sp     Burst rise with a large detector offset
* ============================================================================

.include ../cells/lufbal.spice
.option klu

* ============================================================================
* Timing and level
* ============================================================================
.param burst_start = 2.5u
.param burst_len   = 3u
.param power_dbm   = -32
.param source_emf  = {2*sqrt(2*50*1m*pwr(10, power_dbm/10))}
.csparam burst_start = {burst_start}
.csparam burst_len   = {burst_len}
.csparam target      = {0.09*side}

* ============================================================================
* Supply and static controls
* ============================================================================
* Code 128 selects row 8 and column 0, the middle of the range. The
* comparator clock is stopped, so no kickback reaches the filter output.
vsupply  vdd    0      {vdd}
vclock   clk    0      0
vtest    test   0      0
vtie     tie    0      0
vtrim    trim   0      0
vrowon   row8   0      {vdd}
vcolon   col0   0      {vdd}
vrowoff  rowoff 0      0
vcoloff  coloff 0      0

* ============================================================================
* RF source, 50 ohm
* ============================================================================
vcarrier carrier 0     sin(0 1 2.45g)
venvelope envelope 0   pwl(0 0 {burst_start} 0 {burst_start + 5n} 1 {burst_start + burst_len} 1 {burst_start + burst_len + 5n} 0)
bsource  source 0      v = {source_emf} * v(carrier) * v(envelope)
rsource  source rf_in  50

* ============================================================================
* Receiver parts
* ============================================================================
xbias    ibias_det ibias_flt ibias_cmp istring vdd 0 bias
xrf      rf_in  det_p_rf det_n_rf tie ibias_det vdd 0 lufbal_rf
xchannel det_p  det_n  out_p  out_n  vcm    test   atest_p atest_n ibias_flt vdd 0 lufbal_channel
xdecide  out_p  out_n  clk    dout   trim
+        rowoff rowoff rowoff rowoff rowoff rowoff rowoff rowoff row8 rowoff rowoff rowoff rowoff rowoff rowoff rowoff
+        col0 coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff
+        vcm    ibias_cmp istring vdd 0 lufbal_decide
catest_p atest_p 0     5p
catest_n atest_n 0     5p
cdout    dout   0      5f

* Detector offset, half on each side
vshift_p det_p_rf det_p dc 0
vshift_n det_n_rf det_n dc 0

.control
set noaskquit
save out_p out_n
let stop      = burst_start + burst_len
let idle_from = burst_start - 2u
let end_from  = stop - 80n
let end_to    = stop - 10n
set target = $&target
if $target > 0
  set side = plus
else
  set side = minus
end

* ----------------------------------------------------------------------------
* Offset search
* ----------------------------------------------------------------------------
* The run holds one side of the offset, from the side parameter that each
* row sets, so the two bursts run side by side. The p source alone is swept
* first, which moves the input common mode by half its value. Each result is
* then split over both sources and corrected from operating points at the
* swept slope. A crossing not found leaves 1 V, and the case then prints no
* figure. Every point of the sweep takes ngspice's gmin stepping, about 4 s
* each at slow_cold, so the sweep steps 2 mV: the corrections land on the
* same offset as with 0.5 mV steps, to 0.01 uV (design note 39).
dc vshift_p -20m 20m 2m
let output = v(out_p) - v(out_n)
let shift_plus  = 1
let shift_minus = 1
meas dc shift_plus  find v-sweep when output = 0.09
meas dc shift_minus find v-sweep when output = -0.09
set shift_plus  = $&shift_plus
set shift_minus = $&shift_minus
let found = (abs($shift_plus) lt 0.5) * (abs($shift_minus) lt 0.5)
set found = $&found
set slope = "($shift_plus - $shift_minus) / 0.18"

if $found = 0
  echo "case_filter_offset: error, no offset gives plus and minus 90 mV at the filter output"
else
  let shift = $shift_minus + ($target + 0.09) * $slope
  set shift = $&shift
  repeat 3
    let half = $shift / 2
    let other = -half
    alter vshift_p dc = $&half
    alter vshift_n dc = $&other
    op
    let shift = $shift + ($target - (v(out_p) - v(out_n))) * $slope
    set shift = $&shift
  end
  let half = $shift / 2
  let other = -half
  alter vshift_p dc = $&half
  alter vshift_n dc = $&other

* Burst, and rise over the idle mean
* Only the burst runs at carrier resolution, so the maximum step is set, to
* 10 ns, at which the latch's decisions hold (design note 38).
  tran 5n $&stop 0 10n
  let output = v(out_p) - v(out_n)
  meas tran idle avg output from=$&idle_from to=$&burst_start
  meas tran peak avg output from=$&end_from  to=$&end_to
  let offset_mv = -$shift * 1e3
  let idle_mv   = idle * 1e3
  let rise_mv   = (peak - idle) * 1e3
  echo "offset_{$side}_mv = $&offset_mv"
  echo "idle_{$side}_mv = $&idle_mv"
  echo "rise_{$side}_mv = $&rise_mv"
end
.endc
.end
