Lufbal comparator decisions half a step either side of its trip point
* ============================================================================
* decide.sp     Decisions at plus and minus 0.5 mV after the other sign
* ============================================================================
* The trip point at code 129 is found first, by bisection of the third
* decision of runs at a steady input, because the trim calibrates the
* comparator's own offset. The filter side is then held half a DAC step
* under it, and the code changes to 128 after edge 3 and back to 129 after
* edge 6, so the input lies half a step under, over and under the
* threshold, and each scored decision follows two of the other sign. As in
* a trim, a decision is scored only at the second and third edges after a
* code change. Both codes lie in row 8, so the row lines move by one step
* and the settling after the search's largest jumps stays out of the
* result.

.include ../cells/lufbal.spice

* ============================================================================
* Timing
* ============================================================================
.param period = 625n
.param first  = 0.2u
.param change = 2n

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
* Code, 129 for edges 0 to 3, 128 for 4 to 6 and 129 for 7 to 9
* ============================================================================
vcol0    col0   0      dc 0 pwl(0 0 {first + 3*period + change} 0 {first + 3*period + change + 1n} {vdd}
+        {first + 6*period + change} {vdd} {first + 6*period + change + 1n} 0)
vcol1    col1   0      dc 0 pwl(0 {vdd} {first + 3*period + change} {vdd} {first + 3*period + change + 1n} 0
+        {first + 6*period + change} 0 {first + 6*period + change + 1n} {vdd})
vrow8    row8   0      {vdd}
voff     off    0      0

* ============================================================================
* Filter output, its load resistance and pole capacitor
* ============================================================================
vout_p   drive_p 0     0.43
vout_n   drive_n 0     0.43
rout_p   drive_p out_p 447k
rout_n   drive_n out_n 447k
cout_p   out_p  0      1.5p
cout_n   out_n  0      1.5p

* ============================================================================
* Comparator and DAC
* ============================================================================
xdecide  out_p out_n clk dout trim
+        off off off off off off off off row8 off off off off off off off
+        col0 col1 off off off off off off off off off off off off off off
+        vcm ibias_cmp istring vdd 0 lufbal_decide
cdout    dout   0      5f

* ============================================================================
* Analysis
* ============================================================================
* Readings live in variables, because each analysis opens a new plot.
.control
op
let reading = v(vdd)
set level = $&reading
let reading = v(vdd)/2
set half = $&reading

* threshold of each code, and the common level of the filter side
alter vcol1 dc = $level
op
let reading = v(xdecide.ref_p) - v(xdecide.ref_n)
set upper = $&reading
let reading = v(xdecide.ref_n)
set common = $&reading
alter vcol1 dc = 0
alter vcol0 dc = $level
op
let reading = v(xdecide.ref_p) - v(xdecide.ref_n)
set lower = $&reading
alter vcol0 dc = 0
alter vcol1 dc = $level
save dout xdecide.xcmp.set xdecide.xcmp.clear

* Trip point at code 129, from the decision at edge 2 of a run at a steady
* input. Nine halvings of plus and minus 64 mV leave 0.25 mV.
set low = -0.064
set high = 0.064
set unread = 0
repeat 9
  let probe = ($low + $high)/2
  set probe = $&probe
  let drive = $common + $probe/2
  alter vout_p dc = $&drive
  let drive = $common - $probe/2
  alter vout_n dc = $&drive
  tran 1n 2.05u 0 1n
  let decided = -1
  meas tran decided find v(dout) at=2.0125u
  if decided lt -0.5
    let count = $unread + 1
    set unread = $&count
  end
  if decided gt $half
    set high = $probe
  else
    set low = $probe
  end
end
let trip = ($low + $high)/2
set trip = $&trip

* half a step under the trip point
let drive = $common + ($trip - ($upper - $lower)/2)/2
alter vout_p dc = $&drive
let drive = $common - ($trip - ($upper - $lower)/2)/2
alter vout_n dc = $&drive
tran 1n 6.45u 0 1n

* dout must be low after edges 2, 3, 8 and 9 (code 129) and high after
* edges 5 and 6 (code 128)
let wrong = 0
let scored = 0
foreach edge 2 3 5 6 8 9
  let when = 0.2u + ($edge + 0.9)*625n
  let decided = -1
  meas tran decided find v(dout) at=$&when
  if decided lt -0.5
    let count = $unread + 1
    set unread = $&count
  end
  let expected = ($edge eq 5) + ($edge eq 6)
  let seen = decided gt $half
  if seen ne expected
    let wrong = wrong + 1
  end
  let scored = scored + 1
end

* Time to decide: from each scored rising edge to the rise of the first of
* set and clear through half the supply, the latest over the scored edges.
* A decision that reaches neither within the high phase counts as the whole
* phase, 312.5 ns, because the hold latch then keeps the last decision.
let either = v(xdecide.xcmp.set)*(v(xdecide.xcmp.set) ge v(xdecide.xcmp.clear)) + v(xdecide.xcmp.clear)*(v(xdecide.xcmp.set) lt v(xdecide.xcmp.clear))
let decide_ns = 0
foreach edge 2 3 5 6 8 9
  let start = 0.2u + $edge*625n
  let finish = start + 312.5n
  let t_either = finish
  meas tran t_either when either=$half rise=1 from=$&start to=$&finish
  let taken = 1e9*(t_either - start)
  let decide_ns = decide_ns*(decide_ns ge taken) + taken*(decide_ns lt taken)
end
* End of the time to decide

let offset_mv = 1000*($trip - $upper)
let step_mv = 1000*($upper - $lower)
echo "offset_mv = $&offset_mv"
echo "step_mv = $&step_mv"
echo "scored = $&scored"
echo "unread = $unread"
* a decision that was not read counts as wrong
let wrong = wrong + $unread
echo "wrong_decisions = $&wrong"
echo "decide_ns = $&decide_ns"
.endc

.end
