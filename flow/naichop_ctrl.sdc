# ----------------------------------------------------------------------------
# naichop_ctrl.sdc  clock, port and derate constraints of the controller
# ----------------------------------------------------------------------------

# Clock
# STROBE and DUMP are registered on the falling edge. Paths into them from the
# rising-edge counter are half-cycle paths, which the edges alone set.
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Inputs
# CAL_EN is a level set before reset is released and has no synchronizer, so
# it is timed as a clocked input. CMP comes from the comparator latch, which
# STROBE sets on a falling edge. The search reads it 1.5 periods later, so
# timing it to the next rising edge is conservative.
set_input_delay -clock clk -max 200 [get_ports cal_en]
set_input_delay -clock clk -min   0 [get_ports cal_en]
set_input_delay -clock clk -clock_fall -max 400 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min   0 [get_ports cmp]

# RST_N is asynchronous and meets only the two-stage synchronizer. Its
# release keeps a bound and loses the removal check, which the synchronizer
# makes meaningless.
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Outputs
# The drivers of the analog switches follow every output at once. STROBE and
# DUMP leave falling-edge registers, so their budget counts from that edge.
set rising  [get_ports {ph pq cal trim[*] done}]
set falling [get_ports {strobe dump}]

set_output_delay -clock clk -max 100 $rising
set_output_delay -clock clk -min   0 $rising
set_output_delay -clock clk -clock_fall -max 100 $falling
set_output_delay -clock clk -clock_fall -min   0 $falling
