current_design sequencer

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# rst_n is asynchronous and enters only the synchroniser
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]
set_input_transition 0.1 [get_ports rst_n]

# The clock generator's run latch is open in track and closes as the clock falls, so the
# outputs have half a period.
set_output_delay [expr {$period / 2}] -clock clk [get_ports {run ready}]
set_load 0.02 [get_ports {run ready}]

# 5 % derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
