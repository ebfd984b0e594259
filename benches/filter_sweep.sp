Lufbal filter linearity testbench
* ============================================================================
* filter_sweep.sp     Filter gain and poles over output offset
* ============================================================================
* The detector drives the filter, so the source impedance and the input
* common mode are its own. Two sources at the hierarchy boundary add a
* differential input. The DC transfer gives the input that puts the output
* at balance and at plus and minus 100 mV, and an AC run at each of the
* three reads the gain and both poles. The first pole is read from the
* first stage's output, the second from the second stage's gain.

.include ../cells/lufbal.spice

* ============================================================================
* Supply and static controls
* ============================================================================
* The channel has its own supply source, so its current can be read alone.
* The DAC is left out, because its string and switches made every DC point
* take seconds. vcm and the comparator's references sit at its mid tap.
vsupply  vdd    0      {vdd}
vchannel vflt   0      {vdd}
vmiddle  vcm    0      0.43
vref_p   ref_p  0      0.43
vref_n   ref_n  0      0.43
rsource  rf_in  0      50
vclock   clk    0      0
vtest    test   0      0
vtie     tie    0      0

* ============================================================================
* Receiver parts
* ============================================================================
* The comparator is held in reset with its input pair on the filter output,
* and the string current runs into a resistor at the top tap's level.
xbias    ibias_det ibias_flt ibias_cmp istring vdd 0 bias
xrf      rf_in  det_p_rf det_n_rf tie ibias_det vdd 0 lufbal_rf
xchannel det_p  det_n  out_p  out_n  vcm    test   atest_p atest_n ibias_flt vflt 0 lufbal_channel
xcmp     out_p  out_n  ref_p  ref_n  clk    dout   ibias_cmp vdd 0 comparator
rstring  istring 0     1.2meg
catest_p atest_p 0     5p
catest_n atest_n 0     5p
cdout    dout   0      5f

* Differential input. The AC drive is split between the sides, and the DC
* step goes on the p side alone.
vshift_p det_p_rf det_p dc 0 ac 0.5
vshift_n det_n_rf det_n dc 0 ac 0.5 180

.control
set noaskquit

* ----------------------------------------------------------------------------
* Current and DC transfer
* ----------------------------------------------------------------------------
op
let channel_ua = -i(vchannel) * 1e6
let out_cm_mv = 500 * (v(out_p) + v(out_n))
echo "channel_ua = $&channel_ua"
echo "out_cm_mv = $&out_cm_mv"

* The p source alone is swept and stepped, and moves the input common mode
* by half the step, a few mV at most.
dc vshift_p -25m 25m 1m
let input = v(det_p) - v(det_n)
let output = v(out_p) - v(out_n)

* A measure that finds nothing leaves its old value, so each one starts
* from a value that fails every row.
let step_zero = 1
let step_high = 1
let step_low = 1
meas dc step_zero find input when output = 0
meas dc step_high find input when output = 0.1
meas dc step_low  find input when output = -0.1
set step_zero = $&step_zero
set step_high = $&step_high
set step_low = $&step_low

* ----------------------------------------------------------------------------
* Gain and poles at balance and at plus and minus 100 mV out
* ----------------------------------------------------------------------------
foreach step $step_zero $step_high $step_low
  let shift = -$step
  alter vshift_p dc = $&shift
  ac dec 40 1k 10meg
  let input = v(det_p) - v(det_n)
  let middle = v(xchannel.xflt.mid_p) - v(xchannel.xflt.mid_n)
  let first = mag(middle / input)
  let second = mag((v(out_p) - v(out_n)) / middle)
  let whole = mag((v(out_p) - v(out_n)) / input)
  let first_norm = first / first[0]
  let second_norm = second / second[0]
  let whole_norm = whole / whole[0]
  let gain = whole[0]
  let pole_first = 1
  let pole_second = 1
  let cutoff = 1
  meas ac pole_first  when first_norm = 0.70710678 fall = 1
  meas ac pole_second when second_norm = 0.70710678 fall = 1
  meas ac cutoff      when whole_norm = 0.70710678 fall = 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let gain_db = 20 * log10(ac1.gain)
let first_pole_khz = ac1.pole_first / 1e3
let second_pole_khz = ac1.pole_second / 1e3
let cutoff_khz = ac1.cutoff / 1e3
let offset_in_mv = 1000 * $step_zero
let step_high_mv = 1000 * ($step_high - $step_zero)
let step_low_mv = 1000 * ($step_low - $step_zero)
let gains = vector(2)
let gains[0] = ac2.gain / ac1.gain - 1
let gains[1] = ac3.gain / ac1.gain - 1
let poles = vector(4)
let poles[0] = ac2.pole_first / ac1.pole_first - 1
let poles[1] = ac3.pole_first / ac1.pole_first - 1
let poles[2] = ac2.pole_second / ac1.pole_second - 1
let poles[3] = ac3.pole_second / ac1.pole_second - 1

* A crossing not found leaves a step of 1 V, and then both changes read
* 1000% rather than the zero of three equal runs.
let missing = (abs($step_zero) gt 0.5) + (abs($step_high) gt 0.5) + (abs($step_low) gt 0.5)
let gain_change_pct = 100 * vecmax(abs(gains)) + 1000 * (missing gt 0)
let pole_change_pct = 100 * vecmax(abs(poles)) + 1000 * (missing gt 0)
echo "gain_db = $&gain_db"
echo "first_pole_khz = $&first_pole_khz"
echo "second_pole_khz = $&second_pole_khz"
echo "cutoff_khz = $&cutoff_khz"
echo "offset_in_mv = $&offset_in_mv"
echo "step_high_mv = $&step_high_mv"
echo "step_low_mv = $&step_low_mv"
echo "gain_change_pct = $&gain_change_pct"
echo "pole_change_pct = $&pole_change_pct"
.endc
.end
