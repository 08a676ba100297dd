// Self-checking testbench of the sequencer against an ideal integrator.
`timescale 1ns / 1ps

module stilmon_seq_tb;

  localparam int TrialClocks      = 263;
  localparam int ConversionClocks = 8 * TrialClocks;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       dout = 1'b0;
  logic       rst_int, buf_en, cmp_en, az, latch, up, dn, valid;
  logic [7:0] code;

  stilmon_seq dut (.*);

  always #125 clk = ~clk;

  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $time, message);
    end
  endtask

  // IDEAL INTEGRATOR
  // Charge in units of one full-scale current for one clock; the input adds
  // ratio per window clock, up adds one and dn removes one. A comparator that
  // lags by lag clocks misses that part of the last window clock's step.
  real ratio = 0.0;
  real lag = 0.0;
  real charge = 0.0;
  real last_step = 0.0;
  int  forced = -1;   // -1 follows the integrator, 0 or 1 holds dout

  // TRIAL MONITOR
  int clock_in_trial = 0;
  int window_clocks, sink_clocks, up_clocks;
  int az_fall_clock, latch_clock;
  bit cmp_gap;
  int trial_index = 0;
  logic [7:0] decided = 8'd0;
  logic [7:0] trial_code;
  int clocks_since_valid = 0;
  int valid_count = 0;
  logic prev_rst_int = 1'b0;
  logic prev_az = 1'b0;

  task automatic start_trial();
    window_clocks = 0;
    sink_clocks   = 0;
    up_clocks     = 0;
    az_fall_clock = -1;
    latch_clock   = -1;
    cmp_gap       = 1'b0;
    charge        = 0.0;
    trial_code    = decided | (8'h80 >> trial_index);
  endtask

  // Outputs are sampled mid-period, well away from the edges that move them.
  always @(negedge clk) if (rst_n) begin
    check(!(up && dn), "up and dn high together");
    check(!(valid && clocks_since_valid < ConversionClocks && valid_count > 0),
          "valid early");

    if (valid) begin
      if (valid_count > 0)
        check(clocks_since_valid == ConversionClocks, $sformatf("valid after %0d clocks", clocks_since_valid));
      valid_count++;
      clocks_since_valid = 0;
    end
    clocks_since_valid++;

    if (!rst_int && !latch && clock_in_trial > 0) window_clocks++;
    if (dn) sink_clocks++;
    if (up) up_clocks++;
    if (!rst_int && !latch && window_clocks > 0) begin
      last_step = ratio + (up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0);
      charge = charge + last_step;
    end
    if (prev_rst_int && !rst_int)
      check(up || dn, $sformatf("trial %0d has no feedback in its first window clock", trial_index));
    if (prev_az && !az) az_fall_clock = clock_in_trial;
    if (az_fall_clock >= 0 && latch_clock < 0)
      check(!up && !dn, $sformatf("trial %0d steers between az fall and latch", trial_index));
    if ((az || latch || (az_fall_clock >= 0 && latch_clock < 0)) && !cmp_en) cmp_gap = 1'b1;
    if (latch) begin
      latch_clock = clock_in_trial;
      dout <= (forced < 0) ? (charge - lag * last_step > 0.0) : forced[0];
    end
    prev_az = az;
    prev_rst_int = rst_int;
    clock_in_trial++;
  end

  // TRIAL END
  always @(posedge clk) if (rst_n && latch_clock >= 0 && clock_in_trial == TrialClocks) begin
    check(window_clocks == 256, $sformatf("trial %0d has %0d window clocks", trial_index, window_clocks));
    check(sink_clocks == int'(trial_code) - 1, $sformatf("trial code %0d gave %0d sink clocks", trial_code, sink_clocks));
    check(up_clocks == 256 - int'(trial_code), $sformatf("trial code %0d gave %0d up clocks", trial_code, up_clocks));
    check(az_fall_clock >= 0 && az_fall_clock < latch_clock, "az does not fall before latch");
    check(!cmp_gap, "cmp_en low while az or latch is active");
    if (dout) decided = trial_code;
    trial_index = (trial_index + 1) % 8;
    if (trial_index == 0) decided = 8'd0;
    clock_in_trial = 0;
    start_trial();
  end

  // STIMULUS
  task automatic convert(input real input_ratio, input int expected);
    ratio = input_ratio;
    @(posedge valid);
    @(negedge clk);
    check(code == expected[7:0], $sformatf("ratio %f gave code %0d, expected %0d", input_ratio, code, expected));
  endtask

  function automatic int ideal(input real input_ratio);
    real value = 128.0 + 128.0 * input_ratio;
    return (value < 0.0) ? 0 : (value > 255.0) ? 255 : int'($floor(value + 0.5));
  endfunction

  real ratios[] = '{0.0, 0.9, -0.9, 0.45, -0.45, 0.3, -0.7, 0.99, -0.99, 0.004, -0.004, 0.0035};

  initial begin
    // reset leaves every output known and low
    $timeformat(-9, 0, " ns", 0);
    rst_n = 1'b0;
    #10;
    check(!$isunknown({rst_int, buf_en, cmp_en, az, latch, up, dn, code, valid}), "unknown output in reset");
    check({rst_int, buf_en, cmp_en, az, latch, up, dn, valid} == 8'd0, "control high in reset");
    #300 rst_n = 1'b1;
    @(negedge clk);
    check(!$isunknown({rst_int, buf_en, cmp_en, az, latch, up, dn, code, valid}), "unknown output after reset");
    start_trial();

    // first conversion ends on the ratio in force
    foreach (ratios[i]) convert(ratios[i], ideal(ratios[i]));

    // A comparator that lags by 0.6 clock still gives 129 at ratio 0.004
    // (ideal 128.512), because only the input moves INT in the last clock.
    lag = 0.6;
    convert(0.004, 129);
    lag = 0.0;

    // constant decisions
    forced = 1;
    convert(0.0, 255);
    convert(0.0, 255);
    forced = 0;
    convert(0.0, 0);
    convert(0.0, 0);

    $display("checks %0d failures %0d valid %0d", checks, failures, valid_count);
    $finish;
  end

  initial begin
    #(250.0 * ConversionClocks * 20);
    $display("FAIL: time-out");
    $display("checks %0d failures %0d valid %0d", checks, failures + 1, valid_count);
    $finish;
  end

endmodule
