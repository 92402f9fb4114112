# SDC_FILE is unset by now, so the constraints are read again under our own variable. With the
# tree marked as built, the SDC propagates the clock.
set ::clock_tree_built 1
source $::env(TAC8T_SDC)
estimate_parasitics -placement

# Every latch borrows time, so OpenSTA gives each D pin a setup slack of exactly 0 and hold
# repair would add no delay at all. Hold is repaired with setup violations allowed, and the
# margin to the closing edge is checked afterwards at each corner by tac8t.flow_bench.
repair_timing_helper -hold -allow_setup_violations

detailed_placement
check_placement -verbose
