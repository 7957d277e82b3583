# Keep the clock gates again, then repair timing on the built tree
# The flow's own repair after the tree is skipped, because it would run
# while the gates are free.
source [file join [file dirname [info script]] kept_cells.tcl]
piaz_keep_cells
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
