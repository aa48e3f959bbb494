current_design cadbas_chiprx

# CLOCK
set period 125000
create_clock -name clk -period $period [get_ports clk]

# SLICER CHIP
# The slicer decides after the falling edge, so chip_in counts from that edge. It has settled
# 20 us after the edge at the slowest decision. With a large input and a fast clock edge it can
# change right after the edge, so its earliest change is taken as the edge itself; the logic
# samples it on the rising edge half a period later.
set_input_delay -clock clk -clock_fall -max 20000 [get_ports chip_in]
set_input_delay -clock clk -clock_fall -min 0 [get_ports chip_in]

# DIGITAL PORTS
# rst and the outputs stay in the 1.8 V domain on the rising edge, with a fifth of the period
# for the logic outside.
set budget [expr {0.2 * $period}]
set_input_delay -clock clk -max $budget [get_ports rst]
set_input_delay -clock clk -min 0 [get_ports rst]
set_output_delay -clock clk -max $budget [get_ports {chip chip_strobe preamble}]
set_output_delay -clock clk -min 0 [get_ports {chip chip_strobe preamble}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICALS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst chip_in}]
set_load 0.01 [all_outputs]
