read_liberty $env(LIBERTY)
read_db $env(ODB)
read_sdc $env(SDC)
read_spef $env(SPEF)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

puts "setup_slack = [format %.3f [worst_slack -max]]"
puts "hold_slack = [format %.3f [worst_slack -min]]"
