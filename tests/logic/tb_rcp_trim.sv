`timescale 1ns/1ps

module tb_rcp_trim;

  localparam real period_ns = 200.0;
  localparam real residual_limit_mv = 2.0;
  localparam real signal_range_mv = 100.0;

  // five steps of two cycles under cal, after two synchroniser cycles and a start cycle
  localparam int step_cycles = 10;
  localparam int max_cycles = 13;
  localparam int timeout_cycles = 40;
  localparam int hold_cycles = 50;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  wire [2:0] decision;
  wire cal, ready;
  wire [4:0] code_hi, code_lo, code_ld;
  wire [14:0] codes = {code_ld, code_lo, code_hi};

  real offset_mv [0:2];
  real signal_mv [0:2];
  int seed = 1;
  int failures = 0;
  int checks = 0;
  int cases = 0;
  string case_name;

  rcp_trim dut (
    .clk(clk),
    .rst_n(rst_n),
    .cmp_hi(decision[0]),
    .cmp_lo(decision[1]),
    .cmp_ld(decision[2]),
    .cal(cal),
    .ready(ready),
    .code_hi(code_hi),
    .code_lo(code_lo),
    .code_ld(code_ld)
  );

  always #(period_ns / 2.0) clk = ~clk;

  // icarus 13 returns 1 from $isunknown of a concatenation or a function call
  function automatic bit known(input logic [5:0] value);
    known = (^value) !== 1'bx;
  endfunction

  function automatic logic [4:0] code_of(input int index);
    code_of = codes[5 * index +: 5];
  endfunction

  // the model's comparators (model/rcp_cmp_model.sv): each decides on the rising clk edge from
  // its signal, its offset and its trim code, with cal shorting the signal and adding half a step
  for (genvar i = 0; i < 3; i++) begin : comparator
    rcp_cmp_model #(.SEED(1 + i)) model (
      .clk(clk),
      .cal(cal),
      .code(codes[5 * i +: 5]),
      .signal_mv(signal_mv[i]),
      .offset_mv(offset_mv[i]),
      .out(decision[i])
    );
  end

  // input-referred trim of a code once the search is over, as the comparator model applies it
  function automatic real trim_mv(input logic [4:0] code);
    trim_mv = comparator[0].model.trim_mv(code, 1'b0);
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s, at %0.1f ns", case_name, what, $realtime);
    end
  endtask

  function automatic real random_signal_mv();
    random_signal_mv = signal_range_mv * ($itor($random(seed) % 1000) / 1000.0);
  endfunction

  task automatic randomise_signals();
    for (int i = 0; i < 3; i++) signal_mv[i] = random_signal_mv();
  endtask

  task automatic set_offsets(input real first_mv, input real second_mv, input real third_mv);
    offset_mv[0] = first_mv;
    offset_mv[1] = second_mv;
    offset_mv[2] = third_mv;
  endtask

  // reset asserted and released between clock edges, as from the power-on reset
  task automatic assert_reset();
    @(posedge clk);
    #(0.6 * period_ns) rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1 check(ready === 1'b0, "ready low in reset");
  endtask

  task automatic release_reset();
    @(posedge clk);
    #(0.35 * period_ns) rst_n = 1'b1;
  endtask

  // search from reset release to ready, then the trimmed offsets and the hold
  task automatic finish_search();
    int cycles;
    int cal_cycles;
    bit cal_dropped;
    bit codes_held;
    bit state_held;
    logic [14:0] kept;
    real residual_mv;

    cycles = 0;
    cal_cycles = 0;
    cal_dropped = 1'b0;
    while (cycles < timeout_cycles) begin
      @(posedge clk);
      cycles++;
      #(period_ns / 2.0);
      if (ready === 1'b1) break;
      if (cal === 1'b1) cal_cycles++;
      else if (cal_cycles > 0) cal_dropped = 1'b1;
      randomise_signals();
    end
    check(ready === 1'b1 && cycles <= max_cycles,
          $sformatf("ready after %0d cycles, at most %0d", cycles, max_cycles));
    check(cal_cycles >= step_cycles && !cal_dropped,
          $sformatf("cal high for %0d cycles before ready, at least %0d without a break", cal_cycles, step_cycles));
    check(cal === 1'b0, "cal low once ready");

    for (int i = 0; i < 3; i++) begin
      residual_mv = offset_mv[i] + trim_mv(code_of(i));
      check(known(code_of(i)) && residual_mv <= residual_limit_mv && residual_mv >= -residual_limit_mv,
            $sformatf("comparator %0d offset %0.3f mV, code %0d, residual %0.3f mV",
                      i, offset_mv[i], code_of(i), residual_mv));
    end

    kept = codes;
    codes_held = 1'b1;
    state_held = 1'b1;
    repeat (hold_cycles) begin
      #(0.3 * period_ns) randomise_signals();
      @(negedge clk);
      if (codes !== kept) codes_held = 1'b0;
      if (ready !== 1'b1 || cal !== 1'b0) state_held = 1'b0;
    end
    check(codes_held, "codes held after ready");
    check(state_held, "ready high and cal low after ready");
    cases++;
  endtask

  task automatic run_case(input string name, input real first_mv, input real second_mv, input real third_mv);
    case_name = name;
    set_offsets(first_mv, second_mv, third_mv);
    randomise_signals();
    assert_reset();
    release_reset();
    finish_search();
  endtask

  // a second reset, after some cycles, with offsets that have moved; the search must start over
  task automatic run_restart(input string name, input int after_cycles,
                             input real first_mv, input real second_mv, input real third_mv);
    case_name = name;
    set_offsets(-first_mv, -second_mv, -third_mv);
    assert_reset();
    release_reset();
    repeat (after_cycles) @(posedge clk);
    set_offsets(first_mv, second_mv, third_mv);
    assert_reset();
    release_reset();
    finish_search();
  endtask

  initial begin
    real sweep_mv;

    set_offsets(0.0, 0.0, 0.0);
    randomise_signals();

    run_case("zero", 0.0, 0.0, 0.0);
    run_case("small", 0.9, -0.9, 1.9);
    run_case("near ends", 59.8, -59.8, 57.9);
    run_case("near ends swapped", -59.8, 59.8, -57.9);
    run_case("range ends", 59.99, -59.99, 0.4);
    run_case("rising", -41.3, 2.2, 38.6);
    run_case("falling", 38.6, 2.2, -41.3);
    run_case("step edges", 3.75, -3.75, 1.875);
    run_case("mid steps", -1.875, 20.625, -28.125);

    for (int k = 0; k <= 48; k++) begin
      sweep_mv = -59.9 + 2.4958 * k;
      run_case($sformatf("sweep %0d", k), sweep_mv, 0.4 - 0.985 * sweep_mv, 59.9 - 2.4958 * ((k * 19) % 49));
    end

    run_restart("restart at 1", 1, 47.2, -13.1, 5.5);
    run_restart("restart at 5", 5, -22.4, 58.3, -0.6);
    run_restart("restart at 9", 9, 12.9, -57.7, 31.0);
    run_restart("restart after ready", 30, -35.0, 0.2, 44.4);

    $display("%0d checks in %0d cases", checks, cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #(5e6);
    $fatal(1, "bench did not finish");
  end

endmodule
