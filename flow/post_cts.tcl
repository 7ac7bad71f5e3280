# After the clock tree: the SDC again on the built tree, then timing repair at both corners
set ::clock_tree_built 1
read_sdc $::env(HAGLO_SDC)

# repair setup and hold, then legalise what it moved
repair_timing_helper
detailed_placement
check_placement -verbose
