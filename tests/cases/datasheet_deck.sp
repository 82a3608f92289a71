pump with its control, for the datasheet tests
.param isc=1m voc=3.94 vbat_v=4.2
xpump vsa vbat phase park en_in0 en_in1 en_in2 en_in3 en_ser0 en_ser1 en_ser2 en_ser3
+ en_out0 en_out1 en_out2 en_out3 rst_n vdd 0 rcp_pump
.end
