Lufbal detector output at idle and under a -32 dBm burst
* ============================================================================
* detect.sp     Detector idle output and rise under a short burst
* ============================================================================

.include ../cells/lufbal.spice

* ============================================================================
* Timing and level
* ============================================================================
.param burst_start = 60n
.param burst_len   = 400n
.param power_dbm   = -32
.param source_emf  = {2*sqrt(2*50*1m*pwr(10, power_dbm/10))}

* ============================================================================
* Supply and bias
* ============================================================================
* The comparator and string outputs of the bias block sink into fixed
* levels near their blocks' own, and vcm stands for the DAC's mid tap.
vsupply  vdd    0      {vdd}
vcmp     ibias_cmp 0   {vdd - 0.7}
vstring  istring 0     0.45
vcm      vcm    0      0.45
vtest    test   0      0
vtie     tie    0      0
xbias    ibias_det ibias_flt ibias_cmp istring vdd 0 bias

* ============================================================================
* RF source, 50 ohm
* ============================================================================
vcarrier carrier 0     sin(0 1 2.45g)
venvelope envelope 0   pwl(0 0 {burst_start} 0 {burst_start + 5n} 1)
bsource  source 0      v = {source_emf} * v(carrier) * v(envelope)
rsource  source rf_in  50

* ============================================================================
* RF part and its filter load
* ============================================================================
xrf      rf_in det_p det_n tie ibias_det vdd 0 lufbal_rf
xchannel det_p det_n out_p out_n vcm test atest_p atest_n ibias_flt vdd 0 lufbal_channel
catest_p atest_p 0     5p
catest_n atest_n 0     5p

* About twelve steps a carrier cycle
.tran 20p {burst_start + burst_len} 0 35p

* ============================================================================
* Measures
* ============================================================================
* The last 100 ns of the burst hold a whole number of carrier cycles within
* a few percent, so the ripple averages out.
.meas tran idle     avg  par('v(det_p) - v(det_n)') from={burst_start - 50n} to={burst_start}
.meas tran common   avg  par('(v(det_p) + v(det_n))/2') from={burst_start - 50n} to={burst_start}
.meas tran burst    avg  par('v(det_p) - v(det_n)') from={burst_start + burst_len - 100n} to={burst_start + burst_len}
.meas tran early    avg  par('v(det_p) - v(det_n)') from={burst_start + burst_len - 200n} to={burst_start + burst_len - 100n}
.meas tran idle_mv      param='idle * 1e3'
.meas tran common_v     param='common'
.meas tran rise_mv      param='(burst - idle) * 1e3'
.meas tran settle_pct   param='100 * (burst - early) / (burst - idle)'

.end
