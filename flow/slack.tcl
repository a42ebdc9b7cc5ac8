# Worst slack at one corner

set ::timing_corner $::env(TIMING_CORNER)

read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [get_clocks clk]
read_spef $::env(TIMING_SPEF)

# List unclocked or unconstrained endpoints, if any
check_setup -verbose

# Report every endpoint, then the worst paths and the CMP capture edge.
report_checks -path_delay max -group_path_count 100 -format end
report_checks -path_delay min -group_path_count 100 -format end
report_checks -path_delay max -fields {slew cap}
report_checks -path_delay min -fields {slew cap}
report_checks -path_delay max -from [get_ports cmp]
report_check_types -violators

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
