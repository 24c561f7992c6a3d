# np_seq worst slack at each corner after routing
set results $::env(NP_RESULTS)

# Load both corners, the routed block and its extracted wires
define_corners slow fast
read_liberty -corner slow $::env(NP_SLOW_LIB)
read_liberty -corner fast $::env(NP_FAST_LIB)
read_db $results/6_final.odb
read_sdc $::env(NP_SDC)
set_propagated_clock [all_clocks]
write_sdc $::env(NP_TIMED_SDC)
read_spef $results/6_final.spef

# Report each corner alone
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded
  report_checks -path_delay min -corner $corner -format full_clock_expanded
  puts "slack $corner setup [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts "slack $corner hold [format %.4f [sta::worst_slack -corner $corner -min]]"
}
