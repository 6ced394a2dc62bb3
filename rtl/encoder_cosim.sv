// Encoder with one input and one output vector for the ngspice d_cosim bridge.
`timescale 1ns / 1ps

module encoder_cosim (
  input  logic [25:0] in,   // {rst_n, cap, c[7:1], f[16:0]}
  output logic [5:0]  out   // d[5:0]
);

  encoder core (
    .cap   (in[24]),
    .rst_n (in[25]),
    .c     (in[23:17]),
    .f     (in[16:0]),
    .d     (out)
  );

endmodule
