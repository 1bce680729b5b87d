// ============================================================================
// sequencer_tb.sv  self-checking bench and reset test of ctrl
// ============================================================================

`timescale 1ns/1ps

module sequencer_tb;

  `include "wramlet_timing.svh"

  // --------------------------------------------------------------------------
  // Bench constants
  // --------------------------------------------------------------------------

  localparam real FAST_PERIOD_NS = 10.0;
  localparam real LP_PERIOD_NS   = 50.0;
  localparam real RESTORE_NS     = 0.3;
  localparam real SETTLE_NS      = 0.2;
  localparam real FOLLOW_NS      = 0.5;
  localparam real SAME_NS        = 0.002;
  localparam real MUTEX_NS       = 0.05;
  localparam real FULL_LE_NS     = 0.3;
  localparam real LATE_BEFORE_NS = -0.05;
  localparam real LATE_AFTER_NS  = 0.02;
  localparam real WATCHDOG_NS    = 5000.0;

  // --------------------------------------------------------------------------
  // Pins and sequencer outputs
  // --------------------------------------------------------------------------

  logic        CK = 1'b0;
  logic        CSN, WEN, SPD;
  logic [3:0]  A;
  logic [15:0] D;
  logic        DONE = 1'bx;
  logic [3:0]  RA, RAB;
  logic [15:0] RD;
  logic        RSPD, RREAD, PCHB, WLEN, WREN, SENSE, LE;
  logic        LE_REQUEST, END_REQUEST;
  logic        LE_GRANT = 1'b0, END_GRANT = 1'b0;
  // The power-up hold stays low, as after a supply ramp slower than its RC,
  // so the reset test clears the flag by its own loop alone.
  logic        POWER_HOLD = 1'b0;

  ctrl dut (.*);

  // Typical cell delays on the hand-placed gates, so that the order of the
  // enables shows in time and not only in the order of zero-delay events.
  string sdf_file;

  initial begin
    if (!$value$plusargs("sdf=%s", sdf_file)) sdf_file = "tb/sequencer_tb.sdf";
    $sdf_annotate(sdf_file, dut);
  end

  // --------------------------------------------------------------------------
  // Failure count and cycle context
  // --------------------------------------------------------------------------

  int    failures = 0;
  int    unknown_outputs = 0;
  bit    armed = 0;
  int    cycle_number = 0;
  string cycle_label = "power-up";
  bit    selected, reading, writing;

  real   rise_time, fall_time, address_change, pchb_rise;
  real   wlen_rise, wlen_fall, wren_rise, wren_fall, done_rise;
  real   le_rise, le_fall, sae_fall, pchb_fall, sense_fall;

  logic [3:0]  A_edge;
  logic [15:0] D_edge;
  logic        WEN_edge, SPD_edge;
  logic [15:0] expected_word [16];
  logic [15:0] expected_dout = 16'bx;

  function automatic void fail(string what);
    failures++;
    $display("FAIL %0.3f ns, cycle %0d (%s): %s", $realtime, cycle_number, cycle_label, what);
  endfunction

  function automatic bit has_unknown(logic [63:0] value);
    return (^value) === 1'bx;
  endfunction

  // An enable follows its cause by at least one gate and at most FOLLOW_NS.
  function automatic bit follows(real effect, real cause);
    return (cause >= 0.0) && (effect - cause > SAME_NS / 2.0) && (effect - cause <= FOLLOW_NS);
  endfunction

  function automatic bit after(real effect, real cause);
    return (cause < 0.0) || (effect - cause > SAME_NS / 2.0);
  endfunction

  function automatic bit same_time(real first, real second);
    return (first >= 0.0) && (second >= 0.0) && (first - second < SAME_NS) && (second - first < SAME_NS);
  endfunction

  // --------------------------------------------------------------------------
  // Behavioural array, replica and output latch
  // --------------------------------------------------------------------------

  logic [15:0] array_word [16];
  logic [15:0] sense_word = 16'bx;
  logic [15:0] DOUT = 16'bx;
  logic        word_line = 1'bx;
  logic        replica_line = 1'bx;
  logic        replica_alive = 1'b1;
  logic        stray_done = 1'b0;
  logic        SAE;
  real         wl_delay, done_delay;

  assign SAE = SENSE & DONE;

  always @* begin
    wl_delay   = (RSPD === 1'b1) ? WLEN_TO_WL_FAST_NS : WLEN_TO_WL_LP_NS;
    done_delay = (RSPD === 1'b1) ? WL_TO_DONE_FAST_NS : WL_TO_DONE_LP_NS;
  end

  // Both word lines follow WLEN with the mode's delay. The replica's read
  // select is RREAD, decoded like an address bit, and is sampled on WLEN
  // edges only because the delay itself changes with RSPD at the CK rise.
  always @(WLEN) word_line    <= #(wl_delay) WLEN;
  always @(WLEN) replica_line <= #(wl_delay) WLEN & RREAD;

  always @* begin
    if (word_line === 1'b1 && WREN === 1'b1) begin
      if (has_unknown(RA)) fail("write with an unknown row address");
      else                array_word[RA] = RD;
    end
  end

  // DONE needs the replica word line on for its whole delay, and falls once
  // precharge has restored RBL.
  always @(posedge replica_line) begin
    #(done_delay);
    if (replica_alive && replica_line === 1'b1 && PCHB === 1'b1) DONE = 1'b1;
  end

  // A stray DONE in a write stands for a replica that fires anyway, as a
  // late read select would make it. The write must ignore it.
  always @(posedge word_line) begin
    #(done_delay);
    if (stray_done && word_line === 1'b1 && PCHB === 1'b1) DONE = 1'b1;
  end

  always @(negedge PCHB) begin
    #(RESTORE_NS);
    if (PCHB === 1'b0) DONE = 1'b0;
  end

  always @(posedge SAE) sense_word = has_unknown(RA) ? 16'bx : array_word[RA];

  // A latch still open when SAE falls takes the amps' reset level.
  always @* if (LE === 1'b1 && SAE === 1'b1) DOUT = sense_word;
  always @(negedge SAE) if (armed && LE !== 1'b0) DOUT = 16'bx;

  // --------------------------------------------------------------------------
  // Behavioural mutex of the core
  // --------------------------------------------------------------------------

  // The first request to rise owns the mutex until it falls, and each grant
  // follows its owner by MUTEX_NS. An unknown request never wins.
  logic le_owner  = 1'b0;
  logic end_owner = 1'b0;

  // A request that owns the mutex must stay up until its grant has come:
  // the transistor mutex, released before its grant buffers have switched,
  // leaves a runt grant behind.
  always @(LE_REQUEST or END_REQUEST) begin
    if (le_owner && LE_REQUEST !== 1'b1) begin
      if (LE_GRANT !== 1'b1) fail("LE request withdrawn before its grant");
      le_owner = 1'b0;
    end
    if (end_owner && END_REQUEST !== 1'b1) begin
      if (END_GRANT !== 1'b1) fail("end request withdrawn before its grant");
      end_owner = 1'b0;
    end
    if (!le_owner && !end_owner) begin
      if      (LE_REQUEST  === 1'b1) le_owner  = 1'b1;
      else if (END_REQUEST === 1'b1) end_owner = 1'b1;
    end
  end

  always @(le_owner)  LE_GRANT  <= #(MUTEX_NS) le_owner;
  always @(end_owner) END_GRANT <= #(MUTEX_NS) end_owner;

  always @(LE_GRANT or END_GRANT)
    if (LE_GRANT === 1'b1 && END_GRANT === 1'b1) fail("both grants high");

  // --------------------------------------------------------------------------
  // Registered outputs
  // --------------------------------------------------------------------------

  always @(RA or RAB or RD or RSPD or RREAD) begin
    if (armed && !same_time($realtime, rise_time))
      fail($sformatf("registered outputs moved away from a CK rise (RA %h RD %h RSPD %b RREAD %b)",
                     RA, RD, RSPD, RREAD));
  end

  always @(RA or RAB or RREAD) begin
    address_change = $realtime;
    if (armed && WLEN !== 1'b0) fail("row address or read select moved while WLEN was high");
  end

  // --------------------------------------------------------------------------
  // Enable edges
  // --------------------------------------------------------------------------

  always @(posedge PCHB) begin
    pchb_rise = $realtime;
    if (armed && !selected) fail("PCHB rose in a deselected cycle");
  end

  always @(posedge WLEN) begin
    wlen_rise = $realtime;
    if (armed) begin
      if (!selected) fail("WLEN rose in a deselected cycle");
      if (has_unknown({RA, RAB, RREAD}) || RAB !== ~RA || RA !== A_edge || RREAD !== WEN_edge ||
          !(address_change < wlen_rise - SAME_NS / 2.0))
        fail($sformatf("WLEN rose before the address registers settled (RA %b RAB %b RREAD %b)",
                       RA, RAB, RREAD));
    end
  end

  // PCHB and WLEN come from act through equal buffers and rise together.
  always @(posedge WLEN) begin
    #(SAME_NS);
    if (armed && (PCHB !== 1'b1 || pchb_rise < 0.0 || pchb_rise > wlen_rise))
      fail("WLEN rose with precharge still on");
  end

  always @(negedge WLEN) begin
    wlen_fall = $realtime;
    if (armed && writing && !(CK === 1'b0 && follows(wlen_fall, fall_time)))
      fail("write word line not held until the CK fall");
    if (armed && reading) begin
      if (done_rise >= 0.0) begin
        if (!follows(wlen_fall, done_rise)) fail("read word line did not end at DONE");
      end
      else if (!(CK === 1'b0 && follows(wlen_fall, fall_time)))
        fail("read word line ended before DONE or the CK fall");
    end
  end

  always @(posedge WREN) begin
    wren_rise = $realtime;
    if (armed && !(writing && follows(wren_rise, rise_time))) fail("WREN rose outside the start of a write");
  end

  always @(negedge WREN) begin
    wren_fall = $realtime;
    if (armed && !(CK === 1'b0 && follows(wren_fall, fall_time))) fail("WREN did not end at the CK fall");
  end

  always @(posedge SENSE) begin
    if (armed && !(reading && follows($realtime, rise_time))) fail("SENSE rose outside the start of a read");
  end

  always @(negedge SENSE) sense_fall = $realtime;

  always @(posedge LE) begin
    le_rise = $realtime;
    if (armed && !(reading && SENSE === 1'b1 && DONE === 1'b1 && follows(le_rise, done_rise)))
      fail("LE rose without sense enable");
  end

  always @(negedge LE) begin
    le_fall = $realtime;
    if (armed && !(CK === 1'b0 && fall_time >= 0.0)) fail("LE fell before the CK fall");
  end

  // A read that lost the mutex senses with no LE, and SAE falls alone.
  always @(negedge SAE) begin
    sae_fall = $realtime;
    if (armed && le_rise >= 0.0 && !(LE === 1'b0 && le_fall >= 0.0 && le_fall < sae_fall - SAME_NS / 2.0))
      fail("SAE fell before LE");
  end

  always @(negedge PCHB) begin
    pchb_fall = $realtime;
    if (armed) begin
      if ({WLEN, WREN, SENSE, LE} !== 4'b0000)
        fail($sformatf("PCHB fell with WLEN WREN SENSE LE at %b", {WLEN, WREN, SENSE, LE}));
      if (!(after(pchb_fall, wlen_fall) && after(pchb_fall, wren_fall) && after(pchb_fall, sense_fall) &&
            after(pchb_fall, le_fall) && after(pchb_fall, sae_fall)))
        fail("PCHB fell with an enable in the same instant");
    end
  end

  always @(posedge DONE) begin
    done_rise = $realtime;
    #(FOLLOW_NS);
    if (armed && reading && WLEN !== 1'b0) fail("WLEN still high after DONE in a read");
  end

  // --------------------------------------------------------------------------
  // Cycle
  // --------------------------------------------------------------------------

  task automatic expect_registers(string when);
    if (RA !== A_edge || RAB !== ~A_edge || RD !== D_edge || RSPD !== SPD_edge || RREAD !== WEN_edge)
      fail($sformatf("%s: RA %h RAB %h RD %h RSPD %b RREAD %b, expected %h %h %h %b %b", when,
                     RA, RAB, RD, RSPD, RREAD, A_edge, ~A_edge, D_edge, SPD_edge, WEN_edge));
  endtask

  task automatic expect_idle(string when);
    if ({PCHB, WLEN, WREN, SENSE, LE, DONE} !== 6'b0)
      fail($sformatf("%s: PCHB WLEN WREN SENSE LE DONE at %b, expected all low", when,
                     {PCHB, WLEN, WREN, SENSE, LE, DONE}));
  endtask

  // Pins are set in the low phase, scrambled in the high phase and again at
  // the CK fall, so only the registers can carry the cycle's values.
  // late_ns places DONE that long after the CK fall (before it if
  // negative) in place of the replica's own.
  task automatic access(string label, logic csn, logic wen, logic spd, logic [3:0] address,
                        logic [15:0] data, bit replica = 1, bit stray = 0, bit late = 0,
                        real late_ns = 0.0);
    real half;
    real done_expected;
    logic [15:0] dout_before;

    half = (spd ? FAST_PERIOD_NS : LP_PERIOD_NS) / 2.0;
    CSN = csn; WEN = wen; SPD = spd; A = address; D = data;
    replica_alive = replica && !late;
    stray_done    = stray;
    dout_before   = DOUT;
    #(half / 2.0);

    cycle_number++;
    cycle_label = label;
    wlen_rise = -1.0; wlen_fall = -1.0; wren_rise = -1.0; wren_fall = -1.0; done_rise = -1.0;
    le_rise   = -1.0; le_fall   = -1.0; sae_fall  = -1.0; pchb_fall = -1.0; sense_fall = -1.0;
    fall_time = -1.0; pchb_rise = -1.0;
    A_edge = A; D_edge = D; WEN_edge = WEN; SPD_edge = SPD;
    selected = !csn;
    reading  = !csn && wen;
    writing  = !csn && !wen;
    rise_time = $realtime;
    CK = 1'b1;
    if (late)
      fork
        begin
          #(half + late_ns);
          if (PCHB === 1'b1) DONE = 1'b1;
        end
      join_none

    #(SETTLE_NS);
    expect_registers("after the CK rise");
    if (selected && PCHB !== 1'b1) fail("precharge not released at the CK rise");
    if (!selected && {PCHB, WLEN, WREN, SENSE, LE} !== 5'b00000)
      fail($sformatf("deselected: PCHB WLEN WREN SENSE LE at %b, expected 00000", {PCHB, WLEN, WREN, SENSE, LE}));
    if (writing && {WLEN, WREN, SENSE, LE} !== 4'b1100)
      fail($sformatf("write start: WLEN WREN SENSE LE at %b, expected 1100", {WLEN, WREN, SENSE, LE}));
    if (reading && done_rise < 0.0 && {WLEN, WREN, SENSE, LE} !== 4'b1010)
      fail($sformatf("read start: WLEN WREN SENSE LE at %b, expected 1010", {WLEN, WREN, SENSE, LE}));

    #(half / 3.0 - SETTLE_NS);
    {CSN, WEN, SPD, A, D} = ~{csn, wen, spd, address, data};

    #(half * 2.0 / 3.0 - SETTLE_NS);
    expect_registers("before the CK fall");

    #(SETTLE_NS);
    fall_time = $realtime;
    CK = 1'b0;
    {CSN, WEN, SPD, A, D} = {csn, wen, spd, address ^ 4'h6, data ^ 16'h5A5A};

    #(half / 2.0 - SETTLE_NS);
    expect_registers("end of cycle");
    expect_idle("end of cycle");

    if (writing) begin
      expected_word[address] = data;
      if (!follows(wlen_fall, fall_time)) fail("write word line not held until the CK fall");
      if (!follows(wren_rise, rise_time) || !follows(wren_fall, fall_time))
        fail("WREN not high for the whole high phase");
      if (!stray && done_rise >= 0.0) fail("DONE rose in a write");
      if (stray && done_rise < 0.0) fail("stray DONE never came");
    end

    if (reading && late && late_ns < 0.0) begin
      expected_dout = expected_word[address];
      if (done_rise < 0.0 || !(done_rise < fall_time)) fail("late DONE did not come before the CK fall");
      if (le_rise < 0.0) fail("DONE before the CK fall gave no LE");
      else if (!(le_fall - le_rise >= FULL_LE_NS))
        fail($sformatf("DONE before the CK fall gave an LE of %0.3f ns", le_fall - le_rise));
      if (!(fall_time >= 0.0 && le_fall > fall_time && sae_fall - le_fall > SAME_NS / 2.0 &&
            pchb_fall - sae_fall > SAME_NS / 2.0))
        fail("read end out of order after a DONE just before the CK fall");
    end

    if (reading && late && late_ns >= 0.0) begin
      if (done_rise < 0.0 || !(done_rise > fall_time)) fail("late DONE did not come after the CK fall");
      if (le_rise >= 0.0) fail("DONE after the CK fall gave an LE");
      if (DOUT !== dout_before) fail("DONE after the CK fall changed DOUT");
      if (!(fall_time >= 0.0 && pchb_fall > fall_time)) fail("precharge did not return after a late DONE");
    end

    if (reading && replica && !late) begin
      expected_dout = expected_word[address];
      done_expected = spd ? WLEN_TO_WL_FAST_NS + WL_TO_DONE_FAST_NS : WLEN_TO_WL_LP_NS + WL_TO_DONE_LP_NS;
      if (done_rise < 0.0) fail("DONE never rose in a read");
      else if (!same_time(done_rise - wlen_rise, done_expected))
        fail($sformatf("WLEN to DONE %0.3f ns, expected %0.3f ns for SPD %b", done_rise - wlen_rise,
                       done_expected, spd));
      if (!follows(wlen_fall, done_rise)) fail("read word line did not end at DONE");
      if (le_rise < 0.0) fail("LE never rose in a read");
      if (!(fall_time >= 0.0 && le_fall > fall_time && sae_fall - le_fall > SAME_NS / 2.0 &&
            pchb_fall - sae_fall > SAME_NS / 2.0))
        fail($sformatf("read end out of order: LE %0.3f SAE %0.3f PCHB %0.3f ns after the CK fall",
                       le_fall - fall_time, sae_fall - fall_time, pchb_fall - fall_time));
    end

    if (reading && !replica) begin
      if (!follows(wlen_fall, fall_time)) fail("backstop: WLEN did not end at the CK fall");
      if (le_rise >= 0.0) fail("backstop: LE rose without DONE");
      if (!(fall_time >= 0.0 && pchb_fall > fall_time)) fail("backstop: precharge did not return");
    end

    if (DOUT !== expected_dout) fail($sformatf("DOUT %h, expected %h", DOUT, expected_dout));
    for (int word = 0; word < 16; word++)
      if (array_word[word] !== expected_word[word])
        fail($sformatf("word %0d holds %h, expected %h", word, array_word[word], expected_word[word]));
  endtask

  // --------------------------------------------------------------------------
  // Reset test
  // --------------------------------------------------------------------------

  // Outputs left X or Z by the single CSN-high edge, counted bit by bit and
  // sampled in the high phase and again before the next rise.
  logic [30:0] unknown_mask = '0;

  task automatic count_unknown();
    logic [30:0] outputs;
    outputs = {RA, RAB, RD, RSPD, RREAD, PCHB, WLEN, WREN, SENSE, LE};
    for (int bit_index = 0; bit_index < 31; bit_index++)
      if (has_unknown(outputs[bit_index])) unknown_mask[bit_index] = 1'b1;
  endtask

  task automatic reset_test();
    string names;

    #2.0;
    CSN = 1'b1; WEN = 1'b0; SPD = 1'b1; A = 4'h9; D = 16'h3C96;
    #3.0;
    A_edge = A; D_edge = D; WEN_edge = WEN; SPD_edge = SPD;
    selected = 0; reading = 0; writing = 0;
    rise_time = $realtime;
    CK = 1'b1;

    #1.0;
    count_unknown();
    #4.0;
    CK = 1'b0;
    #4.9;
    count_unknown();

    unknown_outputs = $countones(unknown_mask);
    names = "";
    if (unknown_mask[30:27] != 0) names = {names, " RA"};
    if (unknown_mask[26:23] != 0) names = {names, " RAB"};
    if (unknown_mask[22:7]  != 0) names = {names, " RD"};
    if (unknown_mask[6])          names = {names, " RSPD"};
    if (unknown_mask[5])          names = {names, " RREAD"};
    if (unknown_mask[4])          names = {names, " PCHB"};
    if (unknown_mask[3])          names = {names, " WLEN"};
    if (unknown_mask[2])          names = {names, " WREN"};
    if (unknown_mask[1])          names = {names, " SENSE"};
    if (unknown_mask[0])          names = {names, " LE"};
    if (unknown_outputs != 0) $display("unknown after the CSN-high edge:%s", names);
    $display("unknown_outputs = %0d", unknown_outputs);

    expect_idle("after the CSN-high edge");
    if (DONE !== 1'b0) fail("replica not restored after the CSN-high edge");
    #0.1;
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    reset_test();
    armed = 1;

    access("write fast",                0, 0, 1, 4'h3, 16'hA5C3);
    access("write fast",                0, 0, 1, 4'hC, 16'h5A3C);
    access("read fast",                 0, 1, 1, 4'h3, 16'h0000);
    access("read low power",            0, 1, 0, 4'hC, 16'hFFFF);
    access("write low power",           0, 0, 0, 4'h0, 16'h0F0F);
    access("read fast after low power", 0, 1, 1, 4'h0, 16'h1234);
    access("deselected write",          1, 0, 1, 4'h3, 16'hDEAD);
    access("deselected read",           1, 1, 0, 4'hC, 16'h0000);
    access("read after deselect",       0, 1, 0, 4'h3, 16'h0000);
    access("backstop fast",             0, 1, 1, 4'hC, 16'h0000, 0);
    access("backstop low power",        0, 1, 0, 4'h0, 16'h0000, 0);
    access("write after backstop",      0, 0, 1, 4'hF, 16'hFFFF);
    access("read after backstop",       0, 1, 1, 4'hF, 16'h0000);
    access("write low power",           0, 0, 0, 4'h6, 16'h8001);
    access("read low power",            0, 1, 0, 4'h0, 16'h0000);
    access("read fast",                 0, 1, 1, 4'h6, 16'h0000);
    access("write with a stray DONE",   0, 0, 1, 4'h9, 16'h6E6E, 1, 1);
    access("read fast",                 0, 1, 1, 4'h9, 16'h0000);
    access("write with a stray DONE",   0, 0, 0, 4'hA, 16'h7531, 1, 1);
    access("read low power",            0, 1, 0, 4'hA, 16'h0000);
    access("DONE just before the fall", 0, 1, 1, 4'h3, 16'h0000, 1, 0, 1, LATE_BEFORE_NS);
    access("DONE just after the fall",  0, 1, 1, 4'h9, 16'h0000, 1, 0, 1, LATE_AFTER_NS);
    access("read after a late DONE",    0, 1, 1, 4'h9, 16'h0000);
    access("DONE just before, low power", 0, 1, 0, 4'hF, 16'h0000, 1, 0, 1, LATE_BEFORE_NS);
    access("DONE just after, low power",  0, 1, 0, 4'h6, 16'h0000, 1, 0, 1, LATE_AFTER_NS);
    access("read low power",            0, 1, 0, 4'h6, 16'h0000);
    access("standby",                   1, 1, 0, 4'h0, 16'h0000);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(WATCHDOG_NS);
    $fatal(1, "sequencer_tb did not finish within %0.0f ns", WATCHDOG_NS);
  end

endmodule
