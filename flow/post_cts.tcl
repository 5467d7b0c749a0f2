# Timing repair after the clock tree

# Read the constraints again with the tree built
# SDC_FILE is unset at this stage, so the path comes as RX_LOGIC_SDC.
set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
