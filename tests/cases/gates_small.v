module gates_small (a,
    clk,
    rst_n,
    y,
    y_copy,
    q);
 input a;
 input clk;
 input rst_n;
 output y;
 output y_copy;
 output [1:0] q;

 wire one;
 wire alias_n;
 wire \u_core.n[0] ;

 sky130_fd_sc_hd__inv_1 _10_ (.Y(\u_core.n[0] ),
    .A(a));
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.Q(q[0]),
    .RESET_B(rst_n),
    .D(\u_core.n[0] ),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \state[1]$_DFF_PN0_  (.D(one),
    .Q(q[1]),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__conb_1 _11_ (.HI(one));
 sky130_fd_sc_hd__nand2_1 _12_ (.A(q[0]),
    .B(alias_n),
    .Y(y));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__decap_3 DECAP_1 ();
 assign alias_n = q[1];
 assign y_copy = y;
endmodule
