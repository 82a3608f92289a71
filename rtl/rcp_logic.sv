`timescale 1ns/1ns

// Under synthesis the cells on clock paths are taken from the kit, so that the mapper can neither
// restructure them nor move a gating latch. In simulation the models below stand in for them.

// dlclkp: latch open while clk is low
module rcp_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 cell (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;
`endif

endmodule

module rcp_clock_mux (
  input  logic clk,
  input  logic other,
  input  logic select,
  output logic out
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__mux2_1 cell (.A0(clk), .A1(other), .S(select), .X(out));
`else
  assign out = select ? other : clk;
`endif

endmodule

module rcp_logic (
  input  logic       clk,
  input  logic       smp,
  input  logic       rst_n,
  input  logic       cmp_hi,
  input  logic       cmp_lo,
  input  logic       cmp_ld,
  output logic       ready,
  output logic       cal,
  output logic [4:0] code_hi,
  output logic [4:0] code_lo,
  output logic [4:0] code_ld,
  output logic       clk_mode,
  output logic       clk_ld,
  output logic       phase,
  output logic       park,
  output logic       decided,
  output logic       mode1,
  output logic       mode0,
  output logic       stop,
  output logic [3:0] en_in,
  output logic [3:0] en_ser,
  output logic [3:0] en_out
);

  logic clk_trim;
  logic s1, s2;
  logic halt, halt2;
  logic strobe, strobe_late;
  logic en_reg, clk_reg;
  logic en_dec, clk_dec;
  logic parallel, not_serial, not_parallel, serial;
  logic run;
  logic [3:0] live_count;
  logic live_strobe, light;
  logic mode_other;

  // offset search, clock stopped once ready
  rcp_clock_gate trim_gate (.clk(clk), .enable(!ready), .gated(clk_trim));

  rcp_trim trim (
    .clk     (clk_trim),
    .rst_n   (rst_n),
    .cmp_hi  (cmp_hi),
    .cmp_lo  (cmp_lo),
    .cmp_ld  (cmp_ld),
    .cal     (cal),
    .ready   (ready),
    .code_hi (code_hi),
    .code_lo (code_lo),
    .code_ld (code_ld)
  );

  // window synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {s2, s1} <= 2'b00;
    else        {s2, s1} <= {s1, smp};

  // Charge stop, read one clk after the strobe at the end of each window, while the pump is still
  // stopped, and held until the next window. cmp_ld has then held for a clk since its comparator
  // decided.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) stop <= 1'b0;
    else        stop <= !s1 && (stop || (strobe && cmp_ld));

  // Light drop: while the pump runs the low comparator compares the array tap of the chosen gain
  // with t44 (rcp_ctrl), strobed on one rising clk edge in 16. A low reading, one clk later, says
  // that G vsa has fallen below 1.04 vbat, and stops the pump by the same path as the stop until
  // the next window.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) live_count <= 4'd0;
    else        live_count <= run ? live_count + 4'd1 : 4'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) live_strobe <= 1'b0;
    else        live_strobe <= run && live_count == 4'd14;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) light <= 1'b0;
    else        light <= !s1 && (light || (live_strobe && run && !cmp_lo));

  // halt
  assign halt = s1 | stop | light;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) halt2 <= 1'b0;
    else        halt2 <= halt;

  // All three comparators on every clk edge during the trim, then once a window, at its end, and
  // the mode pair also on the live check's strobe while the pump runs. Ready rises just after a
  // rising clk edge, so both comparator clock muxes cut that clk pulse short.
  assign strobe = s2 & !s1 & ready;

  assign mode_other = strobe | live_strobe;

  rcp_clock_mux mode_mux (.clk(clk), .other(mode_other), .select(ready), .out(clk_mode));
  rcp_clock_mux load_mux (.clk(clk), .other(strobe), .select(ready), .out(clk_ld));

  // mode registers, one clk after the strobe
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) en_reg <= 1'b0;
    else        en_reg <= strobe;

  rcp_clock_gate mode_gate (.clk(clk), .enable(en_reg), .gated(clk_reg));

  always_ff @(posedge clk_reg or negedge rst_n)
    if (!rst_n) {mode1, mode0} <= 2'b00;
    else        {mode1, mode0} <= {cmp_hi, cmp_lo};

  // decided, set one clk after the mode registers and cleared one clk after halt rises
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) strobe_late <= 1'b0;
    else        strobe_late <= strobe;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) en_dec <= 1'b0;
    else        en_dec <= strobe_late || (halt && !halt2);

  rcp_clock_gate decided_gate (.clk(clk), .enable(en_dec), .gated(clk_dec));

  always_ff @(posedge clk_dec or negedge rst_n)
    if (!rst_n) decided <= 1'b0;
    else        decided <= !halt;

  // mode table
  assign parallel     = decided & mode1;
  assign not_serial   = decided & (mode1 | mode0);
  assign not_parallel = decided & !mode1;
  assign serial       = decided & !(mode1 | mode0);

  assign en_in  = {parallel, not_serial, parallel, decided};
  assign en_ser = {not_parallel, serial, not_parallel, decided};
  assign en_out = {decided, parallel, not_serial, parallel};

  // pump clock
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) run <= 1'b0;
    else        run <= ready && decided && !halt;

  // Phase is clk and run. Run changes only while clk is low, and the latch in the gate holds a
  // late change off until clk is low at the gate too, whatever the skew between them.
  rcp_clock_gate pump_gate (.clk(clk), .enable(run), .gated(phase));

  assign park = !run;

endmodule
