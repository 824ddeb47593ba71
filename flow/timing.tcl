# Slack and power of the routed sar_logic at one Liberty corner, for benches/logic_flow.py
# env: LOGIC_RESULTS, LOGIC_LIBERTY, LOGIC_SDC, LOGIC_RCX_RULES, LOGIC_RC_SCALE, LOGIC_SPEF (written here)

read_db $::env(LOGIC_RESULTS)/6_final.odb
read_liberty $::env(LOGIC_LIBERTY)

set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)

# parasitics
# The platform's rules are nominal, so the extracted wires are scaled for the corner.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(LOGIC_RCX_RULES)
set scale $::env(LOGIC_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(LOGIC_SPEF)
read_spef $::env(LOGIC_SPEF)

puts "== check_setup"
check_setup -verbose

puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4

# strobe clock gate, set in the SDC as a pair of data checks
puts "== gating"
foreach side {max min} {
  foreach end [find_timing_paths -to $::strobe_gate_enable -path_delay $side] {
    puts "gating slack $side [format %.4f [get_property $end slack]]"
  }
}
report_checks -to $::strobe_gate_enable -path_delay min_max -format full_clock_expanded -digits 4

puts "== power"
report_power -digits 6

puts "== limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "== paths"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
