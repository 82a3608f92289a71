current_design rcp_logic

create_clock -name clk -period 200 [get_ports clk]

# A hold check compares an edge with itself, where the bench clock's jitter drops out, so hold
# takes a smaller uncertainty than setup.
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# clocks forwarded to the comparators and the pump cells
create_generated_clock -name clk_mode -source [get_ports clk] -divide_by 1 [get_ports clk_mode]
create_generated_clock -name clk_ld -source [get_ports clk] -divide_by 1 [get_ports clk_ld]
create_generated_clock -name phase -source [get_ports clk] -divide_by 1 [get_ports phase]

# The comparators decide within 30 ns of the rising edge of their clock, and no sooner than 1 ns
# after it. After ready both clocks are the window strobe, which the generated clocks do not
# follow, so those paths into the muxes are held within 10 ns of clk and the
# decision is taken as 40 ns. OpenSTA warns that a mux input is not an endpoint, and still times
# the bound there.
set_max_delay 10 -from [get_clocks clk] -to [get_pins {mode_mux.cell/A1 load_mux.cell/A1}]
set_input_delay -clock clk_mode -max 40 [get_ports {cmp_hi cmp_lo}]
set_input_delay -clock clk_mode -min 1 [get_ports {cmp_hi cmp_lo}]
set_input_delay -clock clk_ld -max 40 [get_ports cmp_ld]
set_input_delay -clock clk_ld -min 1 [get_ports cmp_ld]

# Both are asynchronous, so neither is held to a hold or removal time, and a bound keeps their
# nets short. The registers that can load a value other than their reset value at reset release
# are the two first synchroniser stages (s1 and the trim's).
set_input_delay -clock clk 0 [get_ports {smp rst_n}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {smp rst_n}]
set_false_path -hold -from [get_ports {smp rst_n}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk smp rst_n cmp_hi cmp_lo cmp_ld}]

# outputs settle before the comparators and the cells act on the next rising edge
set_output_delay -clock clk 60 [get_ports {ready cal code_* park decided mode1 mode0 stop en_*}]
set_load 0.01 [all_outputs]
