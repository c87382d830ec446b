`timescale 1ns / 1ps

// Self-checking testbench of latos_cal around the model's tank, detector, holds and comparator at each corner.
module tb_latos_cal;

  localparam int RUNS = 1000;
  localparam real PERIOD = 20.0;
  localparam real LOSS_LIMIT = 0.03;
  localparam int WAIT_CLOCKS = 64;
  localparam int PRECHARGE_CLOCKS = 12;
  localparam int CAL_LIMIT_CLOCKS = 60;
  localparam int MODE_TANKS = 8;
  localparam int MAX_MESSAGES = 40;

  typedef enum {MANUAL, ENABLE, RESET} upset_t;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic man = 1'b0;
  logic [3:0] code_in = 4'd0;
  logic dec = 1'b0;
  logic [3:0] code;
  logic done, cal_on, track_a, track_b, straight, swapped, strobe;

  latos_cal dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // tank: one code detunes by x; the envelope peaks envelope_lean codes off the amplitude
  real peak_code, detune, peak_mv, envelope_gain, envelope_lean;
  real offset_mv, residual_mv, bias_mv, hold_noise_mv, noise_mv;

  // the model's decision errors at one corner, which model_corner sets
  real offset_sigma_mv, residual_mean_mv, residual_sigma_mv, bias_mean_mv, bias_sigma_mv, compare_noise_mv;

  `include "tank_model.svh"
  real hold_a, hold_b;
  bit present_on_a = 1'b1;
  int failures = 0;
  int calibrations = 0;
  int unknown_outputs = 0;
  int amplitude_misses = 0;
  int seed = 20261;

  function automatic real amplitude(input int c);
    real u;
    u = detune * (real'(c) - peak_code);
    return peak_mv / $sqrt(1.0 + u * u);
  endfunction

  function automatic real envelope(input int c);
    real u;
    u = detune * (real'(c) - peak_code - envelope_lean);
    return envelope_gain * peak_mv / $sqrt(1.0 + u * u);
  endfunction

  function automatic real normal();
    return $dist_normal(seed, 0, 1000) / 1000.0;
  endfunction

  // the model's tank at one corner, its peak moved to a random code
  task automatic model_tank(input int corner);
    model_corner(corner);
    peak_code = 0.5 + 14.0 * ($urandom(seed) % 10000) / 10000.0;
    offset_mv = offset_sigma_mv * normal();
    residual_mv = residual_mean_mv + residual_sigma_mv * normal();
    bias_mv = bias_mean_mv + bias_sigma_mv * normal();
    noise_mv = compare_noise_mv;
  endtask

  // a plain tank for the mode cases
  task automatic plain_tank();
    peak_code = 0.5 + 14.0 * ($urandom % 10000) / 10000.0;
    detune = 0.18 + 0.08 * ($urandom % 1000) / 1000.0;
    peak_mv = 250.0 + ($urandom % 100);
    envelope_gain = 0.75;
    envelope_lean = 0.0;
    offset_mv = -2.7 + 5.4 * ($urandom % 1000) / 1000.0;
    residual_mv = 0.0;
    bias_mv = 0.0;
    hold_noise_mv = 0.0;
    noise_mv = 0.2;
  endtask

  // Print only the first failures, so that a broken build stays readable; all are counted.
  task automatic fail(input string message);
    failures++;
    if (failures <= MAX_MESSAGES) $display("FAIL %s", message);
    if (failures == MAX_MESSAGES + 1) $display("further failures counted but not shown");
  endtask

  // holds follow the envelope of the code in use while tracking
  always @(posedge clk) begin
    if (track_a) hold_a <= envelope(code) - residual_mv + hold_noise_mv * normal();
    if (track_b) hold_b <= envelope(code) + hold_noise_mv * normal();
  end

  // the hold that stopped tracking last holds the present sample
  always @(negedge track_a) present_on_a = 1'b1;
  always @(negedge track_b) present_on_a = 1'b0;

  // comparator: decides at the strobe's rising edge; the present sample must beat the bias
  always @(posedge strobe) begin
    real positive, negative;
    positive = straight ? hold_a : (swapped ? hold_b : 0.0);
    negative = straight ? hold_b : (swapped ? hold_a : 0.0);
    if (!straight && !swapped) fail($sformatf("strobe with the crossbar open at %0t", $time));
    dec <= (positive - negative + offset_mv - ((straight == present_on_a) ? bias_mv : -bias_mv)
            + noise_mv * normal()) > 0.0;
  end

  // Manual mode watch, 1 ns after every clock edge: code_in reaches the bank at once, and from
  // two clocks after man rises the calibrator is off and done is low.
  realtime man_rise = 0.0;
  bit manual_code_wrong = 1'b0;
  bit manual_not_off = 1'b0;

  always @(posedge man) man_rise = $realtime;

  always @(clk) begin
    #1;
    if (man && code !== code_in) manual_code_wrong = 1'b1;
    if (man && $realtime - man_rise >= 2.0 * PERIOD
        && {done, cal_on, track_a, track_b, straight, swapped, strobe} !== 7'b0)
      manual_not_off = 1'b1;
  end

  function automatic int best_fixed_code();
    int best = 0;
    for (int c = 1; c < 16; c++) if (amplitude(c) > amplitude(best)) best = c;
    return best;
  endfunction

  function automatic int best_envelope_code();
    int best = 0;
    for (int c = 1; c < 16; c++) if (envelope(c) > envelope(best)) best = c;
    return best;
  endfunction

  task automatic check_known(input string where);
    if ((^{code, done, cal_on, track_a, track_b, straight, swapped, strobe}) === 1'bx) begin
      $display("FAIL: unknown output %s at %0t: %b", where, $time, {code, done, cal_on, track_a, track_b, straight, swapped, strobe});
      unknown_outputs++;
    end
  endtask

  // Count clocks from the start (en rising, or a release) to done, then judge the calibration.
  // Done earlier than the wait means the logic kept an old result instead of starting afresh.
  task automatic finish_calibration(input string name, output int clocks);
    int best;
    real loss;
    clocks = 0;
    while (!done && clocks < WAIT_CLOCKS + CAL_LIMIT_CLOCKS + 10) begin
      @(negedge clk);
      clocks++;
    end
    check_known($sformatf("after %s", name));
    calibrations++;
    // The logic climbs the envelope, so it is judged on the envelope. Where the detector's lean
    // puts the envelope's best code beside the amplitude's, the amplitude's loss is counted apart.
    best = best_envelope_code();
    loss = 1.0 - envelope(code) / envelope(best);
    if (done && 1.0 - amplitude(code) / amplitude(best_fixed_code()) > LOSS_LIMIT) amplitude_misses++;
    if (!done) begin
      fail($sformatf("%s: no done after %0d clocks", name, clocks));
    end else if (clocks < WAIT_CLOCKS) begin
      fail($sformatf("%s: done after %0d clocks, without a fresh calibration", name, clocks));
    end else if (clocks - WAIT_CLOCKS > CAL_LIMIT_CLOCKS) begin
      fail($sformatf("%s: calibration took %0d clocks", name, clocks - WAIT_CLOCKS));
    end
    if (done && loss > LOSS_LIMIT) begin
      fail($sformatf("%s: code %0d against best %0d, loss %0.2f%% (peak %0.2f, x %0.3f)",
                     name, code, best, 100.0 * loss, peak_code, detune));
    end
    if (cal_on || track_a || track_b || strobe) fail($sformatf("%s: calibrator still powered after done", name));
  endtask

  task automatic return_to_idle(input string name);
    en = 1'b0;
    @(negedge clk);
    @(negedge clk);
    if (done || code !== 4'd8) fail($sformatf("%s: en low did not return to idle", name));
  endtask

  // One calibration upset at a clock position counted from en rising, then a fresh one judged
  // from the release.
  task automatic upset_run(input upset_t upset, input int position, input int width);
    string name;
    int clocks;
    name = $sformatf("%s at clock %0d for %0d (peak %0.2f)", upset.name(), position, width, peak_code);
    manual_code_wrong = 1'b0;
    manual_not_off = 1'b0;

    @(negedge clk);
    en = 1'b1;
    repeat (position) @(negedge clk);

    case (upset)
      MANUAL: begin
        code_in = 4'(position + width);
        man = 1'b1;
        repeat (width) @(negedge clk);
        man = 1'b0;
      end

      // en low resets the posedge registers at the next edge
      ENABLE: begin
        en = 1'b0;
        @(posedge clk);
        #1;
        if ({done, cal_on, track_a, track_b, swapped, strobe} !== 6'b0 || code !== 4'd8)
          fail($sformatf("%s: en low did not clear the logic", name));
        @(negedge clk);
        en = 1'b1;
      end

      // rst_n falls between edges and clears everything at once
      RESET: begin
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check_known($sformatf("in %s", name));
        if ({done, cal_on, track_a, track_b, straight, swapped, strobe} !== 7'b0 || code !== 4'd8)
          fail($sformatf("%s: reset did not clear the logic", name));
        repeat (width) @(negedge clk);
        rst_n = 1'b1;
      end
    endcase

    if (manual_code_wrong) fail($sformatf("%s: code differs from code_in in manual mode", name));
    if (manual_not_off) fail($sformatf("%s: calibrator on or done high two clocks into manual mode", name));

    finish_calibration(name, clocks);
    return_to_idle(name);
  endtask

  initial begin
    int clocks, done_clock;

    // reset test: outputs known while rst_n is low and right after
    #(3 * PERIOD);
    check_known("in reset");
    rst_n = 1'b1;
    @(negedge clk);
    check_known("after reset");

    for (int run = 0; run < RUNS; run++) begin
      model_tank(run % MODEL_CORNERS);

      @(negedge clk);
      en = 1'b1;
      finish_calibration($sformatf("run %0d", run), clocks);

      // manual mode takes code_in at once
      code_in = 4'(run);
      man = 1'b1;
      @(negedge clk);
      if (code !== code_in) fail($sformatf("run %0d: manual code %0d, expected %0d", run, code, code_in));
      man = 1'b0;
      return_to_idle($sformatf("run %0d", run));
    end

    // Mode changes from the end of the wait to done: man for 1 to 3 clocks, en low for one
    // clock and rst_n low for one clock. Tank 0 is the review's case, peak at code 12 with
    // x = 0.22, where a climb upset by man froze at codes 8 to 10.
    for (int tank = 0; tank < MODE_TANKS; tank++) begin
      plain_tank();
      if (tank == 0) begin
        peak_code = 12.0;
        detune = 0.22;
        peak_mv = 270.0;
        offset_mv = 1.0;
      end

      // an undisturbed calibration gives the clock of done
      @(negedge clk);
      en = 1'b1;
      finish_calibration($sformatf("tank %0d", tank), done_clock);
      return_to_idle($sformatf("tank %0d", tank));

      for (int position = WAIT_CLOCKS - PRECHARGE_CLOCKS; position <= done_clock; position++) begin
        for (int width = 1; width <= 3; width++) upset_run(MANUAL, position, width);
        upset_run(ENABLE, position, 1);
        upset_run(RESET, position, 1);
      end
    end

    $display("failures = %0d", failures);
    $display("calibrations = %0d", calibrations);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("amplitude_misses = %0d", amplitude_misses);
    $finish;
  end

endmodule
