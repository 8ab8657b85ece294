read_db $::env(FLOW_RESULTS)/6_final.odb

drt::check_drc -output_file $::env(FLOW_ROUTE_DRC)

puts "== ANTENNA =="
puts "antenna_violations [check_antennas]"
