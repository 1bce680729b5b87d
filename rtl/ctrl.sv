// ============================================================================
// ctrl.sv  input registers and access sequencer
// ============================================================================

module ctrl (
  input  logic        CK,
  input  logic        CSN,
  input  logic        WEN,
  input  logic        SPD,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic        DONE,
  input  logic        LE_GRANT,
  input  logic        END_GRANT,
  input  logic        POWER_HOLD,
  output logic [3:0]  RA,
  output logic [3:0]  RAB,
  output logic [15:0] RD,
  output logic        RSPD,
  output logic        RREAD,
  output logic        PCHB,
  output logic        WLEN,
  output logic        WREN,
  output logic        SENSE,
  output logic        LE,
  output logic        LE_REQUEST,
  output logic        END_REQUEST
);

  // --------------------------------------------------------------------------
  // Input registers
  // --------------------------------------------------------------------------

  logic act;
  logic read_n;
  logic fin;
  logic reset_n;

  always_ff @(posedge CK) begin
    RD   <= D;
    RSPD <= SPD;
  end

  // The address flops are placed by hand so that RAB comes from Q_N with
  // no inverter between the flop and the predecoders.
  for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : address
    (* keep *)
    sg13g2_dfrbp_1 flop (
      .CLK     (CK),
      .D       (A[bit_index]),
      .RESET_B (1'b1),
      .Q       (RA[bit_index]),
      .Q_N     (RAB[bit_index])
    );
  end

  // The replica's read select is wired like an address bit, so the word-line
  // enable that follows act covers it, as it covers the row address.
  (* keep *)
  sg13g2_dfrbp_1 read_flop (
    .CLK     (CK),
    .D       (WEN),
    .RESET_B (1'b1),
    .Q       (RREAD),
    .Q_N     (read_n)
  );

  // Cycle flag, cleared asynchronously by fin in the low phase. It is a
  // flop of the address registers' family, so once act is high they have
  // settled, and WLEN needs no delay after the clock. POWER_HOLD, high
  // from the core's power-up hold while the supply comes up, clears it as
  // well, so that a flag whose latch powers up at mid-supply is cleared from
  // the start and not by its own reset loop, which would drive it through
  // mid-supply from a reset gate that is itself half on.
  logic flag_reset_n;

  (* keep *) sg13g2_nor2b_1 flag_clear (.A(POWER_HOLD), .B_N(reset_n), .Y(flag_reset_n));

  always_ff @(posedge CK or negedge flag_reset_n) begin
    if (!flag_reset_n) act <= 1'b0;
    else               act <= ~CSN;
  end

  // --------------------------------------------------------------------------
  // End of a read
  // --------------------------------------------------------------------------

  // The cycle may end only once the output latch has had LE for a while.
  // This delay is outside the access path.
  logic le_late;
  logic act_late;

  (* keep *) sg13g2_dlygate4sd3_1 le_delay  (.A(LE),  .X(le_late));
  (* keep *) sg13g2_dlygate4sd3_1 act_delay (.A(act), .X(act_late));

  // A DONE and the CK fall that come together are arbitrated by the mutex
  // in the core, which grants LE_REQUEST (load the output latch) or
  // END_REQUEST (end the read without it), never both. Only a read asks to
  // end, as a write ends at the CK fall through its own term of fin_start.
  // The end request is raised by act_late in the low phase and then held
  // by its own grant until CK rises, so a request the mutex has taken is
  // never withdrawn before its grant has come, even when act clears while
  // the mutex is still deciding. The LE request falls only with act, which
  // the reset clears only after one of the two grants has come.
  logic end_idle;

  (* keep *) sg13g2_and3_1  le_request  (.A(DONE), .B(act), .C(RREAD), .X(LE_REQUEST));
  (* keep *) sg13g2_a21oi_1 end_hold    (.A1(act_late), .A2(RREAD), .B1(END_GRANT), .Y(end_idle));
  (* keep *) sg13g2_nor2_1  end_request (.A(CK), .B(end_idle), .Y(END_REQUEST));

  // --------------------------------------------------------------------------
  // Enables
  // --------------------------------------------------------------------------

  logic write;
  logic read;
  logic wlen_next;
  logic wren_next;
  logic sense_next;
  logic le_next;
  logic pchb_next;
  logic fin_start;

  assign write = act & ~RREAD;
  assign read  = act &  RREAD;

  // LE rises with the grant of DONE. The output latch loads only once its
  // sense amp's Q or QB has risen, so LE needs no delay after the grant.
  assign wlen_next  = act & (write | ~DONE);
  assign wren_next  = write;
  assign le_next    = read & LE_GRANT;

  // SENSE and PCHB take the buffered enables back in, so each falls only
  // after the signals it covers, and synthesis cannot fold them into act.
  assign sense_next = RREAD & (LE | act);
  assign pchb_next  = act | WLEN | WREN | SENSE | LE;

  assign fin_start = ~CK & (write | END_GRANT | le_late);

  // fin holds itself until act has fallen, so that a grant that drops
  // while the reset is under way cannot leave act half cleared.
  // The hold is released by act_late, so the reset stays asserted until the
  // flop has fully cleared. Released by act itself, it let go while act was
  // still near mid-supply, and a flag that powered up half set drifted there
  // for hundreds of picoseconds.
  (* keep *) sg13g2_o21ai_1       fin_gate     (.A1(fin), .A2(fin_start), .B1(act_late), .Y(reset_n));
  (* keep *) sg13g2_inv_1         fin_inverter (.A(reset_n), .Y(fin));

  // --------------------------------------------------------------------------
  // Output buffers
  // --------------------------------------------------------------------------

  (* keep *) sg13g2_buf_4 wlen_buffer  (.A(wlen_next),  .X(WLEN));
  (* keep *) sg13g2_buf_4 wren_buffer  (.A(wren_next),  .X(WREN));
  (* keep *) sg13g2_buf_4 sense_buffer (.A(sense_next), .X(SENSE));
  (* keep *) sg13g2_buf_4 le_buffer    (.A(le_next),    .X(LE));
  (* keep *) sg13g2_buf_4 pchb_buffer  (.A(pchb_next),  .X(PCHB));

endmodule
