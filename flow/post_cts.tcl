# timing repair after the tree
# The SDC is read again once the tree is built, so that repair sees the propagated clock that the SDC then sets.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper

source $::env(PROJECT_ROOT)/flow/padding.tcl
detailed_placement
check_placement -verbose
estimate_parasitics -placement
