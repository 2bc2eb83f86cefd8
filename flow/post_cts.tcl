# wwb_ctrl timing repair after CTS

# Read the SDC again with the tree built, so that the clocks are propagated during repair.
set ::clock_tree_built 1
source $::env(WWB_SDC)

# repair and legalise
repair_timing_helper
detailed_placement
