* ============================================================================
* comparator.spice     Two-pair clocked comparator with output register
* ============================================================================

.subckt comparator out_p out_n ref_p ref_n clk dout ibias vdd vss

* ============================================================================
* Bias and tails
* ============================================================================

* equal large mirror devices for tail match
xreference    ibias      ibias vdd vdd sky130_fd_pr__pfet_01v8     w=4    l=5    ad=1.16   as=1.16   pd=8.58 ps=8.58 $ 20 um2 for tail match
xtail_out_p   tail_out_p ibias vdd vdd sky130_fd_pr__pfet_01v8     w=4    l=5    ad=1.16   as=1.16   pd=8.58 ps=8.58 $ same as reference
xtail_out_n   tail_out_n ibias vdd vdd sky130_fd_pr__pfet_01v8     w=4    l=5    ad=1.16   as=1.16   pd=8.58 ps=8.58 $ same as reference
xtail_ref_p   tail_ref_p ibias vdd vdd sky130_fd_pr__pfet_01v8     w=4    l=5    ad=1.16   as=1.16   pd=8.58 ps=8.58 $ same as reference
xtail_ref_n   tail_ref_n ibias vdd vdd sky130_fd_pr__pfet_01v8     w=4    l=5    ad=1.16   as=1.16   pd=8.58 ps=8.58 $ same as reference

* ============================================================================
* Input pairs
* ============================================================================

* Low-threshold PMOS keeps the sources below 1.4 V at slow_cold with the
* inputs near 0.45 V. Each device sits in its own well tied to its source.

* filter pair
xin_out_p     sum_n out_p tail_out_p tail_out_p sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 1/19, strong inversion for 130 mV range
xin_out_n     sum_p out_n tail_out_n tail_out_n sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 1/19, strong inversion for 130 mV range
xdegenerate_out tail_out_p tail_out_n vss sky130_fd_pr__res_high_po w=0.35 l=300                                       $ about 300 kOhm, flattens the ends

* threshold pair
xin_ref_p     sum_p ref_p tail_ref_p tail_ref_p sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of filter pair
xin_ref_n     sum_n ref_n tail_ref_n tail_ref_n sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of filter pair
xdegenerate_ref tail_ref_p tail_ref_n vss sky130_fd_pr__res_high_po w=0.35 l=300                                       $ copy of filter pair

* ============================================================================
* Preamplifier loads
* ============================================================================
* Diode loads keep the pairs' drains, and so their tails, still. A latch on
* the pairs' drains let the winning drain rise until its device starved, and
* the tail's jump kicked the filter output by several mV through the gate.
xload_p       sum_p      sum_p      vss        vss sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29   as=0.29   pd=2.58 ps=2.58 $ long diode near 0.5 V
xload_n       sum_n      sum_n      vss        vss sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29   as=0.29   pd=2.58 ps=2.58 $ matches xload_p

* ============================================================================
* Latch
* ============================================================================
* Both nodes are precharged to vdd while clk is low. When clk rises the
* copies of the pairs' currents discharge them together, the difference
* integrates, and the PMOS pair regenerates once the nodes fall by its
* threshold. The pairs give only about 0.8 nA a mV, so a latch released at
* its balance point was decided by switch charge instead. The pair has a low
* threshold, because at slow_cold a standard PMOS began to regenerate only
* when the nodes reached the inverters' trip point, and decisions near the
* threshold then alternated.
xcopy_p       latch_p    sum_p      vss        vss sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29   as=0.29   pd=2.58 ps=2.58 $ copies xload_p
xcopy_n       latch_n    sum_n      vss        vss sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29   as=0.29   pd=2.58 ps=2.58 $ copies xload_n
xcross_p      latch_p    latch_n    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold, regenerates before the inverters trip at slow_cold
xcross_n      latch_n    latch_p    vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xcross_p
xprecharge_p  latch_p    clk        vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge while clk is low
xprecharge_n  latch_n    clk        vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xprecharge_p

* ============================================================================
* Decision hold
* ============================================================================
* The latch nodes see only inverter inputs, and every inverter starts each
* evaluation with its output low, so their load never depends on the last
* decision.
xset_p        set        latch_p    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xset_n        set        latch_p    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xclear_p      clear      latch_n    vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xclear_n      clear      latch_n    vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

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
