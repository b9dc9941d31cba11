# Timing of the routed encoder at both corners, with extracted parasitics
set results $::env(FLOW_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $::env(GLEVO_ROOT)/flow/encoder.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

report_checks -path_delay max -scenes slow -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -scenes fast -group_path_count 3 -format full_clock_expanded -digits 3

# worst of each path group, read by glevo.logic_bench
puts "setup at slow"
report_checks -path_delay max -scenes slow -format slack_only -digits 3
puts "hold at fast"
report_checks -path_delay min -scenes fast -format slack_only -digits 3
