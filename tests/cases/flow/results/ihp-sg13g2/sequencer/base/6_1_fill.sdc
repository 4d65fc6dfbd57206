###############################################################################
# Created by write_sdc
###############################################################################
current_design sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 50.0000 [get_ports {clk}]
set_clock_transition 0.1000 [get_clocks {clk}]
set_clock_uncertainty 0.1000 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rst_n}]
set_output_delay 25.0000 -clock [get_clocks {clk}] -add_delay [get_ports {ready}]
set_output_delay 25.0000 -clock [get_clocks {clk}] -add_delay [get_ports {run}]
set_false_path\
    -from [get_ports {rst_n}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {ready}]
set_load -pin_load 0.0200 [get_ports {run}]
set_input_transition 0.1000 [get_ports {rst_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
