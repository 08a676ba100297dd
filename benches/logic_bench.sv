// Self-checking bench of the sequencer with the real-number model in the loop.
`timescale 1ns / 1ps

module logic_bench;

  localparam int  TrialClocks      = 263;
  localparam int  ConversionClocks = 8 * TrialClocks;
  localparam real FullScale        = 200e-9;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       dout;       // what the sequencer sees
  logic       decision;   // what the comparator gives
  logic       rst_int, buf_en, cmp_en, az, latch, up, dn, valid;
  logic [7:0] code;
  real        iin = 0.0;
  int         forced = -1;   // -1 follows the comparator, 0 or 1 holds dout

  stilmon_seq dut (
    .clk, .rst_n, .dout, .rst_int, .buf_en, .cmp_en, .az, .latch, .up, .dn, .code, .valid
  );

  stilmon_model core (
    .clk, .rst_int, .buf_en, .cmp_en, .az, .latch, .up, .dn, .iin, .dout(decision)
  );

  assign dout = (forced < 0) ? decision : forced[0];

  always #125 clk = ~clk;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $time, message);
    end
  endtask

  // UNKNOWN OUTPUTS
  // Watched on every clock from the first reset on, through the reset test
  // and to the end.
  bit watch = 1'b0;

  // Icarus 13 returns 1 from $isunknown on a concatenation of variables even
  // when every bit is known, so the outputs are tested by their XOR instead.
  function automatic bit unknown(input logic [16:0] outputs);
    return (^outputs) === 1'bx;
  endfunction

  task automatic check_known(input string when);
    if (unknown({rst_int, buf_en, cmp_en, az, latch, up, dn, code, valid, decision})) begin
      unknown_outputs++;
      if (unknown_outputs <= 20) $display("UNKNOWN at %0t: output X or Z %s", $time, when);
    end
  endtask

  always @(negedge clk) if (watch) check_known(rst_n ? "after reset" : "in reset");

  // TRIAL MONITOR
  int clock_in_trial;
  int window_clocks, sink_clocks, up_clocks;
  int az_fall_clock, latch_clock;
  bit cmp_gap;
  int trial_index;
  logic [7:0] decided;
  logic [7:0] trial_code;
  int clocks_since_valid;
  int valid_count = 0;
  int valid_count_since_reset;  // the first conversion after reset raises no valid
  logic prev_rst_int;
  logic prev_az;
  logic [7:0] last_code = 8'd0;  // code seen in the clock before
  always @(negedge clk) if (!rst_n) last_code = code;

  // GATED CLOCKS
  // A pulse of each gate since the last falling edge. No trial or code pulse
  // opens the first trial after reset, because the registers are still reset.
  bit control_pulse, trial_pulse, code_pulse;
  bit first_trial;
  always @(posedge dut.control_clock) control_pulse = 1'b1;
  always @(posedge dut.trial_clock) trial_pulse = 1'b1;
  always @(posedge dut.code_clock) code_pulse = 1'b1;
  always @(negedge clk) if (!rst_n) {control_pulse, trial_pulse, code_pulse} = 3'b000;

  task automatic start_trial();
    window_clocks = 0;
    sink_clocks   = 0;
    up_clocks     = 0;
    az_fall_clock = -1;
    latch_clock   = -1;
    cmp_gap       = 1'b0;
    trial_code    = decided | (8'h80 >> trial_index);
  endtask

  task automatic restart();
    clock_in_trial     = 0;
    trial_index        = 0;
    decided            = 8'd0;
    clocks_since_valid = 0;
    valid_count_since_reset = 0;
    prev_rst_int       = 1'b0;
    prev_az            = 1'b0;
    first_trial        = 1'b1;
    start_trial();
  endtask

  // Outputs are sampled mid-period, well away from the edges that move them.
  always @(negedge clk) if (rst_n) begin
    check(!(up && dn), "up and dn high together");

    if (valid) begin
      check(clocks_since_valid == (valid_count_since_reset == 0 ? 2 : 1) * ConversionClocks,
            $sformatf("valid after %0d clocks", clocks_since_valid));
      valid_count_since_reset++;
      valid_count++;
      clocks_since_valid = 0;
    end
    clocks_since_valid++;

    if (!rst_int && !latch && clock_in_trial > 0) window_clocks++;
    if (dn) sink_clocks++;
    if (up) up_clocks++;
    if (prev_rst_int && !rst_int)
      check(up || dn, $sformatf("trial %0d has no feedback in its first window clock", trial_index));
    if (prev_az && !az) az_fall_clock = clock_in_trial;
    if (az_fall_clock >= 0 && latch_clock < 0)
      check(!up && !dn, $sformatf("trial %0d steers between az fall and latch", trial_index));
    if ((az || latch || (az_fall_clock >= 0 && latch_clock < 0)) && !cmp_en) cmp_gap = 1'b1;
    if (latch) latch_clock = clock_in_trial;

    // control table and DDPM pattern, clock by clock
    begin : table_check
      int         clock;
      logic [7:0] window_clock, reversed;
      logic       sink;
      clock        = clock_in_trial;
      window_clock = 8'(clock - 6);
      reversed     = {window_clock[0], window_clock[1], window_clock[2], window_clock[3],
                      window_clock[4], window_clock[5], window_clock[6], window_clock[7]};
      sink         = (trial_code - 8'd1) > reversed;
      check({rst_int, buf_en, cmp_en, az, latch} ==
            {clock <= 5, clock <= 5 || (clock >= 256 && clock <= 260), clock >= 256,
             clock >= 256 && clock <= 260, clock == 262},
            $sformatf("clock %0d of trial %0d: controls %b%b%b%b%b off the table", clock, trial_index,
                      rst_int, buf_en, cmp_en, az, latch));
      check({up, dn} == ((clock >= 6 && clock <= 260) ? {!sink, sink} : 2'b00),
            $sformatf("clock %0d of trial %0d: up/dn %b%b, DDPM gives sink %b", clock, trial_index,
                      up, dn, sink));
      if (!valid && code !== last_code) check(0, "code changed without valid");
      last_code = code;
    end

    // gated clocks and the trial registers behind them
    begin : gate_check
      int clock;
      bit trial_start;
      clock       = clock_in_trial;
      trial_start = clock == 0 && !first_trial;
      check(control_pulse == (clock == 0 || clock == 1 || clock == 6 || clock == 256 || clock == 261
                               || clock == 262),
            $sformatf("clock %0d of trial %0d: control clock pulse %b", clock, trial_index, control_pulse));
      check(trial_pulse == trial_start,
            $sformatf("clock %0d of trial %0d: trial clock pulse %b", clock, trial_index, trial_pulse));
      check(code_pulse == (trial_start && trial_index == 0),
            $sformatf("clock %0d of trial %0d: code clock pulse %b", clock, trial_index, code_pulse));
      check(dut.trial === 3'(trial_index) && dut.decided === decided,
            $sformatf("clock %0d of trial %0d: trial register %0d, decided bits %b, expected %b", clock,
                      trial_index, dut.trial, dut.decided, decided));
      {control_pulse, trial_pulse, code_pulse} = 3'b000;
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
    first_trial = 1'b0;
    clock_in_trial = 0;
    start_trial();
  end

  // STIMULUS
  function automatic int ideal(input real current);
    real value = 128.0 + 128.0 * current / FullScale;
    return (value < 0.0) ? 0 : (value > 255.0) ? 255 : int'($floor(value + 0.5));
  endfunction

  task automatic convert(input real current, input int expected);
    iin = current;
    @(posedge valid);
    @(negedge clk);
    check(code == expected[7:0],
          $sformatf("%.2f nA gave code %0d, expected %0d", current * 1e9, code, expected));
  endtask

  // ends, middle and between, then one overrange input each side
  real inputs[] = '{0.0, -199e-9, -195e-9, 195e-9, 197.9e-9, 180e-9, -180e-9, 90e-9, -90e-9,
                    60e-9, -140e-9, 198e-9, -198e-9, 123.4e-9, -61.3e-9, 0.8e-9, -0.8e-9,
                    0.7e-9, 250e-9, -250e-9};

  initial begin
    $timeformat(-9, 0, " ns", 0);
    rst_n = 1'b0;
    restart();
    #10;
    check(!unknown({rst_int, buf_en, cmp_en, az, latch, up, dn, code, valid, decision}), "unknown output in reset");
    check({rst_int, buf_en, cmp_en, az, latch, up, dn, valid} == 8'd0, "control high in reset");
    watch = 1'b1;

    // The reset buffer's resistance is a gain error of 0.14%, which alone
    // moves -199 nA from code 1 to 0, so it is zeroed with the other error terms.
    core.r_reset = 0.0;

    #300 rst_n = 1'b1;

    // first valid conversion ends on the input in force
    foreach (inputs[i]) convert(inputs[i], ideal(inputs[i]));

    // A comparator that lags by 0.6 clock still gives 129 at 0.8 nA (ideal
    // 128.512), because only the input moves INT in the last window clock.
    core.lag_rise = 0.6;
    core.lag_fall = 0.6;
    convert(0.8e-9, 129);
    core.lag_rise = 0.0;
    core.lag_fall = 0.0;

    // constant decisions
    forced = 1;
    convert(0.0, 255);
    convert(0.0, 255);
    forced = 0;
    convert(0.0, 0);
    convert(0.0, 0);
    forced = -1;

    // RESET IN A CONVERSION
    // Reset is asserted in trial 3 and held for five clocks. The first valid
    // conversion after it must be complete and correct.
    iin = -90e-9;
    @(posedge valid);
    repeat (3 * TrialClocks + 100) @(negedge clk);
    #10 rst_n = 1'b0;
    restart();
    #1 check({rst_int, buf_en, cmp_en, az, latch, up, dn, valid} == 8'd0, "control high after reset asserted");
    check_known("after reset asserted");
    repeat (5) @(negedge clk);
    #10 rst_n = 1'b1;
    convert(-90e-9, ideal(-90e-9));
    convert(90e-9, ideal(90e-9));

    $display("%0d checks, %0d conversions", checks, valid_count);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(250.0 * ConversionClocks * 40);
    $display("FAIL: time-out");
    $display("%0d checks, %0d conversions", checks, valid_count);
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
