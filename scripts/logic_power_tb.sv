// Gate-level activity run of the synthesised encoder on a near-Nyquist sine.
`timescale 1ns / 1ps

module logic_power_tb;

  localparam real PERIOD = 5.0;
  localparam real LSB = 0.6 / 64;
  localparam real AMPLITUDE = 0.3;                   // V, full scale
  localparam real CYCLES_PER_SAMPLE = 1987.0 / 4096; // 97 MHz at 200 MS/s
  localparam real PI = 3.14159265358979;
  localparam int CONVERSIONS = 1024;

  logic        cap = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:1]  c = '0;
  logic [16:0] f = '0;
  wire  [5:0]  d;

  int errors = 0;

  encoder dut (.cap(cap), .rst_n(rst_n), .c(c), .f(f), .d(d));

  always #(PERIOD / 2) cap = ~cap;

  // IDEAL THERMOMETERS OF A SAMPLE
  task automatic thermometers(input real vd, output logic [7:1] coarse, output logic [16:0] fine,
                              output int code);
    int k;
    real residue;
    k = 0;
    for (int j = 1; j <= 7; j++) if (vd > (j - 4) * 8 * LSB) k++;
    coarse = 7'((8'(1) << k) - 1);
    residue = vd - (8 * k - 28) * LSB;
    for (int i = 0; i <= 16; i++) fine[i] = residue > (i - 8) * LSB;
    code = 8 * k + $countones(fine) - 5;
    code = code < 0 ? 0 : code > 63 ? 63 : code;
  endtask

  // CONVERSIONS
  // C and F are valid from 0.9 ns before CAP to 0.4 ns after it and low
  // otherwise, as the analog resets leave them.
  initial begin
    string file;
    int expected[$];
    int code;

    if (!$value$plusargs("vcd=%s", file)) file = "activity.vcd";
    $dumpfile(file);
    $dumpvars(0, dut);

    #(PERIOD * 1.2) rst_n = 1'b1;
    for (int n = 0; n < CONVERSIONS; n++) begin
      @(posedge cap);
      #0.1;
      if (expected.size() == 2 && d !== 6'(expected.pop_front())) errors++;
      #0.3;
      c = '0;
      f = '0;
      #(PERIOD - 1.3);
      thermometers(AMPLITUDE * $sin(2 * PI * CYCLES_PER_SAMPLE * n + 0.3), c, f, code);
      expected.push_back(code);
    end

    $display("gate_level_errors = %0d", errors);
    $finish;
  end

endmodule
