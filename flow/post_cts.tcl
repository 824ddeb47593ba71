# timing repair once the tree is built
# The SDC is read again so that it sees the built tree. SDC_FILE is gone by this stage,
# so the path comes in as LOGIC_SDC.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
