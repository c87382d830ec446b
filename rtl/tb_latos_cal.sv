`timescale 1ns / 1ps

// Self-checking testbench of latos_cal around a behavioural tank, detector, holds and comparator.
module tb_latos_cal;

  localparam int RUNS = 1000;
  localparam real PERIOD = 20.0;
  localparam real LOSS_LIMIT = 0.03;
  localparam int CAL_LIMIT_CLOCKS = 60;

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

  // tank model: one code detunes by x, envelope gain 0.75, peak near 280 mV
  real peak_code, detune, peak_mv, offset_mv, noise_mv;
  real hold_a, hold_b;
  int failures = 0;
  int calibrations = 0;
  int unknown_outputs = 0;
  int seed = 20261;

  function automatic real amplitude(input int c);
    real u;
    u = detune * (real'(c) - peak_code);
    return peak_mv / $sqrt(1.0 + u * u);
  endfunction

  function automatic real envelope(input int c);
    return 0.75 * amplitude(c);
  endfunction

  // holds follow the envelope of the code in use while tracking
  always @(posedge clk) begin
    if (track_a) hold_a <= envelope(code);
    if (track_b) hold_b <= envelope(code);
  end

  // comparator: decides at the strobe's rising edge
  always @(posedge strobe) begin
    real positive, negative;
    positive = straight ? hold_a : (swapped ? hold_b : 0.0);
    negative = straight ? hold_b : (swapped ? hold_a : 0.0);
    if (!straight && !swapped) begin
      $display("FAIL: strobe with the crossbar open at %0t", $time);
      failures++;
    end
    dec <= (positive - negative + offset_mv + noise_mv * $dist_normal(seed, 0, 1000) / 1000.0) > 0.0;
  end

  function automatic int best_fixed_code();
    int best = 0;
    for (int c = 1; c < 16; c++) if (amplitude(c) > amplitude(best)) best = c;
    return best;
  endfunction

  task automatic check_known(input string where);
    if ((^{code, done, cal_on, track_a, track_b, straight, swapped, strobe}) === 1'bx) begin
      $display("FAIL: unknown output %s at %0t: %b", where, $time, {code, done, cal_on, track_a, track_b, straight, swapped, strobe});
      unknown_outputs++;
    end
  endtask

  initial begin
    int clocks, best;
    real loss;

    // reset test: outputs known while rst_n is low and right after
    #(3 * PERIOD);
    check_known("in reset");
    rst_n = 1'b1;
    @(negedge clk);
    check_known("after reset");

    for (int run = 0; run < RUNS; run++) begin
      peak_code = 0.5 + 14.0 * ($urandom(seed) % 10000) / 10000.0;
      detune = 0.18 + 0.08 * ($urandom % 1000) / 1000.0;
      peak_mv = 250.0 + ($urandom % 100);
      offset_mv = -2.7 + 5.4 * ($urandom % 1000) / 1000.0;
      noise_mv = 0.2;

      @(negedge clk);
      en = 1'b1;
      clocks = 0;
      while (!done && clocks < 64 + CAL_LIMIT_CLOCKS + 10) begin
        @(negedge clk);
        clocks++;
      end
      check_known("after calibration");
      calibrations++;
      best = best_fixed_code();
      loss = 1.0 - amplitude(code) / amplitude(best);
      if (!done) begin
        $display("FAIL run %0d: no done after %0d clocks", run, clocks);
        failures++;
      end else if (clocks - 64 > CAL_LIMIT_CLOCKS) begin
        $display("FAIL run %0d: calibration took %0d clocks", run, clocks - 64);
        failures++;
      end else if (loss > LOSS_LIMIT) begin
        $display("FAIL run %0d: code %0d against best %0d, loss %0.2f%% (peak %0.2f, x %0.3f)",
                 run, code, best, 100.0 * loss, peak_code, detune);
        failures++;
      end
      if (cal_on || track_a || track_b || strobe) begin
        $display("FAIL run %0d: calibrator still powered after done", run);
        failures++;
      end

      // manual mode takes code_in, and the calibrated code returns after it
      code_in = 4'(run);
      man = 1'b1;
      @(negedge clk);
      if (code !== code_in) begin
        $display("FAIL run %0d: manual code %0d, expected %0d", run, code, code_in);
        failures++;
      end
      man = 1'b0;
      en = 1'b0;
      @(negedge clk);
      @(negedge clk);
      if (done || code !== 4'd8) begin
        $display("FAIL run %0d: en low did not return to idle", run);
        failures++;
      end
    end

    $display("failures = %0d", failures);
    $display("calibrations = %0d", calibrations);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
