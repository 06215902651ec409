# One corner per session, as sign-off times it, so that no generated clock mixes corners.
read_liberty $::env(CAL_CTRL_LIB)
read_db $::env(CAL_CTRL_ODB)
read_spef $::env(CAL_CTRL_SPEF)

# The SDC measures the tree's mean arrival, so it comes after the parasitics.
set ::clock_tree_built 1
read_sdc $::env(CAL_CTRL_SDC)

puts "corner $::env(CAL_CTRL_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
