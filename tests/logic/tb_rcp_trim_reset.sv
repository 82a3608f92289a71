`timescale 1ns/1ps

module tb_rcp_trim_reset;

  localparam real period_ns = 200.0;
  localparam int core_width = 17;
  localparam int width = 2 * core_width;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic cmp_hi = 1'bx;
  logic cmp_lo = 1'bx;
  logic cmp_ld = 1'bx;
  bit drive_random = 1'b0;
  bit watching = 1'b0;
  wire cal, ready;
  wire [4:0] code_hi, code_lo, code_ld;
  wire [core_width-1:0] cosim_outputs;
  wire [width-1:0] outputs = {cal, ready, code_hi, code_lo, code_ld, cosim_outputs};
  logic [width-1:0] seen_unknown = '0;
  int seed = 2;
  int unknown_outputs;

  rcp_trim dut (
    .clk(clk),
    .rst_n(rst_n),
    .cmp_hi(cmp_hi),
    .cmp_lo(cmp_lo),
    .cmp_ld(cmp_ld),
    .cal(cal),
    .ready(ready),
    .code_hi(code_hi),
    .code_lo(code_lo),
    .code_ld(code_ld)
  );

  // the wrapper that ngspice co-simulates, on the same inputs
  rcp_trim_cosim wrapper (
    .din({rst_n, clk, cmp_hi, cmp_lo, cmp_ld}),
    .dout(cosim_outputs)
  );

  always #(period_ns / 2.0) clk = ~clk;

  // comparator outputs stay unknown until reset, then take random levels after each edge
  always @(posedge clk)
    if (drive_random) #(20) {cmp_hi, cmp_lo, cmp_ld} = $random(seed);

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

    // search and the state after it
    repeat (30) @(posedge clk);

    // reset in the middle of a search
    #(0.6 * period_ns) rst_n = 1'b0;
    @(posedge clk);
    #(0.35 * period_ns) rst_n = 1'b1;
    repeat (6) @(posedge clk);

    // a reset pulse between two edges
    #(0.3 * period_ns) rst_n = 1'b0;
    #(0.2 * period_ns) rst_n = 1'b1;
    repeat (30) @(posedge clk);

    unknown_outputs = 0;
    for (int b = 0; b < width; b++) unknown_outputs += seen_unknown[b];
    if (unknown_outputs > 0)
      $display("unknown bits of {cal, ready, code_hi, code_lo, code_ld} %b and of dout %b",
               seen_unknown[width-1:core_width], seen_unknown[core_width-1:0]);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
