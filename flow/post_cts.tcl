# timing repair against the built tree
# The flow's own repair after the tree is skipped, because the port delays only follow the tree once the
# SDC is read again with the tree marked as built. SDC_FILE is gone by this stage, so the config passes
# the path as DECIMATOR_SDC.
set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
