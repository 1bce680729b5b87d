// ============================================================================
// ctrl_tb.sv  Icarus check of the sequencer RTL
// ============================================================================

`timescale 1ns/10ps

module ctrl_tb;

  logic        CK = 0, CSN = 1, WEN = 1, SPD = 1, DONE = 0;
  logic [3:0]  A = 0;
  logic [15:0] D = 0;
  logic [3:0]  RA, RAB;
  logic [15:0] RD;
  logic        RSPD, RREAD, PCHB, WLEN, WREN, SENSE, LE;
  logic        replica_on = 1;
  int          failures = 0;

  ctrl dut (.*);

  // --------------------------------------------------------------------------
  // Clock and replica
  // --------------------------------------------------------------------------

  always #5 CK = ~CK;

  // DONE rises 1 ns after WLEN and stays high until precharge
  always @(posedge WLEN) if (replica_on) #1 DONE = 1;
  always @(negedge PCHB) #0.5 DONE = 0;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  task automatic expect_enables(string label, logic [4:0] expected);
    logic [4:0] seen;
    seen = {PCHB, WLEN, WREN, SENSE, LE};
    if (seen !== expected) begin
      failures++;
      $display("%s: PCHB WLEN WREN SENSE LE = %b, expected %b", label, seen, expected);
    end
  endtask

  task automatic expect_registers(string label, logic [3:0] address, logic [15:0] data, logic mode);
    if (RA !== address || RAB !== ~address || RD !== data || RSPD !== mode) begin
      failures++;
      $display("%s: RA %h RAB %h RD %h RSPD %b", label, RA, RAB, RD, RSPD);
    end
  endtask

  task automatic cycle(logic csn, logic wen, logic spd, logic [3:0] address, logic [15:0] data,
                       logic replica);
    @(negedge CK);
    CSN = csn; WEN = wen; SPD = spd; A = address; D = data; replica_on = replica;
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    // standby edge is the reset
    @(posedge CK); #3;
    expect_enables("standby", 5'b00000);

    cycle(0, 0, 1, 4'h5, 16'hA5C3, 1);
    @(posedge CK); #3;
    expect_enables("write", 5'b11100);
    expect_registers("write", 4'h5, 16'hA5C3, 1);

    cycle(0, 1, 1, 4'hA, 16'h0000, 1);
    #3;
    expect_enables("write end", 5'b00000);
    expect_registers("write held", 4'h5, 16'hA5C3, 1);
    @(posedge CK); #0.5;
    expect_enables("read start", 5'b11010);
    #2.5;
    expect_enables("read done", 5'b10011);

    cycle(0, 1, 1, 4'hC, 16'h0000, 0);
    #3;
    expect_enables("read end", 5'b00000);
    @(posedge CK); #3;
    expect_enables("read without DONE", 5'b11010);

    cycle(1, 1, 1, 4'h0, 16'h0000, 1);
    #3;
    expect_enables("backstop", 5'b00000);
    @(posedge CK); #3;
    expect_enables("idle", 5'b00000);
    if ($isunknown({RA, RAB, RD, RSPD, RREAD, PCHB, WLEN, WREN, SENSE, LE})) begin
      failures++;
      $display("unknown output after the standby edge");
    end

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "ctrl_tb failed");
    $finish;
  end

endmodule
