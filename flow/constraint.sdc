# sar_logic timing, read by the flow and by benches/logic_flow.py
current_design sar_logic

set clk_period 15.625

# clocks
create_clock -name clk -period $clk_period [get_ports clk]

# The comparator strobe is clk gated by strobe_en, which changes on the falling edge while
# clk is low. A combinational generated clock keeps its latency on the clock path and not
# through the enable register.
create_generated_clock -name strobe -source [get_ports clk] -combinational [get_ports strobe]

# latency from the built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# comparator decision
# cmp settles within 3 ns of the strobe's rising edge and is taken on the next falling
# edge of clk. The latch holds it until the next strobe, so its earliest change is at the strobe.
set_input_delay -clock strobe -max 3.0 [get_ports cmp]
set_input_delay -clock strobe -min 0.0 [get_ports cmp]

# asynchronous inputs
set_input_delay -clock clk 0.0 [get_ports {pd rst_n}]

# pd and rst_n set the power-down synchronizer without a clock, and their release is
# caught by two flops. The path is bounded at one period and has no hold requirement.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]

# The idle reset of the counter and the bit trials comes from the synchronizer's last flop, so
# its recovery and removal are ordinary timed paths. The rst_n clear of dout is covered above and
# may release at any clock phase, because dout holds zero until the warm-up frame has passed.

# outputs to the analog buffers
# Every output must settle within 2 ns of the clock edge that launches it, which leaves the
# rest of the half cycle to the CDAC. The delay counts back from the next edge of the same sense.
set output_budget 2.0
set rising_outputs [get_ports {sample idle sleep drdy dout[*]}]
set falling_outputs [get_ports {en lift dac[*]}]
set_output_delay -clock clk -max [expr {$clk_period - $output_budget}] $rising_outputs
set_output_delay -clock clk -min 0.0 $rising_outputs
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $output_budget}] $falling_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $falling_outputs

# The strobe port carries the strobe clock itself, so it gets no output delay. Its lateness
# is already in the cmp paths above.

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
