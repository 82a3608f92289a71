`timescale 1ns/1ps

module tb_rcp_logic_reset;

  localparam real period_ns = 200.0;
  localparam int logic_width = 37;
  localparam int trim_width = 17;
  localparam int width = 2 * logic_width + trim_width;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic smp = 1'bx;
  logic cmp_hi = 1'bx;
  logic cmp_lo = 1'bx;
  logic cmp_ld = 1'bx;
  bit drive_random = 1'b0;
  bit watching = 1'b0;
  wire ready, cal, clk_mode, clk_ld, phase, park, decided, mode1, mode0, stop;
  wire [4:0] code_hi, code_lo, code_ld;
  wire [3:0] en_in, en_ser, en_out;
  wire [logic_width-1:0] logic_outputs = {ready, cal, code_hi, code_lo, code_ld, clk_mode, clk_ld, phase, park,
                                          decided, mode1, mode0, stop, en_in, en_ser, en_out};
  wire [logic_width-1:0] cosim_outputs;
  wire [trim_width-1:0] trim_outputs;
  wire [width-1:0] outputs = {logic_outputs, cosim_outputs, trim_outputs};
  logic [width-1:0] seen_unknown = '0;
  int seed = 2;
  int edges = 0;
  int unknown_outputs;

  rcp_logic dut (
    .clk(clk),
    .smp(smp),
    .rst_n(rst_n),
    .cmp_hi(cmp_hi),
    .cmp_lo(cmp_lo),
    .cmp_ld(cmp_ld),
    .ready(ready),
    .cal(cal),
    .code_hi(code_hi),
    .code_lo(code_lo),
    .code_ld(code_ld),
    .clk_mode(clk_mode),
    .clk_ld(clk_ld),
    .phase(phase),
    .park(park),
    .decided(decided),
    .mode1(mode1),
    .mode0(mode0),
    .stop(stop),
    .en_in(en_in),
    .en_ser(en_ser),
    .en_out(en_out)
  );

  // the wrappers that ngspice co-simulates, on the same inputs
  rcp_logic_cosim logic_wrapper (
    .din({rst_n, clk, smp, cmp_hi, cmp_lo, cmp_ld}),
    .dout_trim(cosim_outputs[36:20]),
    .dout_sequence(cosim_outputs[19:0])
  );

  rcp_trim_cosim trim_wrapper (
    .din({rst_n, clk, cmp_hi, cmp_lo, cmp_ld}),
    .dout(trim_outputs)
  );

  always #(period_ns / 2.0) clk = ~clk;

  // comparator outputs and smp stay unknown until reset, then take random levels, the
  // comparators after each edge and smp every fourth edge, so that windows open and close
  always @(posedge clk)
    if (drive_random) begin
      edges++;
      #(20) {cmp_hi, cmp_lo, cmp_ld} = $random(seed);
      if (edges % 4 == 0) #(30) smp = $random(seed);
    end

  // every change and both clock edges
  always @(outputs or posedge clk or negedge clk)
    if (watching)
      for (int b = 0; b < width; b++)
        if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) seen_unknown[b] = 1'b1;

  initial begin
    repeat (3) @(posedge clk);

    // reset from an unknown state
    #(0.6 * period_ns) rst_n = 1'b0;
    drive_random = 1'b1;
    @(posedge clk);
    #1 watching = 1'b1;
    repeat (3) @(posedge clk);
    #(0.35 * period_ns) rst_n = 1'b1;

    // search, windows and the charge stop after it
    repeat (200) @(posedge clk);

    // reset in the middle of a search
    #(0.6 * period_ns) rst_n = 1'b0;
    @(posedge clk);
    #(0.35 * period_ns) rst_n = 1'b1;
    repeat (6) @(posedge clk);

    // a reset pulse between two edges
    #(0.3 * period_ns) rst_n = 1'b0;
    #(0.2 * period_ns) rst_n = 1'b1;
    repeat (200) @(posedge clk);

    unknown_outputs = 0;
    for (int b = 0; b < width; b++) unknown_outputs += seen_unknown[b];
    if (unknown_outputs > 0)
      $display("unknown bits of rcp_logic %b, of rcp_logic_cosim %b and of rcp_trim_cosim %b",
               seen_unknown[width-1 -: logic_width], seen_unknown[logic_width + trim_width - 1 -: logic_width],
               seen_unknown[trim_width-1:0]);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
