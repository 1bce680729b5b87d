// ============================================================================
// model_read_tb.sv  one timed read of the model in each mode
// ============================================================================
`timescale 1ns / 1ps

module model_read_tb;

  logic        CK = 0, CSN = 1, WEN = 1, OEN = 0, SPD = 1;
  logic [3:0]  A = 0;
  logic [15:0] D = 0;
  wire  [15:0] DOUT;
  int          failures = 0;

  wramlet_model dut (.*);

  // write a word, then read it and time DOUT from the CK rise
  task automatic access(input logic mode, input real period, output real taken);
    real start;
    SPD = mode;
    CSN = 0; WEN = 0; A = 4'd9; D = mode ? 16'hC35A : 16'h3CA5;
    #(period / 2) CK = 1;
    #(period / 2) CK = 0;
    WEN = 1; D = 0;
    #(period / 2) CK = 1;
    start = $realtime;
    wait (DOUT === (mode ? 16'hC35A : 16'h3CA5) || $realtime - start > period);
    taken = $realtime - start;
    if (DOUT !== (mode ? 16'hC35A : 16'h3CA5)) failures++;
    #(period / 2) CK = 0;
    CSN = 1;
    #(period / 2) CK = 1;
    #(period / 2) CK = 0;
  endtask

  initial begin
    real fast_ns, lp_ns;
    access(1'b1, 10.0, fast_ns);
    access(1'b0, 50.0, lp_ns);
    $display("model_fast_access_ns = %0.4f", fast_ns);
    $display("model_lp_access_ns = %0.4f", lp_ns);
    $display("model_read_failures = %0d", failures);
    $finish;
  end

endmodule
