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

  function automatic logic [7:0] bit_reverse(input logic [7:0] value);
    for (int i = 0; i < 8; i++) bit_reverse[i] = value[7 - i];
  endfunction

  // NEXT STATE
  logic       trial_end;
  logic       conversion_end;
  logic [7:0] test_bit;
  logic [7:0] kept;
  logic [8:0] next_index;
  logic [2:0] next_trial;
  logic [7:0] next_decided;
  logic [7:0] next_code;

  always_comb begin
    trial_end      = running && clock_index == LastClock;
    conversion_end = trial_end && trial == 3'd7;
    test_bit       = 8'h80 >> trial;
    kept           = dout ? (decided | test_bit) : decided;

    if (!running || trial_end) next_index = 9'd0;
    else                       next_index = clock_index + 9'd1;

    if (!running)       next_trial = 3'd0;
    else if (trial_end) next_trial = trial + 3'd1;
    else                next_trial = trial;

    if (!running || conversion_end) next_decided = 8'd0;
    else if (trial_end)             next_decided = kept;
    else                            next_decided = decided;

    next_code = (8'h80 >> next_trial) | next_decided;
  end

  // CONTROL DECODE
  // Outputs are decoded from the next state and registered, so every control
  // line leaves a flip-flop and cannot glitch into the analog blocks.
  logic [7:0] window_clock;
  logic       in_window;
  logic       sink_next;

  always_comb begin
    in_window    = next_index >= WindowFirst && next_index <= WindowLast;
    window_clock = 8'(next_index - WindowFirst);
    sink_next    = next_code - 8'd1 > bit_reverse(window_clock);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clock_index <= '0;
      trial       <= '0;
      decided     <= '0;
      running     <= 1'b0;
      rst_int     <= 1'b0;
      buf_en      <= 1'b0;
      cmp_en      <= 1'b0;
      az          <= 1'b0;
      latch       <= 1'b0;
      up          <= 1'b0;
      dn          <= 1'b0;
      code        <= '0;
      valid       <= 1'b0;
    end else begin
      clock_index <= next_index;
      trial       <= next_trial;
      decided     <= next_decided;
      running     <= 1'b1;

      rst_int <= next_index <= ResetLast;
      buf_en  <= next_index <= ResetLast || (next_index >= ZeroFirst && next_index <= ZeroLast);
      cmp_en  <= next_index >= ZeroFirst;
      az      <= next_index >= ZeroFirst && next_index <= ZeroLast;
      latch   <= next_index == LastClock;

      // The last window clock idles to centre the quantiser. It sits at the
      // end so that no feedback current moves INT while the comparator decides.
      dn <= in_window && window_clock != 8'd255 && sink_next;
      up <= in_window && window_clock != 8'd255 && !sink_next;

      if (conversion_end) code <= kept;
      valid <= conversion_end;
    end
  end

endmodule
