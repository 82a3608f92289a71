`timescale 1ns/1ps

// d_cosim maps its port lists onto these vectors most significant bit first
module rcp_trim_cosim (
  input  logic [4:0]  din,
  output logic [16:0] dout
);

  rcp_trim trim (
    .rst_n   (din[4]),
    .clk     (din[3]),
    .cmp_hi  (din[2]),
    .cmp_lo  (din[1]),
    .cmp_ld  (din[0]),
    .ready   (dout[16]),
    .cal     (dout[15]),
    .code_hi (dout[14:10]),
    .code_lo (dout[9:5]),
    .code_ld (dout[4:0])
  );

endmodule
