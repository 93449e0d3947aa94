foreach library $::env(NENTAP_LIBERTY) {
  read_liberty $library
}
read_verilog $::env(NENTAP_NETLIST)
link_design nentap_control
read_spef $::env(NENTAP_SPEF)

set ::clock_tree_built 1
source $::env(NENTAP_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
