# Time the port budgets against the built tree before repair, so that repair and the later
# stages see the same budgets. SDC_FILE is no longer set at this stage, hence CONTROL_SDC.
set ::clock_tree_built 1
source $::env(CONTROL_SDC)
estimate_parasitics -placement

repair_timing_helper

if { [catch { detailed_placement } message] } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
