// Single-vector wrapper that lets ngspice run the sequencer through d_cosim.

module stilmon_cosim (
  input  logic [2:0]  digital_in,   // {dout, rst_n, clk}
  output logic [15:0] digital_out   // {valid, code[7:0], dn, up, latch, az, cmp_en, buf_en, rst_int}
);

  stilmon_seq sequencer (
    .clk     (digital_in[0]),
    .rst_n   (digital_in[1]),
    .dout    (digital_in[2]),
    .rst_int (digital_out[0]),
    .buf_en  (digital_out[1]),
    .cmp_en  (digital_out[2]),
    .az      (digital_out[3]),
    .latch   (digital_out[4]),
    .up      (digital_out[5]),
    .dn      (digital_out[6]),
    .code    (digital_out[14:7]),
    .valid   (digital_out[15])
  );

endmodule
