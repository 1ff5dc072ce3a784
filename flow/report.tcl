# Routed controller at one corner: worst setup and hold slack, violations
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

read_liberty $::env(CORNER_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "setup_slack = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack = [format %.3f [sta::worst_slack -min]]"

# detailed-route violations and antenna faults in the final database
set drc_file $reports/5_route_drc.rpt
if {![file exists $drc_file]} {
  puts stderr "no route DRC report"
  exit 1
}
set handle [open $drc_file]
set violations [regexp -all {violation type} [read $handle]]
close $handle
puts "route_violations = $violations"
puts "antenna_violations = [check_antennas]"
