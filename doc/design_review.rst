.. ============================================================================
.. design_review.rst  review findings and the runs that cover them
.. ============================================================================

Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below is carried with its failing
case, its severity, the fix taken and the test or run that now covers it.
Entries R1 to R9 come from that review. Entries C1 and C2 come from a second
reading of the plan, in which nothing was simulated. Entries D1 to D8 come
from the review of the first whole circuit, which read every netlist and
probed runs of the sense, access and whole-macro benches. Entries E1 and E6
to E9 come from the review of the drawn slice. Its other findings (E2 to E5,
E10 and E11: the slice at the cell pitch, the symmetric sense amp, the
replica's load, equal bitline contacts and the floorplan) are not taken up
yet and are not listed here. Entry F1 comes from a check of the delivered
timed model.

1. Findings
-----------

The table lists every finding and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A write after a read pulled the sense latch through the open isolation
       devices, and the output latch took the write data.
     - high
     - The isolation PMOS are off while SAE or WREN is high, the output latch
       loads only while LE is high, and a read ends LE, then SAE, then PCHB.
     - macro_fast and macro_lp count every DOUT bit that leaves its rail
       across a write or a CSN-high edge.
   * - R2
     - The standby run measured a macro that was never written, so the cells
       and latches sat at mid-rail.
     - medium
     - The standby deck powers up, writes the checkerboard, reads once, gives a
       CSN-high edge, stops the clock and averages over a window 300 ns later.
     - standby bench, standby_leakage row.
   * - R3
     - A and D reached the array directly, so a change at the CK fall wrote a
       second word.
     - high
     - ctrl registers A, D, WEN, CSN and SPD at the CK rise.
     - The macro decks move A and D in the high phase and at the CK fall.
   * - R4
     - A replica cell with its node tied to VSS and light replica lines gave
       too small a split.
     - medium
     - QB of each replica cell is tied to VDD, RBL carries a dummy precharge,
       write driver and sense amp, and each replica word line is loaded to a
       row's 16 cells by replica cells whose bitline side is at VSS.
     - split_fast and split_lp at every corner.
   * - R5
     - Each sample compared its split with only its own 16 offsets.
     - medium
     - Each sense run reads 16 columns and sweeps 128 separate amps of the same
       draw, and prints the least split over the largest offset.
     - sense_fast and sense_lp.
   * - R6
     - A minimum cell was expected to miss the write margin at sf, 0 C,
       0.95 V.
     - high
     - The sweep at sf was run first. In this kit a minimum cell already gives
       190 mV nominal, and four times the minimum area leaks over its standby
       share, so the cell is twice the minimum width (232 mV nominal at sf).
     - write_margin, 32 samples at every corner.
   * - R7
     - The locked rows implied more CPU time than CI allows.
     - high
     - The macro decks start with ``uic``, use KLU, save only DOUT and bound
       the step at 2 ns in idle phases. The trapezoidal rule would save 28%
       of the iterations but misstates edge times at reltol=1e-3 (failure
       4.11); the decks that time edges or measure a split use it at
       reltol=1e-4, where it agrees with the gear reference, and end after
       their last measured edge (failure 7.9). Each iteration costs 25 ms
       to 50 ms for about 3,900 transistors, so a whole-macro run still
       takes three to four times the 12 minute budget; CI took 103.7
       minutes in the run of 187d75c.
     - Open: README run-time table, listed in signoff/pending.
   * - R8
     - CK to WLEN and DONE to SAE were budgeted too short.
     - medium
     - SAE is made in each sense amp from SENSE and DONE, and the read ends at
       the later of the CK fall and the output latch being loaded.
     - access prints each stage. rw_200mhz_stretch.
   * - R9
     - The split left out the discharge between DONE and SAE, and a minimum
       latch has too large an offset.
     - medium
     - The latch devices are 0.5 um2 (NMOS) and 0.4 um2 (PMOS). DONE drives the
       NAND device next to the output, about 0.1 ns to SAE at ss.
     - split_fast and split_lp.
   * - C1
     - A decoder that ignores A[3] aliases words 8 to 15 onto 0 to 7, and a
       write-all then read-all checkerboard still reads right.
     - high
     - The macro decks write the checkerboard everywhere, then read each word
       and write its inverse in turn, then read all words, so an aliased word
       reads wrong.
     - macro_fast, macro_lp, macro_200mhz.
   * - C2
     - Sense enable is timed by RBL, so a bitline capacitance that extracts
       higher than its estimate moves the access time and the split, while
       the replica keeps its estimate.
     - medium
     - The column slice is drawn, and every macro deck simulates it extracted
       in all 16 columns. scripts/bitline_load.py sums the slice's extracted
       BL wiring (11.13 fF) into spice/bitline_load.sp, which RBL takes.
     - access_ss, split_fast and split_lp, met with the extracted column in
       the sign-off run of commit 8f74a36.
   * - D1
     - A low-power run at tt flipped an unselected cell within one step and
       read word 15 wrong, with WL15 below 1 mV.
     - high
     - Every deck keeps trtol at its default, and runs at tolerances that a
       reference run at reltol=1e-4 shows to be converged.
     - rw_lp_tt; the comparison of section 3 of the README.
   * - D2
     - The fast-mode run at ss stopped with "timestep too small" on a DONE
       edge, and the sense runs at ss stopped at the decks' relaxed
       tolerances.
     - high
     - As D1. The sense and access decks run at the configuration's own
       tolerances.
     - rw_fast, rw_lp, split_fast and split_lp, met at every corner.
   * - D3
     - The detector and the SAE gate take 86% of WL to SAE, so SPD's cell
       count barely moves sense enable.
     - high
     - Low-power mode fires 2 replica cells and fast mode 8, and the
       three-inverter detector is one inverter on RBL. In the sense_fast run
       at tt, 1.08 V (sample 1 of the sign-off run of commit 8f74a36, with the
       extracted column), WL to SAE is 0.276 ns in fast mode and 0.434 ns in
       low-power mode, with least splits of 679 mV and 952 mV. The split stays near the rail in both modes, as the
       review expected, so SPD shows in the time to sense enable.
     - sense_fast prints both modes' WL to SAE time and least split at the
       same corner and supply, and sense_lp its own at 0.95 V.
   * - D4
     - Every read swings the bitlines nearly to 0 V, because the word line
       ends about 0.5 ns after DONE.
     - medium
     - WLEN is gated in the core by DONE and RREAD, three gates after DONE
       instead of through the sequencer, and ignores DONE in a write. The
       word line still ends after the bitlines have swung most of the way,
       so the active-power margin was found in the sense amps (latch devices
       at half their area, isolation and tail at half width) and in the
       control buffers (fourfold instead of eightfold). With the column
       schematic that gave 209.5 uW. The extracted slice adds the sense amp's
       wiring, and after its redraw (doc/failures.rst, 5.6) active power is
       235.9 uW (3.10 pJ a read, 1.56 pJ a write), 5.6% inside the
       limit, short of the 10% aimed at.
     - active prints power_uw with read_pj and write_pj.
   * - D5
     - Fixed delay cells set CK to WLEN and SAE to LE, over budget at ss.
     - medium
     - WLEN follows act, a register clocked with the address flops, with no
       delay cell. LE rises with DONE, because the output latch loads only
       once its amp's Q or QB has risen. Access at ss, 1.08 V fell from
       3.32 ns to 2.51 ns on the column schematic, and is 2.52 ns with the
       extracted column. CK to WLEN is 0.82 ns at ss against 0.85 ns, and
       the 200 MHz stretch row then read with 0 bit errors at ss; since
       the power-up hold it reads 64 wrong (doc/failures.rst, 4.28).
     - access prints each stage beside its budget; rw_200mhz_stretch.
   * - D6
     - PWL times printed to four digits collapsed the pin edges past 1 us.
     - medium
     - Seven digits, and a test that every PWL source of every committed
       deck has increasing times.
     - tests/test_macro_deck.py.
   * - D7
     - The sense-amp offsets are taken at a common mode the amps do not see
       at SAE.
     - low
     - The sense decks hold the mean level of the 16 undischarged bitlines at
       the read's own SAE, and the offset sweep runs 30 mV below it, where a
       split as small as an offset would arrive. The mean of both bitlines
       (589 mV at tt, 0.95 V) was tried first, and no amp decides there
       (failure 4.13).
     - sense_fast and sense_lp print the held level as common_mv.
   * - D8
     - A write after a read at ss can fire the replica for about 0.1 ns.
     - medium
     - RREAD, the registered WEN from a flop of the address registers' kind,
       is the replica predecoders' address bit, and the word-line stop of D4
       ignores DONE while RREAD is low.
     - macro_fast and macro_lp at ss and sf, which write after reads.
   * - E1
     - Whole-macro runs stopped on the cycle flag. macro_fast at ff stopped
       at 0.224 ns with "timestep too small" as the flag, powered up half
       set, was cleared by its own reset loop, which let go while act was
       still near mid-supply (failure 4.15).
     - high
     - The hold of the flag's clear is released by a delayed copy of act
       (act_late), so the reset stays asserted until the flop has fully
       cleared. The flag still powers up half set, at 0.50 V to 0.65 V at
       the end of the ramp, and now falls to 0 V in one clean edge before
       the reset lets go. Flag and clear were kept, so the gate netlist and
       the sequencer's bench are unchanged apart from the delay gate. In
       the CI run of commit 526403b, macro_lp at fs still stopped at
       power-up on the flag's inverter at the relaxed abstol and vntol of
       the level-judging decks, with the flag clearing as it should
       (failure 4.20). Those decks now run at the default abstol and vntol.
       They still stopped on the same inverter with KLU, at power-up and on
       DONE edges, where no request or grant moved (failures 4.21 and
       4.22), and now factor with Sparse. At power-up the flag also took an
       end grant after its request had been withdrawn; the end request is
       now held by its grant until CK rises (failure 4.21, E8). Sparse
       stopped the late-DONE decks at power-up in turn (failure 4.23). The
       flag's reset pin now takes NOR2B of a power-up hold and the loop's
       reset (spice/power_up_hold.sp, failure 4.25), so at power-up the flag
       is cleared by a gate that is fully on, not by its own half-on reset
       gate, and the level decks factor with KLU again at 50 Newton
       iterations a time point, which ended the stops on DONE edges
       (failure 4.24) but two at ss (failures 4.26 and 4.27), and at 200
       since commit f7fd8c0, which ended those two as well.
     - rw_fast and rw_lp at every corner; the project's row powerup_outputs
       (supply ramps from 0 V in each mode with CK low and high, every
       corner); the second pattern of doc/patterns.rst at every corner in
       both modes; late_done_fast at sf and late_done_lp at tt, the two
       runs that had stopped at power-up, ran through with the power-up
       hold and KLU in hand runs of `signoff sim` on the changes of commits
       004ed14 and 80c9f08 (0 reads at neither word and 0 runt LE pulses
       each, least CK high time 1.380 ns and 2.222 ns); powerup gave 0 nets
       at every corner in the same hand runs.
   * - E6
     - Energy and standby. Both replica word lines fired in every fast-mode
       read, the output latch's set stacks fought its keeper in every read,
       and the active deck's average ended at the last time point before
       the window's end. In standby at ff, 85 C, 1.05 V the 16 row drivers
       leaked 0.47 of 1.88 uA.
     - medium
     - RWLF carries the 8 fast-mode cells and fires in fast mode only, RWLL
       the 2 low-power cells and fires in low-power mode only, each line
       with a row's load of 16 cells. Each output latch node is an AOI21 of
       the other, so a node's pull-up is off while its own stack pulls down.
       The active and standby decks integrate each supply current over the
       whole window (failure 4.17). The row driver's last PMOS, off in
       standby, is 0.18 um long (failure 4.16). The standby bench prints the
       array and replica cells apart from the periphery.
     - active_power (active bench at tt, with read and write energy);
       standby_leakage (standby bench at ff, with cells_ua and periphery_ua).
   * - E7
     - A read whose DONE came 0.25 to 0.35 ns after the CK fall (ss, 1.08 V,
       0 C) gave a runt LE, so DOUT held neither the old nor the new word
       (failure 3.5). The output latch's two nodes had unequal loads.
     - low
     - DONE and the CK fall are arbitrated by the mutex of E8, so a read
       either loads the whole word or leaves DOUT unchanged. HOLD carries a
       copy of the DOUT driver's gates, so both latch nodes see equal loads.
     - The late-DONE benches' counts of reads at neither word (every corner,
       0 allowed), run by make late-done outside CI, since they take CI past
       its 120 minutes (signoff/pending, late_done_rows); in the CI run of
       7307ebd late_done_fast gave 0 at ss and late_done_lp at ss stopped
       (failure 4.27); at itl4=200 every corner of both modes gives 0 (make
       late-done on f7fd8c0 and hand runs, README section 2).
   * - E8
     - The kit's standard cells hold no mutual-exclusion element, so an
       arbitration in the synthesised sequencer would race two gates.
     - medium
     - A hand-drawn mutex in the core (cross-coupled NAND pair, metastability
       filter and grant inverters). The sequencer requests LE with DONE, act
       and RREAD, and the end of a read with CK low and the delayed act,
       holds the end request by its grant until CK rises, so no request is
       withdrawn before its grant (failure 4.21), and takes LE and the end
       of the cycle from the two grants.
     - The late-DONE benches' counts of LE pulses neither full nor absent as
       the CK high time is stepped in 2 ps across the point where DONE meets
       the CK fall (every corner, 0 allowed, outside CI as for E7); the
       sequencer bench's forced-DONE reads just before and just after the
       fall, its check that the two grants are never high together, and
       its check that no request falls before its grant.
   * - E9
     - The minimum CK high time depends on the mode and the supply, so a
       figure taken in fast mode at 1.08 V does not hold in low-power mode.
     - medium
     - The late-DONE bench runs in each mode at its lowest supply, 0 C, and
       prints the shortest CK high time at which DOUT takes the new word,
       with its margin to the specified clock. The datasheet gives one
       figure a mode.
     - late_done_fast and late_done_lp (min_high_ns, margin_ns).
   * - F1
     - The shipped model held tt figures at every corner, 37% short at ss.
     - medium
     - One figures file a corner from model_check's block runs, chosen by
       CORNER.
     - model_shipped_access and model_file_drift (failure 9.1).
