# ============================================================================
# sequencer.sdc     Sequencer clocks, ports and derates
# ============================================================================

current_design lufbal_sequencer

set period        625.0
set port_budget   [expr {0.2 * $period}]

# ============================================================================
# Clocks
# ============================================================================

create_clock -name clk -period $period [get_ports {in[0]}]

# The output pin of the gate that drives a named net, so that a clock can be
# put on a leaf pin whatever name synthesis gave the gate.
proc driver_pin {net} {
  set pins [get_pins -quiet -of_objects [get_nets $net] -filter "direction == output"]
  if {[llength $pins] != 1} {
    error "net $net has [llength $pins] driver pins, not one"
  }
  return $pins
}

# The latch and AND gate stop the clock once the trim has finished. A
# combinational clock on the gate's output keeps OpenSTA from tracing the
# clock's late latency through the enable's latch, and is the master of any
# clock divided behind the gate.
create_generated_clock -name gated_clock -combinational \
  -source [get_ports {in[0]}] [driver_pin gated_clock]

# ============================================================================
# Ports
# ============================================================================
# in is {rst_n, test, dout, clk}. The comparator's register changes dout on
# the falling edge.

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  -clock clk -clock_fall -max $port_budget [get_ports {in[1]}]
set_input_delay  -clock clk -clock_fall -min 0            [get_ports {in[1]}]

# RST_N and TEST come from the host or the tester, asynchronous to CLK. They
# keep a bound on their delay to every register and gate, and no hold check,
# because synthesis folds RST_N into the enable latch's gate and a gating
# hold check against the clock's falling edge would then be false.
set_input_delay  -clock clk 0 [get_ports {in[3] in[2]}]
set_max_delay    $port_budget -ignore_clock_latency -from [get_ports {in[3] in[2]}]
set_false_path   -hold -from [get_ports {in[3] in[2]}]

set_output_delay -clock clk -max $port_budget [all_outputs]
set_output_delay -clock clk -min 0            [all_outputs]

# ============================================================================
# Variation
# ============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05
