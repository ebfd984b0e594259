Lufbal noise testbench
* ============================================================================
* noise.sp     Noise at the comparator input, 1 kHz to 10 MHz
* ============================================================================
* Small-signal estimate with the comparator held in reset, since ngspice has
* no periodic noise analysis. The 50 ohm source's own noise is included.
* Every device's share goes to shares.txt for noiseshare.py, and the shares
* at the preamplifier output go to preamp.txt with its gain in gain.txt, so
* that the comparator's own decision noise can be referred to its input.

.include ../cells/lufbal.spice

* ============================================================================
* Supply and static controls
* ============================================================================
* Code 128 selects row 8 and column 0, the middle of the range.
vsupply  vdd    0      {vdd}
rsource  source rf_in  50
vsource  source 0      dc 0 ac 1
vclock   clk    0      0
vtest    test   0      0
vtie     tie    0      0
vtrim    trim   0      0
vrowon   row8   0      {vdd}
vcolon   col0   0      {vdd}
vrowoff  rowoff 0      0
vcoloff  coloff 0      0

xdut vdd 0 rf_in clk test dout tie trim
+ rowoff rowoff rowoff rowoff rowoff rowoff rowoff rowoff row8 rowoff rowoff rowoff rowoff rowoff rowoff rowoff
+ col0 coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff coloff
+ atest_p atest_n lufbal
catest_p atest_p 0     5p
catest_n atest_n 0     5p
cdout    dout   0      5f

.control
noise v(xdut.out_p, xdut.out_n) vsource dec 40 1k 10meg 1
setplot noise2
let rms_mv = onoise_total * 1e3
print rms_mv
print all > shares.txt

* preamplifier output
noise v(xdut.xdecide.xcmp.sum_p, xdut.xdecide.xcmp.sum_n) vsource dec 40 1k 10meg 1
setplot noise4
print all > preamp.txt
ac lin 1 1k 1k
let preamp_gain = mag(v(xdut.xdecide.xcmp.sum_p) - v(xdut.xdecide.xcmp.sum_n)) / mag(v(xdut.out_p) - v(xdut.out_n))
print preamp_gain > gain.txt
.endc
.end
