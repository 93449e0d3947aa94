# the flow has unset SDC_FILE by this step, so the path comes under its own name
set ::clock_tree_built 1
source $::env(NENTAP_SDC)
repair_timing_helper
detailed_placement
