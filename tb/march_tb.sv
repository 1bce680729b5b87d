// ============================================================================
// march_tb.sv  March C- on the timed model in both modes
// ============================================================================
`timescale 1ns / 1ps

module march_tb;

  logic        CK = 0, CSN = 1, WEN = 1, OEN = 0, SPD = 1;
  logic [3:0]  A = 0;
  logic [15:0] D = 0;
  wire  [15:0] DOUT;

  wramlet_model dut (.*);

  // +early samples DOUT 0.1 ns before the access time, to show that such a
  // bench fails
  real period;
  real sample_after;
  int  failures;

  task automatic cycle(input logic write, input logic [3:0] word, input logic [15:0] data);
    CSN = 0; WEN = !write; A = word; D = data;
    #(period / 2) CK = 1;
    if (!write) begin
      #(sample_after);
      if (DOUT !== data) failures++;
      #(period / 2 - sample_after);
    end else
      #(period / 2);
    CK = 0;
  endtask

  task automatic idle;
    CSN = 1;
    #(period / 2) CK = 1;
    #(period / 2) CK = 0;
  endtask

  // ascending or descending element of one read and one write per word
  task automatic element(input logic up, input logic read_value, input logic write_value, input logic do_write);
    for (int step = 0; step < 16; step++) begin
      automatic logic [3:0] word = up ? step : 15 - step;
      if (read_value !== 1'bx) cycle(1'b0, word, {16{read_value}});
      if (do_write) cycle(1'b1, word, {16{write_value}});
    end
  endtask

  task automatic march_c(input logic mode, input real clock_period, output int found);
    real access;
    SPD          = mode;
    period       = clock_period;
    access       = mode ? dut.ACCESS_FAST_NS : dut.ACCESS_LP_NS;
    sample_after = access + 0.05;
    if ($test$plusargs("early")) sample_after = access - 0.1;
    failures     = 0;
    idle();
    element(1'b1, 1'bx, 1'b0, 1'b1);
    element(1'b1, 1'b0, 1'b1, 1'b1);
    element(1'b1, 1'b1, 1'b0, 1'b1);
    element(1'b0, 1'b0, 1'b1, 1'b1);
    element(1'b0, 1'b1, 1'b0, 1'b1);
    element(1'b0, 1'b0, 1'bx, 1'b0);
    idle();
    found = failures;
  endtask

  initial begin
    int fast_failures, lp_failures;
    march_c(1'b1, 10.0, fast_failures);
    march_c(1'b0, 50.0, lp_failures);
    $display("fast_access_ns = %0.4f", dut.ACCESS_FAST_NS);
    $display("lp_access_ns = %0.4f", dut.ACCESS_LP_NS);
    $display("fast_failures = %0d", fast_failures);
    $display("lp_failures = %0d", lp_failures);
    $finish;
  end

endmodule
