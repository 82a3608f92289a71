.subckt rcp_pump vsa vbat phase park en_in0 en_in1 en_in2 en_in3 en_ser0 en_ser1 en_ser2 en_ser3 en_out0 en_out1 en_out2 en_out3 rst_n vdd vss
xcell0 vsa vsa vbat vout0 phase park en_in0 en_ser0 en_out0 rst_n vdd vss rcp_cell
xcell1 vsa vout0 vbat vout1 phase park en_in1 en_ser1 en_out1 rst_n vdd vss rcp_cell
xcell2 vsa vout1 vbat vout2 phase park en_in2 en_ser2 en_out2 rst_n vdd vss rcp_cell
xcell3 vsa vout2 vbat vout3 phase park en_in3 en_ser3 en_out3 rst_n vdd vss rcp_cell
.ends
