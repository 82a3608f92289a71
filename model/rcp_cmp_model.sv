`timescale 1ns/1ps

// Real-number model of rcp_cmp, the latched comparator with its five-bit trim DAC, as rcp_model and
// the logic's self-checking bench (tests/logic/tb_rcp_logic.sv) both use it. Voltages are
// input-referred, in mV. On each rising clk edge the latch decides whether the signal, plus the
// comparator's offset and the trim, is positive; the output follows the edge by the decision delay
// and holds until the next edge, as the set-reset latch behind the StrongARM does. Under cal both
// inputs of the preamp see the reference side, so the signal drops out, and one more DAC unit on dp
// moves the trip by half a step, so that the search leaves at most half a step. A fixed centring
// unit puts the balance of a comparator without offset at code 16. A code or cal change
// less than the settling time before an edge leaves that decision random, as a preamp that has not
// settled.
module rcp_cmp_model #(
  parameter real STEP_MV = 3.75,      // one trim code: thresholds of codes 15 and 16 at tt (doc/notes.rst)
  parameter real DECISION_NS = 30.0,  // clk edge to output; the latch decides in 20 to 25 ns at ss_cold
  parameter real SETTLE_NS = 60.0,    // preamp and DAC settling after a code or cal change
  parameter int SEED = 1
) (
  input  logic       clk,
  input  logic       cal,
  input  logic [4:0] code,
  input  real        signal_mv,       // inp - inn
  input  real        offset_mv,       // input-referred offset of this comparator
  output logic       out
);

  int seed = SEED;
  realtime changed_at = 0.0;

  initial out = 1'b0;

  // trim as seen at the input: centred on code 16, less the half step under cal
  function automatic real trim_mv(input logic [4:0] trim_code, input logic calibrating);
    trim_mv = ($itor(trim_code) - 16.0) * STEP_MV - (calibrating ? STEP_MV / 2.0 : 0.0);
  endfunction

  // icarus 13 returns 1 from $isunknown of a concatenation or a function call
  function automatic bit known(input logic [5:0] value);
    known = (^value) !== 1'bx;
  endfunction

  always @(code or cal) changed_at = $realtime;

  always @(posedge clk) begin : evaluate
    logic result;
    if (!known({code, cal}) || $realtime - changed_at < SETTLE_NS)
      result = $random(seed);
    else
      result = (cal ? 0.0 : signal_mv) + offset_mv + trim_mv(code, cal) > 0.0;
    out <= #(DECISION_NS) result;
  end

endmodule
