# ============================================================================
# stopped_clocks.tcl     Clock activity while the receiver listens
# ============================================================================
# Sourced ahead of the flow's final report, so that its power report gives
# the logic's current while receiving. The trim's gated clock stops once the
# code is latched, and a retrim takes about 70 of every 2^20 cycles, so its
# activity is taken as zero. The ungated clock keeps its full rate.

foreach name {gated_clock} {
  set_power_activity -pins [get_property [get_clocks $name] sources] -density 0
}
