* sequencing logic, rtl/rcp_logic.sv co-simulated under Icarus
atin [li_rst li_clk li_smp li_hi li_lo li_ld] [d_rst d_clk d_smp d_hi d_lo d_ld] tobits
alogic [d_rst d_clk d_smp d_hi d_lo d_ld]
+ [e_ready e_cal e_hi4 e_hi3 e_hi2 e_hi1 e_hi0 e_lo4 e_lo3 e_lo2 e_lo1 e_lo0 e_ld4 e_ld3 e_ld2 e_ld1 e_ld0
+ e_clk_mode e_clk_ld e_phase e_park e_decided e_mode1 e_mode0 e_stop
+ e_in3 e_in2 e_in1 e_in0 e_ser3 e_ser2 e_ser1 e_ser0 e_out3 e_out2 e_out1 e_out0] sequencer
atout [e_ready e_cal e_hi4 e_hi3 e_hi2 e_hi1 e_hi0 e_lo4 e_lo3 e_lo2 e_lo1 e_lo0 e_ld4 e_ld3 e_ld2 e_ld1 e_ld0
+ e_clk_mode e_clk_ld e_phase e_park e_decided e_mode1 e_mode0 e_stop
+ e_in3 e_in2 e_in1 e_in0 e_ser3 e_ser2 e_ser1 e_ser0 e_out3 e_out2 e_out1 e_out0]
+ [q_ready q_cal q_hi4 q_hi3 q_hi2 q_hi1 q_hi0 q_lo4 q_lo3 q_lo2 q_lo1 q_lo0 q_ld4 q_ld3 q_ld2 q_ld1 q_ld0
+ q_clk_mode q_clk_ld q_phase q_park q_decided q_mode1 q_mode0 q_stop
+ q_in3 q_in2 q_in1 q_in0 q_ser3 q_ser2 q_ser1 q_ser0 q_out3 q_out2 q_out1 q_out0] tolevels
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2}
.model tolevels dac_bridge out_low=0 out_high={vdd}
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim/rcp_logic.vvp"]
