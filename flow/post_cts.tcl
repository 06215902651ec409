# SDC_FILE is unset in this stage, so the SDC comes under its own name.
set ::clock_tree_built 1
read_sdc $::env(CAL_CTRL_SDC)
repair_timing_helper
detailed_placement
