# The stage reads 4_cts.sdc, which OpenSTA's write_sdc has stripped of -source_latency_included,
# so our own constraints are read again before the repair after global routing.
set ::clock_tree_built 1
source $::env(TAC8T_SDC)
