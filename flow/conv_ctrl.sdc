current_design conv_ctrl

# CLOCK
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# comp is registered a clock after the strobe rises, and the comparator
# decides within 15 ns; 18 ns adds the strobe's own driver and level shifter.
# comp changes only after a strobe, so 1 ns is a safe minimum.
set_input_delay -max 18.0 -clock clk [get_ports comp]
set_input_delay -min 1.0 -clock clk [get_ports comp]

# rst_n, range_b and alt_test change at any time and enter through their
# own two-register synchronisers. The synchronised reset is timed from the
# second register, with recovery and removal at every register it clears.
set_false_path -from [get_ports {rst_n range_b alt_test}]

# OUTPUTS
# a kit buffer and inverter, or a 20 fF bench load, on each output
set_load 0.02 [all_outputs]
set_output_delay -max 6.25 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
