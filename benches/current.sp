Lufbal supply current testbench
* ============================================================================
* current.sp     Supply current after a test-mode trim
* ============================================================================

.include ../cells/lufbal.spice
.include sequencer.inc
.option klu

* ============================================================================
* Timing
* ============================================================================
.param period    = 625n
.param test_fall = 5u
.param window    = {96*period}

* ============================================================================
* Supply, clock and controls
* ============================================================================
vsupply  vdd    0      {vdd}
vclock   clk    0      pulse(0 {vdd} 0 1n 1n {period/2 - 1n} {period})
vreset   rst_n  0      pwl(0 0 1u 0 1.002u {vdd})
vtest    test   0      pwl(0 {vdd} {test_fall} {vdd} {test_fall + 2n} 0)
rsource  rf_in  0      50

* ============================================================================
* Receiver and sequencer
* ============================================================================
xdut vdd 0 rf_in clk test dout tie trim
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ atest_p atest_n lufbal
xsequencer clk rst_n test dout tie trim done code7 code6 code5 code4 code3 code2 code1 code0
+ col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0
+ row15 row14 row13 row12 row11 row10 row9 row8 row7 row6 row5 row4 row3 row2 row1 row0
+ vdd 0 sequencer
catest_p atest_p 0     5p
catest_n atest_n 0     5p

.tran 5n {window + 8*period} 0 10n

* ============================================================================
* Measures
* ============================================================================
* Eight whole clock cycles after the trim, so the comparator's switching is in.
.meas tran done_at  when v(done) = {0.5*vdd} rise=1
.meas tran idd      avg  i(vsupply) from={window} to={window + 8*period}
.meas tran idd_ua   param='(done_at < window) * -idd * 1e6 + (done_at >= window) * 1e3'
.end
