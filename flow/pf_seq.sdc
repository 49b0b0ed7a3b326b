# pf_seq timing constraints

source /opt/signoff/sdc.tcl

set period 3906.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive, load and derate
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]
set async_inputs [get_ports {pd bias_ok bias_settled}]

# Asynchronous inputs
# PD, BIAS_OK and BIAS_SETTLED can move at any phase of the clock and only the
# synchronisers sample them, so no input delay relative to clk describes them. They get the
# bare clock only so that the timer starts paths there. We cut their hold and
# removal checks and bound the delay from the pin to every flop, so the wires
# stay short and every flop stays timed.
set_input_delay -clock clk 0 $async_inputs
set_false_path -hold -from $async_inputs
set_max_delay -ignore_clock_latency 5 -from $async_inputs -to [all_registers]

# Outputs
# The switch drivers are level sensitive and nothing samples them on the clock.
# We require each output to settle within 20 ns of the edge, and of PD, which
# is a small part of the 7.8 us window.
set_output_delay {*}$outside -max [expr {$period - 20}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
