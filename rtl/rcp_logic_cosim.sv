`timescale 1ns/1ns

// d_cosim maps its port lists onto these vectors most significant bit first, and the vectors one
// after the other. ivlng carries at most 32 bits a port, so the outputs take two vectors, which
// d_cosim lists as the one vector {dout_trim, dout_sequence}.
module rcp_logic_cosim (
  input  logic [5:0]  din,
  output logic [16:0] dout_trim,
  output logic [19:0] dout_sequence
);

  rcp_logic logic_top (
    .rst_n    (din[5]),
    .clk      (din[4]),
    .smp      (din[3]),
    .cmp_hi   (din[2]),
    .cmp_lo   (din[1]),
    .cmp_ld   (din[0]),
    .ready    (dout_trim[16]),
    .cal      (dout_trim[15]),
    .code_hi  (dout_trim[14:10]),
    .code_lo  (dout_trim[9:5]),
    .code_ld  (dout_trim[4:0]),
    .clk_mode (dout_sequence[19]),
    .clk_ld   (dout_sequence[18]),
    .phase    (dout_sequence[17]),
    .park     (dout_sequence[16]),
    .decided  (dout_sequence[15]),
    .mode1    (dout_sequence[14]),
    .mode0    (dout_sequence[13]),
    .stop     (dout_sequence[12]),
    .en_in    (dout_sequence[11:8]),
    .en_ser   (dout_sequence[7:4]),
    .en_out   (dout_sequence[3:0])
  );

endmodule
