# Final STA of the routed puf_ctrl, run by flow.py in its own openroad session: the slow and fast
# corners together, ORFS's extraction of the routed layout (6_final.spef, the same RC at both corners),
# the committed SDC read afresh after the tree, and a 5 % derate, early and late, on cells and nets.
# Writes the worst setup and hold slack of each corner to $STA_OUT, and the worst paths beside it.

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(PUF_SDC)
# The SDC's set_load comes after the first read: read the parasitics again so that it is timed
read_spef $::env(RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set paths [file rootname $::env(STA_OUT)]_paths.rpt
report_checks -path_delay max -scenes slow -format full_clock_expanded > $paths
report_checks -path_delay min -scenes slow -format full_clock_expanded >> $paths
report_checks -path_delay max -scenes fast -format full_clock_expanded >> $paths
report_checks -path_delay min -scenes fast -format full_clock_expanded >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths
check_setup -verbose >> $paths

set out [open $::env(STA_OUT) w]
foreach corner {slow fast} {
    # -max: setup and recovery checks; -min: hold and removal
    puts $out "setup_slack_${corner}_ns = [sta::worst_slack -max -scene $corner]"
    puts $out "hold_slack_${corner}_ns = [sta::worst_slack -min -scene $corner]"
}
close $out
