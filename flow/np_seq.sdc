# np_seq timing constraints
current_design np_seq

set clock_period 500.0
create_clock -name clk -period $clock_period [get_ports clk]

# Both inputs are asynchronous and enter two-flop synchronisers
set_false_path -from [get_ports {test_en rst_n}]

# Outputs drive the injection switches' local inverters
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
