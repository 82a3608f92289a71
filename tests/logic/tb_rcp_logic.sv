`timescale 1ns/1ps

module tb_rcp_logic;

  localparam real period_ns = 200.0;
  localparam real residual_limit_mv = 2.0;
  localparam real range_mid_mv = 1.875;  // middle of the offsets that codes 0 to 31 cancel (model/rcp_cmp_model.sv)
  localparam real signal_range_mv = 100.0;

  // five steps of two cycles under cal, after two synchroniser cycles and a start cycle
  localparam int step_cycles = 10;
  localparam int max_cycles = 13;
  localparam int timeout_cycles = 40;
  localparam int hold_cycles = 50;

  // a span of clk cycles in which a stray charge-stop strobe would show (16, the period at which
  // an earlier form of the logic strobed it)
  localparam int divide = 16;

  // comparator inputs, input-referred, well clear of the trimmed residual
  localparam real decisive_mv = 40.0;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic smp = 1'b0;
  wire [2:0] decision;
  wire ready, cal;
  wire [4:0] code_hi, code_lo, code_ld;
  wire clk_mode, clk_ld, phase, park, decided, mode1, mode0, stop;
  wire [3:0] en_in, en_ser, en_out;
  wire [14:0] codes = {code_ld, code_lo, code_hi};
  wire [11:0] enables = {en_in, en_ser, en_out};
  wire [2:0] comparator_clocks = {clk_ld, clk_mode, clk_mode};

  real offset_mv [0:2];
  real signal_mv [0:2];
  int seed = 1;
  int failures = 0;
  int checks = 0;
  int cases = 0;
  string case_name = "start";

  rcp_logic dut (
    .clk(clk),
    .smp(smp),
    .rst_n(rst_n),
    .cmp_hi(decision[0]),
    .cmp_lo(decision[1]),
    .cmp_ld(decision[2]),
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

  // the wrapper that ngspice co-simulates, on the same inputs, must give the same outputs in the
  // order of its port list
  wire [36:0] outputs = {ready, cal, code_hi, code_lo, code_ld, clk_mode, clk_ld, phase, park, decided,
                         mode1, mode0, stop, en_in, en_ser, en_out};
  wire [36:0] cosim_outputs;

  rcp_logic_cosim wrapper (
    .din({rst_n, clk, smp, decision[0], decision[1], decision[2]}),
    .dout_trim(cosim_outputs[36:20]),
    .dout_sequence(cosim_outputs[19:0])
  );

  always @(outputs or cosim_outputs) begin
    #0.01;
    if (cosim_outputs !== outputs) check(1'b0, $sformatf("wrapper gives %b for %b", cosim_outputs, outputs));
  end

  // the model's comparators (model/rcp_cmp_model.sv) on the clocks that rcp_logic gives them
  for (genvar i = 0; i < 3; i++) begin : comparator
    rcp_cmp_model #(.SEED(1 + i)) model (
      .clk(comparator_clocks[i]),
      .cal(cal),
      .code(codes[5 * i +: 5]),
      .signal_mv(signal_mv[i]),
      .offset_mv(offset_mv[i]),
      .out(decision[i])
    );
  end

  // clock, with the rising edges counted and smp as the synchroniser will see it
  int edge_index = 0;
  realtime clk_rose_at = 0.0;
  logic smp_at_edge = 1'b0;
  logic smp_at_edge_before = 1'b0;

  initial forever begin
    #(period_ns / 2.0);
    smp_at_edge_before = smp_at_edge;
    smp_at_edge = smp;
    clk_rose_at = $realtime;
    clk = 1'b1;
    edge_index++;
    #(period_ns / 2.0);
    clk = 1'b0;
  end

  function automatic realtime rise_time(input int index);
    rise_time = index * period_ns - period_ns / 2.0;
  endfunction

  task automatic wait_until(input realtime at);
    if (at > $realtime) #(at - $realtime);
  endtask

  // just after rising edge index, and just after the falling edge that follows it
  task automatic after_rise(input int index);
    wait_until(rise_time(index) + 1.0);
  endtask

  task automatic after_fall(input int index);
    wait_until(rise_time(index) + period_ns / 2.0 + 1.0);
  endtask

  // icarus 13 returns 1 from $isunknown of a concatenation or a function call
  function automatic bit known(input logic [5:0] value);
    known = (^value) !== 1'bx;
  endfunction

  function automatic logic [4:0] code_of(input int index);
    code_of = codes[5 * index +: 5];
  endfunction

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

  // mode table by cell, 0 to 3 from the left
  typedef struct packed {
    logic [3:0] gain;
    logic hi;
    logic lo;
    logic [0:3] in_cells;
    logic [0:3] ser_cells;
    logic [0:3] out_cells;
  } mode_row;

  localparam mode_row parallel = {4'd2, 1'b1, 1'b1, 4'b1111, 4'b1000, 4'b1111};
  localparam mode_row serial_parallel = {4'd3, 1'b0, 1'b1, 4'b1010, 4'b1101, 4'b0101};
  localparam mode_row serial = {4'd5, 1'b0, 1'b0, 4'b1000, 4'b1111, 4'b0001};
  // the high comparator alone, which the thresholds exclude, still selects parallel
  localparam mode_row high_only = {4'd2, 1'b1, 1'b0, 4'b1111, 4'b1000, 4'b1111};

  function automatic bit table_matches(input mode_row row);
    logic [0:3] in_cells, ser_cells, out_cells;
    in_cells = row.in_cells;
    ser_cells = row.ser_cells;
    out_cells = row.out_cells;
    table_matches = 1'b1;
    for (int index = 0; index < 4; index++)
      if (en_in[index] !== in_cells[index] || en_ser[index] !== ser_cells[index] ||
          en_out[index] !== out_cells[index])
        table_matches = 1'b0;
  endfunction

  task automatic set_mode_signals(input mode_row row);
    signal_mv[0] = row.hi ? decisive_mv : -decisive_mv;
    signal_mv[1] = row.lo ? decisive_mv : -decisive_mv;
  endtask

  task automatic set_battery_full(input bit full);
    signal_mv[2] = full ? decisive_mv : -decisive_mv;
  endtask

  // invariants, watched over the whole run

  int clk_mode_rises = 0;
  int clk_ld_rises = 0;
  int phase_rises = 0;

  // both read once the time step has settled, so that the order of zero-delay updates drops out
  always @(enables or decided) begin
    #0.01;
    if (decided !== 1'b1 && enables !== 12'b0) check(1'b0, "enable on while not decided");
  end

  // a mode change passes through all-off
  logic [11:0] enables_before = 12'b0;
  always @(enables) begin
    #0.01;
    if (enables_before !== 12'b0 && enables !== 12'b0 && enables !== enables_before)
      check(1'b0, $sformatf("enables from %b to %b without all-off", enables_before, enables));
    enables_before = enables;
  end

  always @(posedge phase) begin
    phase_rises++;
    check(clk === 1'b1 && $realtime == clk_rose_at, "phase rises only with clk");
    check(park === 1'b0, "phase rises while parked");
  end

  always @(negedge phase)
    check(clk === 1'b0, "phase falls only with clk");

  always @(posedge stop)
    if (rst_n === 1'b1) check(ready === 1'b1, "stop set before ready");

  always @(negedge stop)
    if (rst_n === 1'b1) check(smp_at_edge_before === 1'b1, "stop cleared outside a window");

  always @(posedge decided)
    check(ready === 1'b1, "decided before ready");

  always @(mode1 or mode0)
    if (rst_n === 1'b1) check(ready === 1'b1, "mode register loaded before ready");

  // Comparator clocks follow clk until ready. The zero-width pulse at the edge that raises ready
  // is the mux switching, and is left out.
  always @(posedge clk) begin
    #1;
    if (ready === 1'b0) check(clk_mode === 1'b1 && clk_ld === 1'b1, "comparator clocks follow clk during the trim");
  end

  always @(negedge clk) begin
    #1;
    if (ready === 1'b0) check(clk_mode === 1'b0 && clk_ld === 1'b0, "comparator clocks follow clk during the trim");
  end

  always @(posedge clk_mode)
    if (ready === 1'b1) begin
      clk_mode_rises++;
      check($realtime == clk_rose_at, "mode strobe on a rising clk edge");
    end

  // once ready, the charge-stop comparator decides only with the mode strobe, at the end of a
  // window, while the pump is parked
  always @(posedge clk_ld)
    if (ready === 1'b1) begin
      clk_ld_rises++;
      check($realtime == clk_rose_at, "charge-stop strobe on a rising clk edge");
      #0.01 check(clk_mode === 1'b1, "charge-stop strobe with the mode strobe");
      check(park === 1'b1 && phase === 1'b0, "charge-stop strobe while the pump is parked");
    end

  // the search's clock stops once ready (a net that the routed netlist does not name)
`ifndef GATE_LEVEL
  always @(posedge dut.trim.clk)
    if (ready === 1'b1) check(1'b0, "trim clock running after ready");
