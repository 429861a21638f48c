# TIMING REPAIR AFTER THE TREE
# The flow has unset SDC_FILE by now, so the constraints come from SEQUENCER_SDC.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
