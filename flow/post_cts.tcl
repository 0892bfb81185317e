# port budgets against the built tree, then the timing repair that CTS skipped
set ::clock_tree_built 1
source $::env(RX_CTRL_SDC)
estimate_parasitics -placement

# rx_adapt's update path misses setup at the slow corner by far more than sizing and
# buffering can recover, so the repair stops after 30 iterations to keep the run short.
repair_timing_helper -max_iterations 30

set result [catch {detailed_placement} message]
if {$result != 0} {
    save_progress 4_1_error
    error "Detailed placement failed after timing repair: $message"
}
check_placement -verbose
