# port budgets against the built tree, then repair
set ::clock_tree_built 1
read_sdc $::env(ALSRING_SDC)
repair_timing_helper
detailed_placement
