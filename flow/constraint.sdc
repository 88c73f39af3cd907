# xo_cal_fsm: CLK_AON at 1 MHz
current_design xo_cal_fsm

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Boundary
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {en rst_n det}]
set outputs [all_outputs]
set_input_delay {*}$outside -max 0.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 200.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# EN and RST_N (the asynchronous resets) and DET change at any time and each
# passes a two-stage synchroniser. They keep a 2 ns bound to the first stage
# in place of the one-cycle setup or recovery check.
set_max_delay 2.0 -ignore_clock_latency -from $inputs
# No hold or removal check either, for the same reason
set_false_path -hold -from $inputs
