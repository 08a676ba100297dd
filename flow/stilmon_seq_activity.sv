// One conversion of the sequencer with a fixed comparator pattern, for power.
`timescale 1ns / 1ps

module stilmon_seq_activity;

  localparam logic [7:0] Pattern = 8'b1011_0100;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       dout = 1'b0;
  logic       rst_int, buf_en, cmp_en, az, latch, up, dn, valid;
  logic [7:0] code;
  int         trial = 0;

  stilmon_seq dut (.*);

  always #125 clk = ~clk;

  // COMPARATOR
  always @(posedge latch) begin
    dout  <= #2 Pattern[7 - trial];
    trial <= trial + 1;
  end

  // ONE CONVERSION
  initial begin
    rst_n = 1'b0;
    #300 rst_n = 1'b1;
    @(negedge clk);
    $dumpfile("stilmon_seq.vcd");
    $dumpvars(0, dut);
    @(posedge valid);
    @(negedge clk);
    $display("code %0d", code);
    $finish;
  end

endmodule
