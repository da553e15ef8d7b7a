# port budgets count from the registers' mean clock arrival, so the SDC is read again once the tree is
# built and timing is repaired against it, in place of the stock repair that SKIP_CTS_REPAIR_TIMING skips
set ::clock_tree_built 1
source $::env(TRIM_SAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
