# Timing repair after the clock tree
set ::clock_tree_built 1
source $::env(CAL_SAR_SDC)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after the post-tree repair failed: $message"
}
check_placement -verbose
