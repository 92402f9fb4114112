# DESIGN
read_liberty $::env(TAC8T_LIBERTY)
read_db $::env(TAC8T_RESULTS)/6_final.odb
read_spef $::env(TAC8T_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(TAC8T_SDC)

set inputs [get_ports {rst_n men wen addr[*] din[*]}]
set report_options {-format full_clock_expanded -digits 4}

# CHECKS
puts "@@ check_setup"
check_setup -verbose

# WORST PATHS
foreach delay {min max} {
  puts "@@ endpoints $delay"
  report_checks -path_delay $delay -group_path_count 1000 -endpoint_path_count 1 {*}$report_options
}

# PIN PATHS
foreach port $inputs {
  foreach delay {min max} {
    puts "@@ pin [get_name $port] $delay"
    report_checks -path_delay $delay -from $port {*}$report_options
  }
}

# LATCH TO PORT
# The bridges of the co-simulation carry the routed delay from each latch's Q to its port.
foreach port [get_ports {men_q read_q write_q addr_q[*] din_q[*]}] {
  puts "@@ port [get_name $port]"
  report_checks -path_delay max -to $port -unconstrained {*}$report_options
}

# CLOCK TREE
puts "@@ clock latency"
report_clock_latency -digits 4

# POWER
# Every input toggles with activity 0.5 in each 25 ns OPEN cycle, as random data at 40 MHz.
if {[info exists ::env(TAC8T_NETLIST)]} {
  puts "@@ power"
  set_power_activity -input -activity 0.5
  report_power -digits 6
  write_verilog $::env(TAC8T_NETLIST)
}
puts "@@ end"
