current_design rcp_trim

create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator outputs settle within 30 ns of the rising edge
set_input_delay -clock clk -max 30 [get_ports {cmp_hi cmp_lo cmp_ld}]
set_input_delay -clock clk -min 1 [get_ports {cmp_hi cmp_lo cmp_ld}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {cmp_hi cmp_lo cmp_ld rst_n}]

# Reset release is synchronised inside, and no other register acts on the edge after it,
# so the reset input is not timed.
set_false_path -from [get_ports rst_n]

# trim codes and cal settle before the comparators evaluate on the next edge
set_output_delay -clock clk 60 [all_outputs]
set_load 0.01 [all_outputs]
