# ROUTED LAYOUT AT ONE CORNER
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_spef $::env(RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)

# FIGURES
set endpoints [llength [sta::endpoints]]
puts "endpoints $endpoints"
puts "setup [format %.4f [worst_slack -max]]"
puts "hold [format %.4f [worst_slack -min]]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
