# Repair after the clock tree
# The stock repair after CTS is skipped and done here instead, once the SDC
# has been read again with the tree built, so the port delays follow the
# clock latency of the registers.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
