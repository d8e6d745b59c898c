# ------------------------------------------------------------------------------
# constraint.sdc           Timing of the self-test sequencer
# ------------------------------------------------------------------------------

current_design sequencer

# Tester clock
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_transition         0.5 [get_clocks clk]

# Tester-driven ports
set inputs  [get_ports {reset_n tm_en tm_cmp}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay  [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk $outputs
set_load 0.01 $outputs

# TM_EN, TM_CMP and reset_n are asynchronous to clk. TM_EN and TM_CMP reach
# only the first flop of their two-flop synchronizers, and reset_n only the
# clear pins of the reset synchronizer, so no path from these ports is timed.
# Recovery and removal of the internal reset are timed from that synchronizer.
set_false_path -from [get_ports {reset_n tm_en tm_cmp}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
