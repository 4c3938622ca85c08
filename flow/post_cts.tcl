# After the clock tree: source the SDC again so that the port delays count from the built tree's mean
# clock arrival, then repair setup and hold at both corners and legalise the new cells.
set ::clock_tree_built 1
source $::env(PUF_SDC)
# the SDC's set_load is timed only once the parasitics are estimated again
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
