current_design amprel_sequencer

create_clock -name clk -period 8.0 [get_ports clk]

# every other input is asynchronous to clk or held still while it is sampled, so only
# the paths between the sequencer's own flip-flops are timed
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# R11: clk reaches the o31a clock gate through no buffer, and the gate and the READY
# delay line stay as instantiated
# range_gate and load_gate are left free, because the clock tree builder must reconnect
# their clock inputs
set_dont_touch [get_nets clk]
set_dont_touch [get_cells {clock_gate ready_delay*}]
