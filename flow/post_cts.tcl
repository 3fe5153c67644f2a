# Repair timing on the built tree

# Read the constraints again with the tree built
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)
estimate_parasitics -placement

# Repair setup and hold
repair_timing_helper

# Legalise the repaired placement
detailed_placement
check_placement -verbose
