# Timing repair after the clock tree

# Reload the constraints so that the port delays count from the built tree
set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)

# Buffer long nets
# The gearbox's nets run across the block from the input side to the output side, and their
# detailed routes broke the antenna rule, which cost a second detailed routing pass.
repair_design -max_wire_length 200 -verbose

repair_timing_helper
detailed_placement
check_placement -verbose
