# ------------------------------------------------------------------------------
# bomvar: timing repair once the sequencer's clock tree is built
# ------------------------------------------------------------------------------
# The port budgets of the SDC count from the registers' mean clock arrival, which exists only
# now: read the SDC again, then repair setup and hold at both corners and legalise.
set ::clock_tree_built 1
source $::env(BOMVAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
