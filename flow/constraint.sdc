current_design tac8t_ctrl

# CORNER FIGURES
# OPEN's source latency L is the CLK-to-OPEN delay of tac8t_timing (read.open_delay_ns of the read
# bench in the whole sign-off run of 2026-12-25, `signoff run signoff/tac8t.toml` on a clean clone).
# Each Liberty corner takes the larger figure of the corners it stands for, because a later close
# of the latches is the worse hold case: slow 0.104 ns (ss 1.0 V -40 C, above sf and fs), typical
# 0.064 ns (tt 1.2 V 125 C) and fast 0.052 ns (ff 1.32 V 125 C). OpenSTA holds one latency for
# all corners, so the flow repairs with the slow figure, and each corner is timed afterwards in a
# session of its own.
set open_latency_by_corner {slow 0.104 typical 0.064 fast 0.052}
set timing_corner slow
if {[info exists ::env(TAC8T_TIMING_CORNER)]} {
  set timing_corner $::env(TAC8T_TIMING_CORNER)
}
if {![dict exists $open_latency_by_corner $timing_corner]} {
  error "constraint.sdc: unknown timing corner '$timing_corner'"
}
set open_latency [dict get $open_latency_by_corner $timing_corner]

# The derates come from the flow script, which measures the 1.0 V slow-down of the slow corner.
foreach name {TAC8T_LATE_DERATE TAC8T_EARLY_DERATE} {
  if {![info exists ::env($name)]} {
    error "constraint.sdc: $name is not set; run the flow through tac8t.flow_bench"
  }
}

# CLOCK
# OPEN falls L after the rising CLK edge, which closes the latches, and rises again in the low
# phase of CLK once the far-end wordline replica has switched. The clock's falling edge is put at
# the rising CLK edge (time 0) and its rising edge at 14 ns, about when OPEN rises.
set period 25.0
create_clock -name open -period $period -waveform {14.0 25.0} [get_ports open]
set_clock_latency -source $open_latency [get_clocks open]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks open]
}

# INPUTS
# Inputs change 0.3 ns after the rising CLK edge and settle 2 ns before the next one. Both delays
# count from the CLK edge itself, so they include OPEN's source latency. Without
# -source_latency_included OpenSTA adds L to the input delay too, and L cancels out of the hold
# check. OpenSTA's write_sdc drops that option, so every step that times hold reads this file.
set inputs [get_ports {rst_n men wen addr[*] din[*]}]
set_input_delay -clock open -clock_fall -min 0.3 -source_latency_included $inputs
set_input_delay -clock open -clock_fall -max [expr {$period - 2.0}] -source_latency_included $inputs
set_input_transition 0.1 [concat $inputs [get_ports open]]

# OUTPUTS
# The outputs drive the macro's transistor buffers, about 5 fF of gate each. They get no output
# delay, which the flow does not need.
set_load 0.005 [get_ports {men_q read_q write_q addr_q[*] din_q[*]}]

# DERATES
set_timing_derate -late $::env(TAC8T_LATE_DERATE)
set_timing_derate -early $::env(TAC8T_EARLY_DERATE)
