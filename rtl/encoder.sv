// Output code from the coarse and fine thermometers, one CAP cycle after capture.
`timescale 1ns / 1ps

module encoder (
  input  logic        cap,    // capture clock, rising edge
  input  logic        rst_n,  // asynchronous, active low
  input  logic [7:1]  c,      // coarse thermometer
  input  logic [16:0] f,      // fine thermometer
  output logic [5:0]  d
);

  localparam int unsigned OFFSET = 5;
  localparam int unsigned CODE_MAX = 63;

  // CAPTURE
  logic [7:1]  c_q;
  logic [16:0] f_q;

  always_ff @(posedge cap or negedge rst_n) begin
    if (!rst_n) begin
      c_q <= '0;
      f_q <= '0;
    end else begin
      c_q <= c;
      f_q <= f;
    end
  end

  // COUNT ONES
  // Counting ones instead of searching for the first zero makes both
  // thermometers bubble tolerant.
  logic [2:0] k;
  logic [4:0] m;

  always_comb begin
    k = '0;
    for (int j = 1; j <= 7; j++) k = k + 3'(c_q[j]);
  end

  always_comb begin
    m = '0;
    for (int i = 0; i <= 16; i++) m = m + 5'(f_q[i]);
  end

  // CODE AND CLAMP
  logic [6:0] sum;   // 8k + m, at most 73
  logic [5:0] code;

  assign sum = {k, 3'b000} + 7'(m);

  always_comb begin
    if (sum < 7'(OFFSET))
      code = '0;
    else if (sum > 7'(CODE_MAX + OFFSET))
      code = 6'(CODE_MAX);
    else
      code = 6'(sum - 7'(OFFSET));
  end

  // OUTPUT REGISTER
  always_ff @(posedge cap or negedge rst_n) begin
    if (!rst_n)
      d <= '0;
    else
      d <= code;
  end

endmodule
