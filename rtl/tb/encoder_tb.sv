// Self-checking testbench of the encoder against a reference code.
`timescale 1ns / 1ps

module encoder_tb;

  localparam real PERIOD = 5.0;

  logic        cap = 1'b0;
  logic        rst_n;
  logic [7:1]  c = 'x;
  logic [16:0] f = 'x;
  logic [5:0]  d;

  int failures = 0;
  int unknown_outputs = 0;
  int checked = 0;

  encoder dut (.cap(cap), .rst_n(rst_n), .c(c), .f(f), .d(d));

  // REFERENCE
  function automatic int reference_code(logic [7:1] coarse, logic [16:0] fine);
    int code;
    code = 8 * $countones(coarse) + $countones(fine) - 5;
    if (code < 0) code = 0;
    if (code > 63) code = 63;
    return code;
  endfunction

  // PATTERNS
  function automatic logic [16:0] fine_thermometer(int ones);
    return 17'((64'(1) << ones) - 1);
  endfunction

  function automatic logic [7:1] coarse_thermometer(int ones);
    return 7'((8'(1) << ones) - 1);
  endfunction

  // Move one 1 up past the first 0, so the count stays the same.
  function automatic logic [16:0] fine_bubble(int ones);
    logic [16:0] pattern;
    pattern = fine_thermometer(ones);
    if (ones >= 1 && ones <= 16) begin
      pattern[ones - 1] = 1'b0;
      pattern[ones] = 1'b1;
    end
    return pattern;
  endfunction

  function automatic logic [7:1] coarse_bubble(int ones);
    logic [7:1] pattern;
    pattern = coarse_thermometer(ones);
    if (ones >= 1 && ones <= 6) begin
      pattern[ones] = 1'b0;
      pattern[ones + 1] = 1'b1;
    end
    return pattern;
  endfunction

  // CHECKS
  task automatic count_unknown();
    for (int b = 0; b < 6; b++) if ($isunknown(d[b])) unknown_outputs++;
  endtask

  task automatic expect_code(int expected, string where);
    checked++;
    if ($isunknown(d) || d !== 6'(expected)) begin
      failures++;
      $display("FAIL %s: d = %b, expected %0d", where, d, expected);
    end
  endtask

  // STIMULUS
  logic [7:1]  coarse_queue[$];
  logic [16:0] fine_queue[$];

  // Inputs change at the falling edge of CAP, away from the capture edge.
  task automatic apply(logic [7:1] coarse, logic [16:0] fine);
    @(negedge cap);
    c = coarse;
    f = fine;
    coarse_queue.push_back(coarse);
    fine_queue.push_back(fine);
    @(posedge cap);
    #(PERIOD / 10);
    if (coarse_queue.size() > 1) begin
      expect_code(reference_code(coarse_queue[0], fine_queue[0]),
                  $sformatf("c = %b f = %b", coarse_queue[0], fine_queue[0]));
      void'(coarse_queue.pop_front());
      void'(fine_queue.pop_front());
    end
  endtask

  task automatic flush();
    apply(coarse_queue[$], fine_queue[$]);
  endtask

  always #(PERIOD / 2) cap = ~cap;

  initial begin
    // RESET WITH UNKNOWN INPUTS
    rst_n = 1'b0;
    #(PERIOD / 10);
    count_unknown();
    expect_code(0, "reset before any CAP edge");
    repeat (2) @(posedge cap);
    #(PERIOD / 10);
    count_unknown();
    expect_code(0, "in reset");

    @(negedge cap);
    c = '0;
    f = '0;
    rst_n = 1'b1;
    @(posedge cap);
    #(PERIOD / 10);
    count_unknown();
    expect_code(0, "first cycle after reset");

    // EVERY COARSE COUNT, CLEAN AND BUBBLED
    for (int k = 0; k <= 7; k++) begin
      for (int m = 0; m <= 17; m++) begin
        apply(coarse_thermometer(k), fine_thermometer(m));
        apply(coarse_thermometer(k), fine_bubble(m));
        apply(coarse_bubble(k), fine_thermometer(m));
      end
    end

    // RANDOM PATTERNS
    for (int n = 0; n < 500; n++) apply(7'($urandom), 17'($urandom));
    flush();

    // ASYNCHRONOUS RESET BETWEEN EDGES
    apply(coarse_thermometer(7), fine_thermometer(17));
    flush();
    coarse_queue.delete();
    fine_queue.delete();
    @(negedge cap);
    #(PERIOD / 10);
    rst_n = 1'b0;
    #(PERIOD / 20);
    count_unknown();
    expect_code(0, "asynchronous reset");
    @(posedge cap);
    #(PERIOD / 10);
    expect_code(0, "held in reset");

    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0) $fatal(1, "encoder testbench failed");
    $finish;
  end

endmodule
