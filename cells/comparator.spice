* ============================================================================
* comparator.spice     Two-pair clocked comparator with output register
* ============================================================================

.subckt comparator out_p out_n ref_p ref_n clk dout ibias vdd vss

* ============================================================================
* Bias and tails
* ============================================================================
xreference    ibias      ibias      vdd        vdd sky130_fd_pr__pfet_01v8 w=2    l=5    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 0.05 uA from the bias block, one unit
xtail_out1    tail_out   ibias      vdd        vdd sky130_fd_pr__pfet_01v8 w=2    l=5    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ five units a pair, 0.25 uA
xtail_out2    tail_out   ibias      vdd        vdd sky130_fd_pr__pfet_01v8 w=2    l=5    ad=0.58  as=0.58  pd=4.58  ps=4.58
xtail_out3    tail_out   ibias      vdd        vdd sky130_fd_pr__pfet_01v8 w=2    l=5    ad=0.58  as=0.58  pd=4.58  ps=4.58
xtail_out4    tail_out   ibias      vdd        vdd sky130_fd_pr__pfet_01v8 w=2    l=5    ad=0.58  as=0.58  pd=4.58  ps=4.58
xtail_out5    tail_out   ibias      vdd        vdd sky130_fd_pr__pfet_01v8 w=2    l=5    ad=0.58  as=0.58  pd=4.58  ps=4.58
xtail_ref1    tail_ref   ibias      vdd        vdd sky130_fd_pr__pfet_01v8 w=2    l=5    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ matches the filter pair's tail
xtail_ref2    tail_ref   ibias      vdd        vdd sky130_fd_pr__pfet_01v8 w=2    l=5    ad=0.58  as=0.58  pd=4.58  ps=4.58
xtail_ref3    tail_ref   ibias      vdd        vdd sky130_fd_pr__pfet_01v8 w=2    l=5    ad=0.58  as=0.58  pd=4.58  ps=4.58
xtail_ref4    tail_ref   ibias      vdd        vdd sky130_fd_pr__pfet_01v8 w=2    l=5    ad=0.58  as=0.58  pd=4.58  ps=4.58
xtail_ref5    tail_ref   ibias      vdd        vdd sky130_fd_pr__pfet_01v8 w=2    l=5    ad=0.58  as=0.58  pd=4.58  ps=4.58

* ============================================================================
* Input pairs
* ============================================================================
* Standard-threshold PMOS keeps the tails' drains near 1.3 V, so the sum
* nodes have room to swing at fast_hot. Each pair sits in its own well at
* its tail.

* filter pair
xin_out_p     sum_n      out_p      src_out_p  tail_out sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um2 for offset, near weak inversion for noise
xin_out_n     sum_p      out_n      src_out_n  tail_out sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xin_out_p
xdeg_out_p    src_out_p  tail_out   vss sky130_fd_pr__res_high_po w=0.35 l=100                                          $ about 100 kOhm, widens the range
xdeg_out_n    src_out_n  tail_out   vss sky130_fd_pr__res_high_po w=0.35 l=100                                          $ matches xdeg_out_p

* threshold pair
xin_ref_p     sum_p      ref_p      src_ref_p  tail_ref sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of filter pair
xin_ref_n     sum_n      ref_n      src_ref_n  tail_ref sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of filter pair
xdeg_ref_p    src_ref_p  tail_ref   vss sky130_fd_pr__res_high_po w=0.35 l=100                                          $ copy of filter pair
xdeg_ref_n    src_ref_n  tail_ref   vss sky130_fd_pr__res_high_po w=0.35 l=100                                          $ copy of filter pair

* ============================================================================
* Preamplifier loads
* ============================================================================
* The sinks carry the pairs' current, and their gates sit at the sense
* resistors' centre, so they hold the common level and leave the
* differential load to the resistors. Source resistors keep the sinks'
* current noise near that of a resistor with the same drop. The sense
* resistors' own capacitance, with the latch inputs, sets the pole.
xsink_p       sum_p      centre     sink_p     vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.25 uA, both pairs' share
xsink_n       sum_n      centre     sink_n     vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xsink_p
xsource_p     sink_p     vss        vss sky130_fd_pr__res_high_po w=0.35 l=1000                                        $ about 1 MOhm, 0.3 V drop
xsource_n     sink_n     vss        vss sky130_fd_pr__res_high_po w=0.35 l=1000                                        $ matches xsource_p
xsense_p      sum_p      centre     vss sky130_fd_pr__res_high_po w=0.35 l=2600                                        $ about 2.6 MOhm, gain near 4 at tt
xsense_n      sum_n      centre     vss sky130_fd_pr__res_high_po w=0.35 l=2600                                        $ matches xsense_p