`endif

  // no enable on after halt has been high for a clk (the window synchronised, or the stop)
  logic halt_before = 1'b0;
  always @(posedge clk) begin
    logic halt_now;
    #1;
    halt_now = smp_at_edge | stop;
    if (rst_n === 1'b1 && halt_before && halt_now)
      check(decided === 1'b0 && enables === 12'b0, "enable on while halted");
    halt_before = halt_now;
  end

  // start-up search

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
    check(park === 1'b1 && phase === 1'b0 && decided === 1'b0 && stop === 1'b0 && enables === 12'b0,
          "pump parked and switches off in reset");
  endtask

  task automatic release_reset();
    @(posedge clk);
    #(0.35 * period_ns) rst_n = 1'b1;
  endtask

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

  task automatic run_trim(input string name, input real first_mv, input real second_mv, input real third_mv);
    case_name = name;
    set_offsets(first_mv, second_mv, third_mv);
    randomise_signals();
    assert_reset();
    release_reset();
    finish_search();
  endtask

  // a second reset after some cycles, with offsets that have moved, so the search must start over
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

  // a window that closes before ready, with comparators that would load parallel

  task automatic run_early_window(input string name, input int fall_cycles);
    int released;
    case_name = name;
    clk_mode_rises = 0;
    set_offsets(12.5, -31.0, 7.25);
    set_mode_signals(parallel);
    set_battery_full(1'b0);
    if (fall_cycles < 0) smp = 1'b1;
    assert_reset();
    release_reset();
    released = edge_index;
    if (fall_cycles >= 0) begin
      wait_until(rise_time(released + 1) + 0.25 * period_ns);
      smp = 1'b1;
    end
    wait_until(rise_time(released + (fall_cycles < 0 ? 1 : fall_cycles)) + 0.25 * period_ns);
    smp = 1'b0;
    check(ready === 1'b0, "window closed before ready");
    wait (ready === 1'b1);
    repeat (3 * divide) @(posedge clk);
    #1 check(mode1 === 1'b0 && mode0 === 1'b0 && decided === 1'b0 && enables === 12'b0,
             "no mode and no decision from a window that closed inside the trim");
    check(clk_mode_rises == 0, $sformatf("%0d mode strobes after ready without a window", clk_mode_rises));
    cases++;
  endtask

  // One window, with smp rising rise_offset_ns from a rising edge and falling fall_offset_ns from
  // the edge length cycles later (before the edge when negative). The sequence is checked edge by
  // edge against the first edge that samples each.
  task automatic run_window(input string name, input mode_row row, input real rise_offset_ns,
                            input real fall_offset_ns, input int length, input bit full_after);
    int start, first, last;
    int phase_rises_open;
    bit pumping;
    logic mode1_before, mode0_before;

    case_name = name;
    @(posedge clk);
    #1 pumping = decided === 1'b1 && park === 1'b0;
    start = edge_index + 2;
    mode1_before = mode1;
    mode0_before = mode0;

    wait_until(rise_time(start) + rise_offset_ns);
    smp = 1'b1;
    first = rise_offset_ns < 0.0 ? start : start + 1;
    clk_mode_rises = 0;

    after_rise(first);
    if (pumping) check(decided === 1'b1 && park === 1'b0, "pumping until the window is synchronised");
    after_fall(first);
    check(park === 1'b1, "parked on the falling edge after the window is synchronised");
    phase_rises_open = phase_rises;
    after_rise(first + 1);
    check(decided === 1'b0 && enables === 12'b0, "switches off one clk after the window is synchronised");
    // a live-check strobe may fall on the edge that synchronises the window, while the pump still runs
    clk_mode_rises = 0;
    if (stop === 1'b1) check(1'b0, "stop cleared one clk after the window is synchronised");

    set_mode_signals(row);
    set_battery_full(full_after);

    wait_until(rise_time(first + length) + fall_offset_ns);
    smp = 1'b0;
    last = fall_offset_ns < 0.0 ? first + length : first + length + 1;

    wait_until(rise_time(last) - 1.0);
    check(clk_mode_rises == 0 && clk_mode === 1'b0, "no mode strobe while the window is open");
    after_rise(last);
    check(clk_mode === 1'b1 && clk_mode_rises == 1, "mode strobe on the edge that samples smp low");
    wait_until(rise_time(last + 1) - 1.0);
    check(mode1 === mode1_before && mode0 === mode0_before, "mode registers held until one clk after the strobe");
    after_rise(last + 1);
    check(clk_mode === 1'b0, "mode strobe one clk long");
    check(mode1 === row.hi && mode0 === row.lo,
          $sformatf("mode %b%b loaded one clk after the strobe, %b%b expected", mode1, mode0, row.hi, row.lo));
    check(decided === 1'b0 && enables === 12'b0, "decided one clk after the mode registers, not with them");
    // from here the low comparator is the live check, which reads a lit array
    signal_mv[1] = decisive_mv;
    check(stop === full_after, $sformatf("stop %b after the window, battery full %b", stop, full_after));

    after_rise(last + 2);
    if (full_after) begin
      check(decided === 1'b0 && enables === 12'b0, "no decision while the battery is full");
    end else begin
      check(decided === 1'b1, "decided one clk after the mode registers");
      check(table_matches(row), $sformatf("gain %0d: en_in %b, en_ser %b, en_out %b", row.gain, en_in, en_ser, en_out));
    end
    check(phase_rises == phase_rises_open, "no pump clock between the window and the decision");
    after_fall(last + 2);
    check(park === full_after, "pump released on the falling edge after decided");
    after_rise(last + 3);
    check(phase === !full_after, "first pump clock edge one clk after decided");
    check(clk_mode_rises == 1, $sformatf("%0d mode strobes in one window", clk_mode_rises));
    cases++;
  endtask

  // After a stop, with its cause gone: no pump edge and every switch off for 48 clk, with the stop
  // latch as expected, and then a window that releases the pump.
  task automatic held_until_window(input string name, input mode_row row, input bit stop_expected,
                                   input string message);
    int phase_rises_stopped;
    phase_rises_stopped = phase_rises;
    repeat (3 * divide) @(posedge clk);
    #1 check(stop === stop_expected && decided === 1'b0 && park === 1'b1 && phase_rises == phase_rises_stopped,
             message);
    cases++;
    run_window({name, ", next window"}, row, 0.25 * period_ns, 0.25 * period_ns, 8, 1'b0);
  endtask

  // The battery reaches the stop while pumping: the pump runs on, since the comparator is not read
  // while it runs, until the end of the next window reads it and sets the stop; the stop holds
  // after the battery falls back, and the window after clears it.
  task automatic run_charge_stop(input string name, input mode_row row);
    int phase_rises_full, ld_rises_full;

    case_name = name;
    check(decided === 1'b1 && park === 1'b0, "pumping before the battery is full");
    phase_rises_full = phase_rises;
    ld_rises_full = clk_ld_rises;
    #(0.3 * period_ns) set_battery_full(1'b1);
    repeat (3 * divide) @(posedge clk);
    #1 check(stop === 1'b0 && decided === 1'b1 && park === 1'b0 && phase_rises >= phase_rises_full + 3 * divide,
             $sformatf("pumping on with the battery full until the next window: stop %b, decided %b, park %b, %0d pump edges of %0d",
                       stop, decided, park, phase_rises - phase_rises_full, 3 * divide));
    check(clk_ld_rises == ld_rises_full, "no charge-stop strobe while pumping");
    cases++;

    run_window({name, ", window with the battery full"}, row, 0.25 * period_ns, 0.25 * period_ns, 8, 1'b1);
    set_battery_full(1'b0);
    held_until_window(name, row, 1'b1, "stop held until the next window after the battery falls back");
  endtask

  // The edge index of the next rising edge of clk_mode within 2 x 16 clk, or -1 (a failed check)
  task automatic next_live_strobe(output int index);
    index = -1;
    fork
      begin
        @(posedge clk_mode);
        index = edge_index;
      end
      repeat (2 * divide) @(posedge clk);
    join_any
    disable fork;
    check(index >= 0, $sformatf("no live-check strobe within %0d clk while pumping", 2 * divide));
  endtask

  // The light drops while pumping: the next live-check strobe, on one clk edge in 16 while the pump
  // runs, reads the array tap below t44, and one clk later the pump stops by the same path as the
  // charge stop; it stays stopped after the light returns, and the next window releases it.
  task automatic run_light_drop(input string name, input mode_row row);
    int strobe_edge, previous_edge;

    case_name = name;
    check(decided === 1'b1 && park === 1'b0, "pumping before the light drops");
    next_live_strobe(previous_edge);
    #(0.3 * period_ns) signal_mv[1] = -decisive_mv;
    next_live_strobe(strobe_edge);
    if (previous_edge < 0 || strobe_edge < 0) begin
      cases++;
      return;
    end
    check(strobe_edge - previous_edge == divide,
          $sformatf("live-check strobes %0d clk apart, %0d expected", strobe_edge - previous_edge, divide));
    check($realtime == clk_rose_at, "live-check strobe on a rising clk edge");
    check(clk_ld === 1'b0, "no charge-stop strobe with the live check");
    after_rise(strobe_edge);
    check(decided === 1'b1 && park === 1'b0, "pumping on the live-check strobe");
    after_rise(strobe_edge + 1);
    check(decided === 1'b1, "switches on until the low reading is taken");
    after_fall(strobe_edge + 1);
    check(park === 1'b1, "parked half a clk after the low reading");
    after_rise(strobe_edge + 2);
    check(decided === 1'b0 && enables === 12'b0, "switches off one clk after the low reading");

    signal_mv[1] = decisive_mv;
    held_until_window(name, row, 1'b0, "stopped until the next window after the light returns");
  endtask

  // from reset to the first decision, then the sequence
  task automatic run_sequence();
    case_name = "sequence start";
    set_offsets(-17.0, 23.5, -4.4);
    set_mode_signals(serial);
    set_battery_full(1'b0);
    assert_reset();
    release_reset();
    finish_search();

    // some cycles with the comparators out of cal, before the first window
    set_battery_full(1'b0);
    repeat (divide + 2) @(posedge clk);
    clk_mode_rises = 0;

    run_window("first window, parallel", parallel, 0.25 * period_ns, 0.25 * period_ns, 10, 1'b0);
    repeat (20) @(posedge clk);
    run_window("parallel to serial", serial, 0.25 * period_ns, 0.25 * period_ns, 10, 1'b0);
    repeat (20) @(posedge clk);
    run_window("serial to parallel", parallel, 0.25 * period_ns, 0.25 * period_ns, 10, 1'b0);
    repeat (20) @(posedge clk);
    run_window("parallel to serial-parallel", serial_parallel, 0.25 * period_ns, 0.25 * period_ns, 10, 1'b0);
    repeat (20) @(posedge clk);
    run_window("high comparator alone", high_only, 0.25 * period_ns, 0.25 * period_ns, 10, 1'b0);
    repeat (20) @(posedge clk);
    run_window("serial-parallel again", serial_parallel, 0.25 * period_ns, 0.25 * period_ns, 10, 1'b0);

    // smp edges against the clk edges that sample them
    run_window("smp rises just before an edge", serial, -1.0, 0.25 * period_ns, 10, 1'b0);
    run_window("smp rises just after an edge", parallel, 1.0, 0.25 * period_ns, 10, 1'b0);
    run_window("smp falls just before an edge", serial_parallel, 0.25 * period_ns, -1.0, 10, 1'b0);
    run_window("smp falls just after an edge", serial, 0.25 * period_ns, 1.0, 10, 1'b0);
    run_window("one-clk window", parallel, 0.25 * period_ns, 0.25 * period_ns, 1, 1'b0);
    run_window("window longer than 16 clk", serial_parallel, 0.25 * period_ns, 0.25 * period_ns,
               3 * divide, 1'b0);

    // light drop, then the charge stop
    repeat (2 * divide) @(posedge clk);
    run_light_drop("light drop, parallel", parallel);
    repeat (2 * divide) @(posedge clk);
    run_light_drop("light drop, serial", serial);
    repeat (2 * divide) @(posedge clk);
    run_charge_stop("charge stop, parallel", parallel);
    repeat (2 * divide) @(posedge clk);
    run_charge_stop("charge stop, serial", serial);
    repeat (2 * divide) @(posedge clk);

    // the battery full through a window, so the stop is set again and no decision follows, then a
    // window with the battery below the stop releases the pump
    run_window("window with the battery full", parallel, 0.25 * period_ns, 0.25 * period_ns, 2 * divide, 1'b1);
    repeat (2 * divide) @(posedge clk);
    #1 check(stop === 1'b1 && decided === 1'b0 && park === 1'b1, "stopped after a window with the battery full");
    set_battery_full(1'b0);
    repeat (2 * divide) @(posedge clk);
    run_window("window after the battery falls back", serial, 0.25 * period_ns, 0.25 * period_ns, 2 * divide, 1'b0);
    repeat (5) @(posedge clk);
  endtask

  initial begin
    real sweep_mv;

    #1 rst_n = 1'b0;
    set_offsets(0.0, 0.0, 0.0);
    randomise_signals();

    run_trim("zero", 0.0, 0.0, 0.0);
    run_trim("small", 0.9, -0.9, 1.9);
    // the DAC covers offsets from -58.125 to 61.875 mV within half a step, centred on range_mid_mv
    run_trim("near ends", range_mid_mv + 59.8, range_mid_mv - 59.8, range_mid_mv + 57.9);
    run_trim("near ends swapped", range_mid_mv - 59.8, range_mid_mv + 59.8, range_mid_mv - 57.9);
    run_trim("range ends", range_mid_mv + 59.99, range_mid_mv - 59.99, range_mid_mv + 0.4);
    run_trim("rising", -41.3, 2.2, 38.6);
    run_trim("falling", 38.6, 2.2, -41.3);
    // decisions at step edges fall on a tie of the model; code 16 cancels zero offset, a mid step
    run_trim("step edges", range_mid_mv + 3.75, range_mid_mv - 3.75, range_mid_mv + 1.875);
    run_trim("mid steps", range_mid_mv - 1.875, range_mid_mv + 20.625, range_mid_mv - 28.125);

    for (int k = 0; k <= 48; k++) begin
      sweep_mv = range_mid_mv - 59.9 + 2.4958 * k;
      run_trim($sformatf("sweep %0d", k), sweep_mv, range_mid_mv + 0.4 - 0.985 * (sweep_mv - range_mid_mv),
               range_mid_mv + 59.9 - 2.4958 * ((k * 19) % 49));
    end

    run_restart("restart at 1", 1, 47.2, -13.1, 5.5);
    run_restart("restart at 5", 5, -22.4, 58.3, -0.6);
    run_restart("restart at 9", 9, 12.9, -57.7, 31.0);
    run_restart("restart after ready", 30, -35.0, 0.2, 44.4);

    run_early_window("window open at reset release", -1);
    run_early_window("window closed in the search", 7);

    run_sequence();

    $display("%0d checks in %0d cases", checks, cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #(2e7);
    $fatal(1, "bench did not finish");
  end

endmodule
