# Mocspan logic constraints

set period 10.0
create_clock -name clk -period $period [get_ports clk]

# Late and early derates
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The comparator decision and latch take 2.8 ns from the rising edge at the
# slow corners, and the decisions are captured at the falling edge.
set_input_delay 2.8 -max -clock clk [get_ports cmp*]
set_input_delay 0.0 -min -clock clk [get_ports cmp*]

# EN is asynchronous and passes a two-stage synchroniser, so its recovery is
# bounded by the clock and its removal is not timed.
set_input_delay 0.0 -clock clk [get_ports en]
set_false_path -hold -from [get_ports en]

# Every output must reach the analog blocks within 2.5 ns of the edge that
# launches it at the slow corners. A kit buf_1 on the analog side takes up to
# 0.4 ns of that into 10 fF, so the logic keeps 2.1 ns for its clock tree,
# clock-to-output, decode and route. HRST and ARST join registers of both
# edges, so a path delay bound from the launching edge serves every output.
set output_budget [expr {2.5 - 0.4}]
set_output_delay 0.0 -clock clk [all_outputs]
set_output_delay 0.0 -clock clk -clock_fall -add_delay [all_outputs]
set_max_delay $output_budget -to [all_outputs]

# The trim code moves at the falling edge of a step's last clock and is first
# used when TIE and the H reset open at the rising edge of the next step's
# clock 1, one and a half clocks later, so it takes one clock less the buffer.
set_max_delay [expr {$period - 0.4}] -to [get_ports trim*]