* ============================================================================
* Latch
* ============================================================================
* Both nodes are precharged to vdd while clk is low. When clk rises the
* copies discharge them together, the difference integrates, and the PMOS
* pair regenerates once the nodes fall by its threshold. Each copy has two
* thirds of its sink's W/L on a resistor with the same drop, so its current
* follows the sink's over corners. That current, 0.17 uA at tt, lets the
* winning node of the drawn latch reach its inverter's trip point within
* about 190 ns at slow_cold, well inside the 312 ns high phase; copies of a
* third let it take 300 ns. The pair has a low threshold,
* because at slow_cold a standard PMOS began to regenerate only when the
* nodes reached the inverters' trip point, and decisions near the threshold
* then alternated.
xcopy_p       latch_p    sum_p      copy_p     vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two thirds of xsink_p's W/L; short, so its gate adds little to the pole
xcopy_n       latch_n    sum_n      copy_n     vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xcopy_p
xcopy_source_p copy_p    vss        vss sky130_fd_pr__res_high_po w=0.35 l=1500                                        $ one and a half times xsource_p, same drop
xcopy_source_n copy_n    vss        vss sky130_fd_pr__res_high_po w=0.35 l=1500                                        $ matches xcopy_source_p
* Each neutralising device is a copy's gate area on the other half's latch
* node, as a MOS capacitor. When the winning node falls, its copy leaves
* saturation and takes charge from its sum node; the device on that node
* takes the same from the other sum node, so the kick is common to both
* and leaves no memory of the decision at the next edge.
xneutral_p    latch_n    sum_p      latch_n    vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized by the memory bench, near zero at all corners
xneutral_n    latch_p    sum_n      latch_p    vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xneutral_p
xcross_p      latch_p    latch_n    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, regenerates before the inverters trip at slow_cold
xcross_n      latch_n    latch_p    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xcross_p
xprecharge_p  latch_p    clk        vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while clk is low
xprecharge_n  latch_n    clk        vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xprecharge_p

* ============================================================================
* Decision hold
* ============================================================================
* The latch nodes see only inverter inputs, and every inverter starts each
* evaluation with its output low, so their load never depends on the last
* decision. The copies pull a latch node down slowly, so the set and clear
* inverters are long, to keep their crowbar current small while it passes
* their trip point.
xset_p        set        latch_p    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, less crowbar on the slow fall
xset_n        set        latch_p    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xset_p
xclear_p      clear      latch_n    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xset_p
xclear_n      clear      latch_n    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xset_p

* NOR hold latch, set and clear active high
xhold_p1      hold_mid   clear      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhold_p2      held       held_b     hold_mid   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhold_n1      held       clear      vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhold_n2      held       held_b     vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhold_b_p1    hold_b_mid set        vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhold_b_p2    held_b     held       hold_b_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhold_b_n1    held_b     set        vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhold_b_n2    held_b     held       vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* ============================================================================
* Output register
* ============================================================================
* The keepers are long, because both inverters of clk switch in turn and the
* slave's pass gate opens while its keeper still holds. With minimum keepers
* the slave's old value drove master_b back through the opening gate, and a
* changed decision reached dout one clock late.

* clock phases
xclock_b_p    clk_b      clk        vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xclock_b_n    clk_b      clk        vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xclock_p      clk_d      clk_b      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xclock_n      clk_d      clk_b      vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* master, open while clk is high
xmaster_gate_n master    clk_d      held       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmaster_gate_p master    clk_b      held       vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmaster_inv_p master_b   master     vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmaster_inv_n master_b   master     vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmaster_fb_p  master_fb  master_b   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmaster_fb_n  master_fb  master_b   vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmaster_keep_n master    clk_b      master_fb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmaster_keep_p master    clk_d      master_fb  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* slave, open while clk is low
xslave_gate_n slave      clk_b      master_b   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xslave_gate_p slave      clk_d      master_b   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xslave_inv_p  dout       slave      vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xslave_inv_n  dout       slave      vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xslave_fb_p   slave_fb   dout       vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xslave_fb_n   slave_fb   dout       vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xslave_keep_n slave      clk_d      slave_fb   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xslave_keep_p slave      clk_b      slave_fb   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

.ends comparator
