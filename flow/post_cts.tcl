# SDC_FILE is unset by this stage, so the constraints come back under a name of our own.
set ::clock_tree_built 1
read_sdc $::env(JERBOA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
