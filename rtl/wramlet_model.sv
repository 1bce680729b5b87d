// ============================================================================
// wramlet_model.sv  timed behavioural model of the macro
// ============================================================================
`timescale 1ns / 1ps

module wramlet_model (
  input  logic        CK,
  input  logic        CSN,
  input  logic        WEN,
  input  logic        OEN,
  input  logic        SPD,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output tri   [15:0] DOUT
);

`include "wramlet_timing.svh"

  initial
    if (CORNER != "tt" && CORNER != "ss" && CORNER != "ff" && CORNER != "sf" && CORNER != "fs")
      $fatal(1, "wramlet_model: no figures of corner %0s", CORNER);

  // --------------------------------------------------------------------------
  // Access time of each mode
  // --------------------------------------------------------------------------

  localparam real ACCESS_FAST_NS = CK_TO_WLEN_FAST_NS + WLEN_TO_WL_FAST_NS + WL_TO_DONE_FAST_NS
                                 + DONE_TO_SAE_FAST_NS + SENSE_LATCH_FAST_NS + OUTPUT_DRIVER_FAST_NS;
  localparam real ACCESS_LP_NS   = CK_TO_WLEN_LP_NS + WLEN_TO_WL_LP_NS + WL_TO_DONE_LP_NS
                                 + DONE_TO_SAE_LP_NS + SENSE_LATCH_LP_NS + OUTPUT_DRIVER_LP_NS;

  // --------------------------------------------------------------------------
  // State and figures a bench can read
  // --------------------------------------------------------------------------

  logic [15:0] memory [16];
  logic [15:0] out_latch;
  logic        fast;
  logic        standby;
  int unsigned reads;
  int unsigned writes;
  real         access_ns;
  real         energy_pj;
  real         leakage_ua;

  initial begin
    out_latch   = 'x;
    fast        = 1'b0;
    standby     = 1'b1;
    reads       = 0;
    writes      = 0;
    access_ns   = ACCESS_LP_NS;
    energy_pj   = 0.0;
    leakage_ua  = STANDBY_UA;
  end

  // --------------------------------------------------------------------------
  // Access on the CK rising edge
  // --------------------------------------------------------------------------

  // The output latch goes unknown at the CK rise of a read and takes the
  // word once the access time has passed. A later read moves the load time
  // on, so a word never lands in another read's cycle.
  logic [15:0] load_word;
  logic        load_pending = 1'b0;
  real         load_time;

  always @(posedge CK) begin
    standby <= CSN;
    if (CSN === 1'b0) begin
      fast      = SPD;
      access_ns = SPD ? ACCESS_FAST_NS : ACCESS_LP_NS;
      if (WEN === 1'b0) begin
        memory[A]  = D;
        writes    += 1;
        energy_pj += SPD ? WRITE_ENERGY_FAST_PJ : WRITE_ENERGY_LP_PJ;
      end else begin
        load_word    = (^A === 1'bx || WEN !== 1'b1 || ^SPD === 1'bx) ? 'x : memory[A];
        load_time    = $realtime + access_ns;
        load_pending = 1'b1;
        out_latch    = 'x;
        reads       += 1;
        energy_pj   += SPD ? READ_ENERGY_FAST_PJ : READ_ENERGY_LP_PJ;
      end
    end else if (CSN !== 1'b1) begin
      out_latch = 'x;
    end
  end

  // the half-picosecond guard stops a zero delay from looping on rounding
  always begin
    wait (load_pending);
    while (load_time - $realtime > 0.0005) #(load_time - $realtime);
    out_latch    = load_word;
    load_pending = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Tri-state output
  // --------------------------------------------------------------------------

  assign DOUT = (OEN === 1'b0) ? out_latch : (OEN === 1'b1) ? 16'bz : 16'bx;

endmodule
