current_design stim_seq

# CLOCK
create_clock -name clk -period 1000 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICAL
# Inputs arrive from the pad ring or from the analog macro's level shifters,
# and the outputs drive level-shifter inputs across the macro edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# PORT TIMING
set data_inputs [get_ports {WAKE SHORT_REQ}]
set_input_delay -clock clk -max 200 $data_inputs
set_input_delay -clock clk -min 0 $data_inputs
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# RST_N is released by the power-on reset with no relation to CLK. Every flop
# but the synchronisers' first stages reloads its reset value on the first
# edge after release, and those stages resolve like any synchroniser, so
# recovery and removal on RST_N are not timed.
set_false_path -from [get_ports RST_N]
