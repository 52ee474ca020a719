# Papavol logic: after the clock tree (POST_CTS_TCL), the constraints again against the built tree,
# then timing repair at both corners and legal placement.
set ::clock_tree_built 1
source $::env(PAPAVOL_SDC)
repair_timing_helper
detailed_placement
