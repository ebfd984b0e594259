Lufbal tie case testbench
* ============================================================================
* case_tie.sp     Filter output under a burst with the tie on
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

* ============================================================================
* Supply and static controls
* ============================================================================
* The tie is on, as during a trim. Code 128 selects row 8 and column 0, the
* middle of the range. The comparator clock is stopped, so the filter sees
* its real load and vcm without kickback.
vsupply  vdd    0      {vdd}
vclock   clk    0      0
vtest    test   0      0
vtie     tie    0      {vdd}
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
* Receiver
* ============================================================================
xdut vdd 0 rf_in clk test dout tie trim
+ rowoff rowoff rowoff rowoff rowoff rowoff rowoff rowoff row8 rowoff rowoff rowoff rowoff rowoff rowoff rowoff
+ col0 coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff
+ atest_p atest_n lufbal
catest_p atest_p 0     5p
catest_n atest_n 0     5p
cdout    dout   0      5f

.control
set noaskquit
save xdut.out_p xdut.out_n

* Only the burst runs at carrier resolution, so the maximum step is set, to
* 10 ns, at which the latch's decisions hold (design note 38).
let stop = burst_start + burst_len + 1u
tran 5n $&stop 0 10n

* ----------------------------------------------------------------------------
* Largest move against the idle mean
* ----------------------------------------------------------------------------
let output = v(xdut.out_p) - v(xdut.out_n)
let idle_from = burst_start - 2u
meas tran idle avg output from=$&idle_from to=$&burst_start
meas tran high max output from=$&burst_start to=$&stop
meas tran low  min output from=$&burst_start to=$&stop
let idle_mv = idle * 1e3
let change_mv = 1e3 * max(abs(high - idle), abs(low - idle))
echo "idle_mv = $&idle_mv"
echo "change_mv = $&change_mv"
.endc
.end
