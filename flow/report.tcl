# np_seq worst slack at each corner after routing
set results $::env(NP_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Load both corners, the routed block and its extracted wires
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $::env(NP_SDC)
set_propagated_clock [all_clocks]
write_sdc $::env(NP_TIMED_SDC)
read_spef $results/6_final.spef

# Report each corner alone, as sign-off would
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded
  report_checks -path_delay min -corner $corner -format full_clock_expanded
  puts "slack $corner setup [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts "slack $corner hold [format %.4f [sta::worst_slack -corner $corner -min]]"
}
