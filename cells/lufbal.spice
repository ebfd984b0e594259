* ============================================================================
* lufbal.spice     Lufbal receiver top level and its three parts
* ============================================================================
* The trim sequencer is logic and sits beside the top level in each
* testbench, joined by its tie, trim and select nets. Testbenches that must
* reach a net between blocks (an offset at the filter or comparator input, a
* meter in a bias line) place the bias block and the three parts below
* themselves, which is the whole of what the top level does.

* ============================================================================
* RF part
* ============================================================================
.subckt lufbal_rf rf_in det_p det_n tie ibias_det vdd vss
xcoils   rf_in  mid    open   rf_p   rf_n   vbias_det       coils
xbalun   rf_in  mid    open   rf_p   rf_n   vbias_det  vss  balun
xdet     rf_p   rf_n   vbias_det det_p det_n tie ibias_det vdd vss detector
.ends lufbal_rf

* ============================================================================
* Channel
* ============================================================================
.subckt lufbal_channel det_p det_n out_p out_n vcm test atest_p atest_n ibias_flt vdd vss
xflt     det_p  det_n  out_p  out_n  vcm    ibias_flt  vdd  vss  filter
xmux     out_p  out_n  test   atest_p atest_n vdd vss           testmux
.ends lufbal_channel

* ============================================================================
* Decision
* ============================================================================
.subckt lufbal_decide out_p out_n clk dout trim
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ vcm ibias_cmp istring vdd vss
xcmp     out_p out_n ref_p ref_n clk dout ibias_cmp vdd vss comparator
xdac     row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+        col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+        trim istring ref_p ref_n vcm vdd vss dac

* Estimated wire loads
cw_ref_p ref_p vss 15f   $ estimate, DAC to comparator
cw_ref_n ref_n vss 15f   $ estimate
cw_vcm   vcm   vss 30f   $ estimate, DAC mid tap to both filter stages
.ends lufbal_decide

* ============================================================================
* Top level
* ============================================================================
.subckt lufbal vdd vss rf_in clk test dout tie trim
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ atest_p atest_n
xbias    ibias_det ibias_flt ibias_cmp istring vdd vss bias
xrf      rf_in det_p det_n tie ibias_det vdd vss lufbal_rf
xchannel det_p det_n out_p out_n vcm test atest_p atest_n ibias_flt vdd vss lufbal_channel
xdecide  out_p out_n clk dout trim
+        row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+        col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+        vcm ibias_cmp istring vdd vss lufbal_decide
.ends lufbal
