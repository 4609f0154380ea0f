# worst setup and hold slack of the routed design at one corner
read_liberty $::env(LUSMAC_LIBERTY)
read_db $::env(LUSMAC_ODB)
set ::clock_tree_built 1
read_sdc $::env(LUSMAC_SDC)
read_spef $::env(LUSMAC_SPEF)

# unclocked registers, unconstrained endpoints, loops: listed between the markers
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
