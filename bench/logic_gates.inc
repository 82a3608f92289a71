* sequencing logic as its routed netlist of kit cells, with the flow's wire capacitance
.include $ROOT/build/gates/rcp_logic_gates.spice
xlogic li_rst li_clk li_smp li_hi li_lo li_ld
+ q_ready q_cal q_hi4 q_hi3 q_hi2 q_hi1 q_hi0 q_lo4 q_lo3 q_lo2 q_lo1 q_lo0 q_ld4 q_ld3 q_ld2 q_ld1 q_ld0
+ q_clk_mode q_clk_ld q_phase q_park q_decided q_mode1 q_mode0 q_stop
+ q_in3 q_in2 q_in1 q_in0 q_ser3 q_ser2 q_ser1 q_ser0 q_out3 q_out2 q_out1 q_out0 vdd 0 rcp_logic_gates
