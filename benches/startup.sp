Lufbal start-up testbench
* ============================================================================
* startup.sp     Bias start-up from a supply ramp
* ============================================================================

.include ../cells/lufbal.spice
.option klu

* ============================================================================
* Timing
* ============================================================================
.param ramp   = 10u
.param period = 625n

* ============================================================================
* Supply, clock and controls
* ============================================================================
vsupply  vdd    0      pwl(0 0 {ramp} {vdd})
vground  vss    0      0
vclock   clk    0      pulse(0 {vdd} {ramp} 1n 1n {period/2 - 1n} {period})
vtest    test   0      0
vtie     tie    0      {vdd}
rsource  rf_in  0      50

* code 128
vtrim    trim   0      0
vrow0    row0   0      0
vrow1    row1   0      0
vrow2    row2   0      0
vrow3    row3   0      0
vrow4    row4   0      0
vrow5    row5   0      0
vrow6    row6   0      0
vrow7    row7   0      0
vrow8    row8   0      {vdd}
vrow9    row9   0      0
vrow10   row10  0      0
vrow11   row11  0      0
vrow12   row12  0      0
vrow13   row13  0      0
vrow14   row14  0      0
vrow15   row15  0      0
vcol0    col0   0      {vdd}
vcol1    col1   0      0
vcol2    col2   0      0
vcol3    col3   0      0
vcol4    col4   0      0
vcol5    col5   0      0
vcol6    col6   0      0
vcol7    col7   0      0
vcol8    col8   0      0
vcol9    col9   0      0
vcol10   col10  0      0
vcol11   col11  0      0
vcol12   col12  0      0
vcol13   col13  0      0
vcol14   col14  0      0
vcol15   col15  0      0

* ============================================================================
* Receiver
* ============================================================================
* The top level's bias block and three parts, with a meter in each bias line.
xbias    bias_det bias_flt bias_cmp bias_string vdd vss bias
xrf      rf_in det_p det_n tie ibias_det vdd vss lufbal_rf
xchannel det_p det_n out_p out_n vcm test atest_p atest_n ibias_flt vdd vss lufbal_channel
xdecide  out_p out_n clk dout trim
+        row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+        col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+        vcm ibias_cmp istring vdd vss lufbal_decide

* ----------------------------------------------------------------------------
* Pins and meters
* ----------------------------------------------------------------------------
catest_p atest_p  0          5p
catest_n atest_n  0          5p
cdout    dout     0          5f          $ sequencer input, estimate

* Each meter reads positive with the current in its usual direction
vdet     bias_det     ibias_det    0
vflt     ibias_flt    bias_flt     0
vcmp     ibias_cmp    bias_cmp     0
vstring  bias_string  istring      0

* ============================================================================
* Ramp and settling
* ============================================================================
.control
save i(vdet) i(vflt) i(vcmp) i(vstring)
tran 25n 150u 0 100n

* Each current is judged by its mean over one clock period, read from its
* running charge. After every falling clock edge the comparator's meter
* current rings from point to point under the trapezoidal rule, by more
* than 10% of its 0.1 uA.
foreach name vdet vflt vcmp vstring
  let charge_$name = integ(i($name))
end
linearize charge_vdet charge_vflt charge_vcmp charge_vstring

* The final value is the mean of the last 10 us, and it must match the
* 10 us before within 1%. A current that is still drifting, or that never
* reached a fifth of its 27 C value, is reported as an error and settle_us
* is left unprinted, which fails the row.
let last   = length(time) - 1
let step   = time[1] - time[0]
let cycle  = 25                $ steps a clock period
let window = 400               $ steps in 10 us
let nominal = vector(4)
let nominal[0] = 0.3u
let nominal[1] = 0.5u
let nominal[2] = 0.1u
let nominal[3] = 0.5u
let settle  = 0
let settled = 1
let leg     = 0
foreach name vdet vflt vcmp vstring
  let charge  = charge_$name
  let final   = (charge[last] - charge[last - window]) / (window * step)
  let earlier = (charge[last - window] - charge[last - 2 * window]) / (window * step)
  if final < 0.2 * nominal[leg]
    echo "startup: $name ends at $&final A, the reference did not start"
    let settled = 0
  else
    if abs(earlier / final - 1) > 0.01
      echo "startup: $name still drifting, $&earlier A then $&final A"
      let settled = 0
    else
      let mean       = (charge[cycle, last] - charge[0, last - cycle]) / (cycle * step)
      let outside    = abs(mean / final - 1) gt 0.1
      let settled_at = vecmax(outside * time[cycle, last])
      if settled_at > time[last - window]
        echo "startup: $name never stays within 10% of $&final A"
        let settled = 0
      end
      if settled_at > settle
        let settle = settled_at
      end
      echo "startup: $name ends at $&final A, settled at $&settled_at s"
    end
  end
  let leg = leg + 1
end

if settled = 1
  let settle_us = settle * 1e6
  echo "settle_us = $&settle_us"
else
  echo "startup: error, a bias current did not settle"
end
.endc

.end
