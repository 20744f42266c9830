# Timing repair on the built clock tree

# Read the constraints again so the port budgets count from the tree
set ::clock_tree_built 1
read_sdc $::env(BUSRO_SDC)

# Repair setup and hold at both corners
estimate_parasitics -placement
repair_timing_helper

# Legalize the repaired cells
detailed_placement
check_placement -verbose
