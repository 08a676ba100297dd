// Trial sequencer, DDPM steering and SAR register of the Stilmon converter.

module stilmon_seq (
  input  logic       clk,
  input  logic       rst_n,    // asynchronous, low active
  input  logic       dout,     // 1 keeps the trial bit
  output logic       rst_int,
  output logic       buf_en,
  output logic       cmp_en,
  output logic       az,
  output logic       latch,
  output logic       up,
  output logic       dn,
  output logic [7:0] code,
  output logic       valid
);

  // TRIAL TIMING
  localparam logic [8:0] LastClock   = 9'd262;
  localparam logic [8:0] WindowFirst = 9'd6;
  localparam logic [8:0] WindowLast  = 9'd261;
  localparam logic [8:0] ResetLast   = 9'd5;
  localparam logic [8:0] ZeroFirst   = 9'd256;
  localparam logic [8:0] ZeroLast    = 9'd260;

  logic [8:0] clock_index;
  logic [2:0] trial;
  logic [7:0] decided;   // bits kept in earlier trials
  logic       running;
  logic       primed;    // a conversion has finished since reset

  // NEXT STATE
  // Continuous assignments rather than always_comb blocks: the model bench
  // runs 8.6 million clocks in Icarus, which evaluates them about four times
  // faster.
  logic       trial_end;
  logic       conversion_end;
  logic [7:0] test_bit;
  logic [7:0] kept;
  logic [8:0] next_index;
  logic [2:0] next_trial;
  logic [7:0] next_decided;
  logic [7:0] next_code;

  assign trial_end      = running && clock_index == LastClock;
  assign conversion_end = trial_end && trial == 3'd7;
  assign test_bit       = 8'h80 >> trial;
  assign kept           = dout ? (decided | test_bit) : decided;
  assign next_index     = (!running || trial_end) ? 9'd0 : clock_index + 9'd1;
  assign next_trial     = !running ? 3'd0 : trial_end ? trial + 3'd1 : trial;
  assign next_decided   = (!running || conversion_end) ? 8'd0 : trial_end ? kept : decided;
  assign next_code      = (8'h80 >> next_trial) | next_decided;

  // CONTROL DECODE
  // Outputs are decoded from the next state and registered, so every control
  // line leaves a flip-flop and cannot glitch into the analog blocks.
  logic [7:0] window_clock;
  logic [7:0] reversed_clock;  // DDPM order
  logic       in_window;
  logic       sink_next;
  logic       in_reset;
  logic       in_zero;
  logic       steering;

  assign in_window      = next_index >= WindowFirst && next_index <= WindowLast;
  assign window_clock   = 8'(next_index - WindowFirst);
  assign reversed_clock = {window_clock[0], window_clock[1], window_clock[2], window_clock[3],
                           window_clock[4], window_clock[5], window_clock[6], window_clock[7]};
  assign sink_next      = next_code - 8'd1 > reversed_clock;
  assign in_reset       = next_index <= ResetLast;
  assign in_zero        = next_index >= ZeroFirst && next_index <= ZeroLast;
  assign steering       = in_window && window_clock != 8'd255;

  // CLOCK GATES
  // Only the window count and UP and DN change on most clocks. The control
  // outputs, VALID and running load on the six clocks where one of them can
  // change, the trial registers at the end of each trial and the code at the
  // end of each conversion.
  logic control_load;
  logic control_clock;
  logic trial_clock;
  logic code_clock;

  assign control_load = next_index == 9'd0 || next_index == 9'd1 || next_index == WindowFirst
                     || next_index == ZeroFirst || next_index == WindowLast || next_index == LastClock;

  stilmon_clock_gate control_gate (.clk, .enable(control_load), .gated(control_clock));
  stilmon_clock_gate trial_gate (.clk, .enable(trial_end), .gated(trial_clock));
  stilmon_clock_gate code_gate (.clk, .enable(conversion_end), .gated(code_clock));

  // WINDOW COUNT AND STEERING
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clock_index <= '0;
      up          <= 1'b0;
      dn          <= 1'b0;
    end else begin
      clock_index <= next_index;

      // The last window clock idles to centre the quantiser. It sits at the
      // end so that no feedback current moves INT while the comparator decides.
      dn <= steering && sink_next;
      up <= steering && !sink_next;
    end
  end

  // TRIAL CONTROLS
  always_ff @(posedge control_clock or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      rst_int <= 1'b0;
      buf_en  <= 1'b0;
      cmp_en  <= 1'b0;
      az      <= 1'b0;
      latch   <= 1'b0;
      valid   <= 1'b0;
    end else begin
      running <= 1'b1;
      rst_int <= in_reset;
      buf_en  <= in_reset || in_zero;
      cmp_en  <= next_index >= ZeroFirst;
      az      <= in_zero;
      latch   <= next_index == LastClock;
      valid   <= conversion_end && primed;
    end
  end

  // SAR
  always_ff @(posedge trial_clock or negedge rst_n) begin
    if (!rst_n) begin
      trial   <= '0;
      decided <= '0;
    end else begin
      trial   <= next_trial;
      decided <= next_decided;
    end
  end

  // The integrator's VMID sample is empty at power-up and far from VMID
  // through the first conversion, so that conversion neither loads the code
  // nor raises VALID.
  always_ff @(posedge code_clock or negedge rst_n) begin
    if (!rst_n) begin
      code   <= '0;
      primed <= 1'b0;
    end else begin
      if (primed) code <= kept;
      primed <= 1'b1;
    end
  end

endmodule
