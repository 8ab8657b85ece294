read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

puts "== SETUP =="
report_checks -path_delay max -group_path_count 3 -digits 3

puts "== HOLD =="
report_checks -path_delay min -group_path_count 3 -digits 3

# The kit's Liberty sets no max_fanout, and counting fanout violations
# without a limit crashed openroad here, so only slew and load are counted.
puts "== LIMITS =="
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
