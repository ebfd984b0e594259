* ============================================================================
* sequencer.inc     Co-simulated trim sequencer with its bridges
* ============================================================================

.subckt sequencer clk rst_n test dout tie trim done code7 code6 code5 code4
+ code3 code2 code1 code0 col15 col14 col13 col12 col11 col10 col9 col8 col7
+ col6 col5 col4 col3 col2 col1 col0 row15 row14 row13 row12 row11 row10 row9
+ row8 row7 row6 row5 row4 row3 row2 row1 row0 vdd vss

* ============================================================================
* Inputs
* ============================================================================

* One threshold at mid supply, because a band between in_low and in_high
* reads as unknown and 0 to x to 1 counts as two rising edges in Verilog.
asequencer_input [%vd(rst_n vss) %vd(test vss) %vd(dout vss) %vd(clk vss)]
+ [digital_rst_n digital_test digital_dout digital_clk] sequencer_input

.model sequencer_input adc_bridge
+ in_low     = {0.5*vdd}
+ in_high    = {0.5*vdd}
+ rise_delay = 10p
+ fall_delay = 10p

* ============================================================================
* Logic
* ============================================================================

* d_cosim takes each vector most significant bit first, so in[3:0] is
* rst_n, test, dout, clk and out[42:0] starts at done.
asequencer_logic [digital_rst_n digital_test digital_dout digital_clk]
+ [digital_done digital_tie digital_trim digital_code7 digital_code6
+  digital_code5 digital_code4 digital_code3 digital_code2 digital_code1
+  digital_code0 digital_col15 digital_col14 digital_col13 digital_col12
+  digital_col11 digital_col10 digital_col9 digital_col8 digital_col7
+  digital_col6 digital_col5 digital_col4 digital_col3 digital_col2
+  digital_col1 digital_col0 digital_row15 digital_row14 digital_row13
+  digital_row12 digital_row11 digital_row10 digital_row9 digital_row8
+  digital_row7 digital_row6 digital_row5 digital_row4 digital_row3
+  digital_row2 digital_row1 digital_row0 ] sequencer_logic

.model sequencer_logic d_cosim
+ simulation = "ivlng"
+ sim_args   = ["$ROOT/build/lufbal_sequencer.vvp"]
+ delay      = 10p

* ============================================================================
* Outputs
* ============================================================================

asequencer_output
+ [digital_done digital_tie digital_trim digital_code7 digital_code6
+  digital_code5 digital_code4 digital_code3 digital_code2 digital_code1
+  digital_code0 digital_col15 digital_col14 digital_col13 digital_col12
+  digital_col11 digital_col10 digital_col9 digital_col8 digital_col7
+  digital_col6 digital_col5 digital_col4 digital_col3 digital_col2
+  digital_col1 digital_col0 digital_row15 digital_row14 digital_row13
+  digital_row12 digital_row11 digital_row10 digital_row9 digital_row8
+  digital_row7 digital_row6 digital_row5 digital_row4 digital_row3
+  digital_row2 digital_row1 digital_row0 ]
+ [%vd(done vss) %vd(tie vss) %vd(trim vss) %vd(code7 vss) %vd(code6 vss)
+  %vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss)
+  %vd(code0 vss) %vd(col15 vss) %vd(col14 vss) %vd(col13 vss) %vd(col12 vss)
+  %vd(col11 vss) %vd(col10 vss) %vd(col9 vss) %vd(col8 vss) %vd(col7 vss)
+  %vd(col6 vss) %vd(col5 vss) %vd(col4 vss) %vd(col3 vss) %vd(col2 vss)
+  %vd(col1 vss) %vd(col0 vss) %vd(row15 vss) %vd(row14 vss) %vd(row13 vss)
+  %vd(row12 vss) %vd(row11 vss) %vd(row10 vss) %vd(row9 vss) %vd(row8 vss)
+  %vd(row7 vss) %vd(row6 vss) %vd(row5 vss) %vd(row4 vss) %vd(row3 vss)
+  %vd(row2 vss) %vd(row1 vss) %vd(row0 vss) ] sequencer_output

.model sequencer_output dac_bridge
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {0.5*vdd}
+ input_load = 1f
+ t_rise     = 2n
+ t_fall     = 2n

.ends sequencer
