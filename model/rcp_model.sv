`timescale 1ns / 1ps

module rcp_model;

  // extracted at the corner by model/extract.py: R_CELL, V_DROP, C_DRIVE and C_TOP from one cell in
  // parallel mode; R_SER, V_DROP_SER, the serial ceiling (COMPLETED, V_ON, K_STEP) and the input loss of
  // serial-parallel and serial mode (C_DRIVE_SPM, C_TOP_SPM, C_DRIVE_SM, C_TOP_SM) from the four-cell
  // pump forced to those modes; V_TP only places those runs
  `include "rcp_model_params.svh"

  // array, as bench/array.inc
  localparam real VOC_OVER_NVT = 20.0;  // Voc/(N*Vt) of the array diode at every die temperature
  localparam real C_IN = 470e-12;       // array capacitor at vsa
  localparam real T_LIGHT = 1e-6;       // the array is lit from dark over this time

  // battery model of the benches
  localparam real R_BAT = 1.0;
  localparam real C_BAT = 100e-9;

  // pump
  localparam int N_CELLS = 4;
  localparam real F_CLOCK = 5e6;
  localparam real C_FLY = 1.0 / (2.0 * F_CLOCK * R_CELL);  // flying capacitance that R_CELL implies

  // controller, design ratios of div_array, div_battery and div_ref
  localparam real K_ARRAY = 0.16;       // vk = 0.8 * 0.2 * vsa
  localparam real K_HI = 0.132;         // t66 = 0.2 * 0.66 * vbsns
  localparam real K_LO = 0.088;         // t44 = 0.2 * 0.44 * vbsns
  localparam real K_STOP = 0.2;         // tld = 0.2 * vbsns
  localparam real LIVE_MARGIN = 1.04;   // the array taps of div_array meet t44 where G vsa = 1.04 vbat
  localparam real V_TREF = 0.844;       // tref, 0.2 times the centred 4.22 V stop
  localparam logic [4:0] CMP_CODE = 5'd16;  // trim code of each comparator: the charge-stop code at tt (charge_stop)
  localparam real CMP_OFFSET_MV = 0.0;    // no offset without mismatch, which that code leaves as it is

  // sequence of the whole-circuit benches
  localparam real T_READY = 5e-6;       // trim done
  localparam real T_WINDOW = 5.5e-6;    // first sampling window opens
  localparam real T_SAMPLE = 10e-3;     // window period
  localparam real W_WINDOW = 10e-6;     // window length
  localparam real T_DECIDE = 200e-9;    // decided rises one clk after the strobe
  localparam real T_FROM = 26e-6;       // averaging window of the battery current
  localparam real T_TO = 46e-6;
  localparam real T_STEP = 1e-9;
  localparam int STEPS_PER_EDGE = 100;  // half a clock period

  // bench conditions; +gain=2, 3 or 5 forces that mode in place of the comparators' choice
  real isc, voc, vbat_oc;
  int forced_gain;

  // state
  real vsa, vbat, i_array, i_battery, vk_held;
  real t;
  longint step;
  int gain, chain, chains;
  bit smp, smp_before, decided, full, stop, light, pumping, burst_start;
  int live_rises;

  // the three comparators (model/rcp_cmp_model.sv), all strobed once at the end of a window;
  // inputs in mV
  logic clk_mode = 1'b0, clk_ld = 1'b0;
  real hi_mv = 0.0, lo_mv = 0.0, ld_mv = 0.0;
  wire cmp_hi, cmp_lo, cmp_ld;
  rcp_cmp_model cmp_hi_model (.clk(clk_mode), .cal(1'b0), .code(CMP_CODE), .signal_mv(hi_mv),
                              .offset_mv(CMP_OFFSET_MV), .out(cmp_hi));
  rcp_cmp_model cmp_lo_model (.clk(clk_mode), .cal(1'b0), .code(CMP_CODE), .signal_mv(lo_mv),
                              .offset_mv(CMP_OFFSET_MV), .out(cmp_lo));
  rcp_cmp_model cmp_ld_model (.clk(clk_ld), .cal(1'b0), .code(CMP_CODE), .signal_mv(ld_mv),
                              .offset_mv(CMP_OFFSET_MV), .out(cmp_ld));
  int edges;

  // averages
  real q_battery, e_battery, e_array, q_array, vsa_area;

  function automatic real array_current(real v, real time_now);
    real lit, saturation, n_vt;
    lit = (time_now < T_LIGHT) ? time_now / T_LIGHT : 1.0;
    saturation = isc * $exp(-VOC_OVER_NVT);
    n_vt = voc / VOC_OVER_NVT;
    return lit * isc - saturation * ($exp(v / n_vt) - 1.0);
  endfunction

  // chains of cells in series, each cell adding vsa: parallel 4 x 1, serial-parallel 2 x 2, serial 1 x 4
  task automatic set_mode(input bit mode_hi, input bit mode_lo);
    if (forced_gain != 0) begin
      gain = forced_gain; chain = gain - 1; chains = N_CELLS / chain;
    end else if (mode_hi) begin
      gain = 2; chain = 1; chains = 4;
    end else if (mode_lo) begin
      gain = 3; chain = 2; chains = 2;
    end else begin
      gain = 5; chain = 4; chains = 1;
    end
  endtask

  // output charge of one chain at one clock edge, from vsa just before the edge
  function automatic real chain_charge(real v, real vb);
    real q, ceiling, step_v;
    if (chain == 1)
      q = (gain * v - vb - V_DROP) / (R_CELL * 2.0 * F_CLOCK);
    else
      q = (gain * v - vb - chain * V_DROP_SER) / (chain * R_SER * 2.0 * F_CLOCK);
    if (q < 0.0) q = 0.0;

    // serial ceiling: the pair's gate drive is vsa, so a transfer stops short once a top plate is near
    // a threshold above vin; the knee rises with the cell step vout - vin
    if (chain > 1) begin
      step_v = (vb - v) / chain;
      ceiling = C_FLY * COMPLETED * (v - V_ON - K_STEP * step_v);
      if (ceiling < 0.0) ceiling = 0.0;
      if (q > ceiling) q = ceiling;
    end
    return q;
  endfunction

  // input charge beyond gain times the output: drivers from vsa, top-plate swing vout - vin, each mode
  // with its own fit; a top plate rises by vsa at most, as where a forced mode cannot reach the battery
  function automatic real loss_charge(real v, real vb);
    real swing, c_drive_mode, c_top_mode;
    swing = (vb - v) / chain;
    if (swing > v) swing = v;
    if (chain == 1) begin
      c_drive_mode = C_DRIVE; c_top_mode = C_TOP;
    end else if (chain == 2) begin
      c_drive_mode = C_DRIVE_SPM; c_top_mode = C_TOP_SPM;
    end else begin
      c_drive_mode = C_DRIVE_SM; c_top_mode = C_TOP_SM;
    end
    return N_CELLS * (c_drive_mode * v + c_top_mode * swing) / 2.0;
  endfunction

  // cells whose flying capacitors hang on vsa between edges
  function automatic real attached(int cells_on_input);
    return 2.0 * cells_on_input * C_FLY;
  endfunction

  task automatic clock_edge();
    real q_out, q_in, c_node;
    c_node = C_IN + attached(chains);
    if (burst_start) begin
      // transition loss: every flying capacitor starts a burst empty
      q_in = 2.0 * N_CELLS * C_FLY * vsa;
      q_out = 0.0;
      burst_start = 0;
    end else begin
      q_out = chains * chain_charge(vsa, vbat);
      q_in = gain * q_out + loss_charge(vsa, vbat);
    end
    vsa = vsa - q_in / c_node;
    vbat = vbat + q_out / C_BAT;
    edges++;
  endtask

  initial begin
    if (!$value$plusargs("isc=%f", isc) || !$value$plusargs("voc=%f", voc) || !$value$plusargs("vbat=%f", vbat_oc)) begin
      $display("error: rcp_model needs +isc=, +voc= and +vbat=");
      $fatal(1);
    end
    if (!$value$plusargs("gain=%d", forced_gain))
      forced_gain = 0;
    else if (forced_gain != 2 && forced_gain != 3 && forced_gain != 5) begin
      $display("error: +gain= takes 2, 3 or 5, not %0d", forced_gain);
      $fatal(1);
    end

    vsa = 0.0;
    vbat = vbat_oc;
    vk_held = 0.0;
    smp = 0; smp_before = 0; decided = 0; full = 0; stop = 0; light = 0; pumping = 0; burst_start = 0;
    live_rises = 0;
    gain = 0; chain = 1; chains = 0; edges = 0;
    q_battery = 0.0; e_battery = 0.0; e_array = 0.0; q_array = 0.0; vsa_area = 0.0;

    for (step = 0; step * T_STEP < T_TO; step++) begin
      real phase_in_window;
      bit at_edge, at_rise;
      t = step * T_STEP;
      at_edge = step % STEPS_PER_EDGE == 0;
      at_rise = step % (2 * STEPS_PER_EDGE) == 0;

      // comparator inputs
      hi_mv = 1e3 * (vk_held - K_HI * vbat);
      lo_mv = 1e3 * (vk_held - K_LO * vbat);
      ld_mv = 1e3 * (K_STOP * vbat - V_TREF);

      // sampling window and decision: the mode comparators are strobed as smp falls and read when
      // decided rises
      phase_in_window = t - T_WINDOW - T_SAMPLE * $floor((t - T_WINDOW) / T_SAMPLE);
      smp_before = smp;
      smp = (t >= T_WINDOW) && (phase_in_window < W_WINDOW);
      clk_mode = smp_before && !smp;
      clk_ld = clk_mode;
      if (smp) begin
        decided = 0;
        vk_held = K_ARRAY * vsa;
      end else if (t >= T_READY && t >= T_WINDOW && !decided && phase_in_window >= W_WINDOW + T_DECIDE) begin
        set_mode(cmp_hi, cmp_lo);
        decided = 1;
        burst_start = 1;
        // charge stop, read from the same strobe; a full reading keeps the pump stopped, with its
        // switches off, until the next window clears the stop (rcp_logic)
        full = cmp_ld;
        stop = full;
      end

      if (smp) begin
        stop = 0;
        light = 0;
      end
      // live check (rcp_logic, rcp_ctrl): on one rising clk in 16 while pumping, the pump stops
      // until the next window once G vsa has fallen below LIVE_MARGIN vbat
      if (pumping && at_rise) begin
        live_rises++;
        if (live_rises % 16 == 0 && gain * vsa < LIVE_MARGIN * vbat)
          light = 1;
      end else if (!pumping) begin
        live_rises = 0;
      end
      pumping = (t >= T_READY) && decided && !smp && !stop && !light;
      if (pumping && at_edge)
        clock_edge();

      // array and battery between edges
      i_array = array_current(vsa, t);
      i_battery = (vbat - vbat_oc) / R_BAT;
      vsa = vsa + i_array * T_STEP / (C_IN + (pumping ? attached(chains) : 0.0));
      vbat = vbat - i_battery * T_STEP / C_BAT;

      if (t >= T_FROM) begin
        q_battery += i_battery * T_STEP;
        e_battery += vbat * i_battery * T_STEP;
        q_array += i_array * T_STEP;
        e_array += vsa * i_array * T_STEP;
        vsa_area += vsa * T_STEP;
      end
      #(T_STEP * 1e9);
    end

    if (e_array <= 0.0 || edges == 0 || vsa != vsa || vbat != vbat) begin
      $display("error: rcp_model ran without pumping or lost its state");
      $fatal(1);
    end
    $display("mode_gain = %0d", gain);
    $display("forced = %0d", forced_gain != 0);
    $display("pump_edges = %0d", edges);
    $display("ibat_ua = %.4f", 1e6 * q_battery / (T_TO - T_FROM));
    $display("iarray_ua = %.4f", 1e6 * q_array / (T_TO - T_FROM));
    $display("vsa_v = %.4f", vsa_area / (T_TO - T_FROM));
    $display("eff_pct = %.3f", 100.0 * e_battery / e_array);
    $finish;
  end

endmodule
