Lufbal receive testbench
* ============================================================================
* receive.sp     Trim, silence, then a -32 dBm burst
* ============================================================================

.include ../cells/lufbal.spice
.include sequencer.inc
.option klu

* ============================================================================
* Timing and level
* ============================================================================
* The burst starts 2.375 us before a rising clock edge, so the last edge
* inside it comes as early as the asynchronous clock allows.
.param period      = 625n
.param test_fall   = 5u
.param burst_start = {104*period - 2.375u}
.param burst_len   = 3u
.param last_edge   = {burst_start + 2.375u}
.param power_dbm   = -32
.param source_emf  = {2*sqrt(2*50*1m*pwr(10, power_dbm/10))}

* ============================================================================
* Supply, clock and controls
* ============================================================================
vsupply  vdd    0      {vdd}
vclock   clk    0      pulse(0 {vdd} 0 1n 1n {period/2 - 1n} {period})
vreset   rst_n  0      pwl(0 0 1u 0 1.002u {vdd})
vtest    test   0      pwl(0 {vdd} {test_fall} {vdd} {test_fall + 2n} 0)

* ============================================================================
* RF source, 50 ohm
* ============================================================================
vcarrier carrier 0     sin(0 1 2.45g)
venvelope envelope 0   pwl(0 0 {burst_start} 0 {burst_start + 5n} 1 {burst_start + burst_len} 1 {burst_start + burst_len + 5n} 0)
bsource  source 0      v = {source_emf} * v(carrier) * v(envelope)
rsource  source rf_in  50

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

* The carrier reaches the detector through the balun's coils and capacitors,
* whose truncation error sets about eight steps a carrier cycle inside the
* burst. Outside it the maximum step is 10 ns, because the latch integrates
* and regenerates 100 to 200 ns after each rising edge, and with 25 ns steps
* its decisions near the threshold came out wrong (design note 38).
.tran 5n {burst_start + burst_len + 0.5u} 0 10n

* ============================================================================
* Measures
* ============================================================================
.meas tran done_at      when v(done) = {0.5*vdd} rise=1
.meas tran idle_tied    avg  par('v(xdut.out_p) - v(xdut.out_n)') from={test_fall - 2u} to={test_fall}
.meas tran idle_free    avg  par('v(xdut.out_p) - v(xdut.out_n)') from={burst_start - 2u} to={burst_start}
.meas tran burst_end    avg  par('v(xdut.out_p) - v(xdut.out_n)') from={burst_start + burst_len - 80n} to={burst_start + burst_len - 10n}
.meas tran burst_edge   avg  par('v(xdut.out_p) - v(xdut.out_n)') from={last_edge - 80n} to={last_edge - 10n}
.meas tran silence_high max  v(dout) from={burst_start - 5*period} to={burst_start}
.meas tran dout_last    find v(dout) at={last_edge + 0.5u}
.meas tran code_bits    find par('128*(v(code7) > 0.5*vdd) + 64*(v(code6) > 0.5*vdd) + 32*(v(code5) > 0.5*vdd) + 16*(v(code4) > 0.5*vdd) + 8*(v(code3) > 0.5*vdd) + 4*(v(code2) > 0.5*vdd) + 2*(v(code1) > 0.5*vdd) + (v(code0) > 0.5*vdd)') at={burst_start}

.meas tran trim_done_us     param='done_at * 1e6'
.meas tran idle_tied_mv     param='idle_tied * 1e3'
.meas tran idle_released_mv param='idle_free * 1e3'
.meas tran rise_mv          param='(burst_end - idle_free) * 1e3'
.meas tran rise_edge_mv     param='(burst_edge - idle_free) * 1e3'
.meas tran trim_code        param='code_bits'
.meas tran decisions_ok     param='(done_at < burst_start - 5*period) * (silence_high < 0.5*vdd) * (dout_last > 0.5*vdd)'
.end
