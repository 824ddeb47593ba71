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

# strobe clock gate
# The and2 passes no glitch only if strobe_en settles while clk is low, after the falling edge
# that launches it and before the next rising edge. OpenSTA infers a clock-gating check only
# where the gated clock reaches a register, and this one leaves through a port, so we set the
# same check as two data checks on the gate's pins. A data check is zero-cycle, so the setup
# multiplier of 1 moves it to the next rising edge and the hold multiplier of -1 puts the hold
# on the falling edge that launched strobe_en. logic_flow reports both as the gating slack.
set strobe_gate {}
foreach cell [get_fanin -to [get_ports strobe] -flat -only_cells] {
  if {[string match sg13g2_and2_* [get_property $cell ref_name]]} {
    lappend strobe_gate $cell
  }
}
if {[llength $strobe_gate] != 1} {
  error "expected one and2 gating clk onto strobe, found [llength $strobe_gate]"
}

set strobe_gate_clock {}
set strobe_gate_enable {}
foreach pin [get_pins -of_objects $strobe_gate -filter "direction == input"] {
  if {[llength [get_property $pin clocks]]} {
    lappend strobe_gate_clock $pin
  } else {
    lappend strobe_gate_enable $pin
  }
}
if {[llength $strobe_gate_clock] != 1 || [llength $strobe_gate_enable] != 1} {
  error "the strobe gate needs one clock input and one enable input"
}

set_data_check -rise_from $strobe_gate_clock -to $strobe_gate_enable -setup 0.0
set_data_check -fall_from $strobe_gate_clock -to $strobe_gate_enable -hold 0.0
set_multicycle_path -setup 1 -through $strobe_gate_enable
set_multicycle_path -hold -1 -through $strobe_gate_enable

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
