# Irisum timing repair after the clock tree

# Read the project SDC again with the tree built
set ::clock_tree_built 1
read_sdc $::env(IRISUM_SDC)

# Repair setup and hold at both corners
repair_timing_helper

# Legalise the repaired placement
detailed_placement
check_placement -verbose
