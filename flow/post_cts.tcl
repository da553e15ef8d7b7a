# After the tree: port budgets count from the registers' mean clock arrival, so the SDC is read again
# with the tree built, and timing is repaired against it (SKIP_CTS_REPAIR_TIMING = 1 skipped the stock repair)
set ::clock_tree_built 1
source $::env(TRIM_SAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
