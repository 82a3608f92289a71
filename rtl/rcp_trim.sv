`timescale 1ns/1ns

module rcp_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp_hi,
  input  logic       cmp_lo,
  input  logic       cmp_ld,
  output logic       cal,
  output logic       ready,
  output logic [4:0] code_hi,
  output logic [4:0] code_lo,
  output logic [4:0] code_ld
);

  localparam logic [4:0] MID = 5'b10000;

  logic [1:0] sync;
  logic       busy;
  logic       evaluated;
  logic [4:0] trial;

  // reset release synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  // Each step takes two clk cycles: the trial code is applied on the first edge, the comparators
  // evaluate it on the second, and the third edge reads their latched outputs.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal       <= 1'b0;
      ready     <= 1'b0;
      busy      <= 1'b0;
      evaluated <= 1'b0;
      trial     <= 5'b00000;
      code_hi   <= MID;
      code_lo   <= MID;
      code_ld   <= MID;
    end else if (!busy && !ready) begin
      if (sync[1]) begin
        cal       <= 1'b1;
        busy      <= 1'b1;
        evaluated <= 1'b0;
        trial     <= MID;
        code_hi   <= MID;
        code_lo   <= MID;
        code_ld   <= MID;
      end
    end else if (busy) begin
      if (!evaluated) begin
        evaluated <= 1'b1;
      end else begin
        evaluated <= 1'b0;
        trial     <= trial >> 1;
        code_hi   <= (cmp_hi ? code_hi & ~trial : code_hi) | (trial >> 1);
        code_lo   <= (cmp_lo ? code_lo & ~trial : code_lo) | (trial >> 1);
        code_ld   <= (cmp_ld ? code_ld & ~trial : code_ld) | (trial >> 1);
        if (trial[0]) begin
          busy  <= 1'b0;
          cal   <= 1'b0;
          ready <= 1'b1;
        end
      end
    end

endmodule
