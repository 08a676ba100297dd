# CLOCK
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# dout comes from the comparator's flip-flop, which is taken as a buf_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports dout]
set_load 0.01 [all_outputs]   ;# a buf_2 input and its wire

# OUTPUTS
# The controls drive kit buffers (buf_2) into the analog core, whose benches
# switch them at the clock edge. Every output must therefore settle within
# 25 ns (a tenth of the period) of the edge. code and valid get the same
# budget, which leaves the rest of the clock to the logic that reads them.
set_output_delay -clock clk -max 225 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# INPUTS
# dout changes after the rising edge of latch, through a kit buffer and the
# comparator's flip-flop. It is given the 25 ns of latch and 25 ns more, and
# its earliest change is taken at the clock edge itself.
set_input_delay -clock clk -max 50 [get_ports dout]
set_input_delay -clock clk -min 0 [get_ports dout]

# rst_n is released at any time against clk. Its removal check is cut, and in
# place of a recovery check against clk the release must reach every register
# within 10 ns of the port.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
