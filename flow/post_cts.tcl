# Timing repair once the tree is built

# The port budgets count from the built tree's mean arrival, so the
# constraints are read again before repair. The flow's own repair after the
# tree is skipped for this reason.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
