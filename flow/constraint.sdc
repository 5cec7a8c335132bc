current_design sequencer

# CLOCK
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT ELECTRICAL
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORT DELAYS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
# RST_N is timed like GO, so that its release meets recovery and removal.
set clocked_inputs [get_ports {go rst_n}]
set_input_delay {*}$outside -max 20.0 $clocked_inputs
set_input_delay {*}$outside -min 0.0 $clocked_inputs
set_output_delay {*}$outside -max 20.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# STOP is asynchronous and enters through a two-flop synchroniser, so its path is
# bounded at a tenth of the period and has no hold check.
set_input_delay {*}$outside 0.0 [get_ports stop]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports stop]
set_false_path -hold -from [get_ports stop]
