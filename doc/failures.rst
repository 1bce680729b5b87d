.. ============================================================================
.. failures.rst  design failures met, with cause and fix
.. ============================================================================

Design failures
===============

Each failure met while the macro was designed is kept here with its cause and
the fix. Figures are from schematic runs unless a line says otherwise.

1. Bitcell sizing
-----------------

1.1 Four times the minimum cell leaked over its share
   The cell budget asked for about four times the minimum area. At ff, 85 C and
   1.05 V such a cell leaks 6.2 nA, or 1.68 uA for the 272 cells of the array
   and replica, against a 1.0 uA share of the standby limit. A minimum cell
   already gave 190 mV nominal write margin at sf, 0 C, 0.95 V (137 mV worst of
   32). The cell was set to twice the minimum width at minimum length, which
   leaks 3.07 nA a cell (0.84 uA in all) and keeps every cell row met.

1.2 A longer channel did not raise the threshold
   In this kit the lv NMOS threshold falls as the length grows. A 0.15 um pass
   gate gave 45 mV more write margin but 17 mV less read SNM at fs and about 15%
   more leakage, so every length stays at the minimum.

2. Cell benches
---------------

2.1 Both bitlines low at the second flip
   The first write-margin sweep lowered BLB while BL was still returning, so
   both bitlines were partly low. A wrong breakpoint in the stimulus caused it.
   BLB now ramps down in a segment of its own.

2.2 SNM sweeps stopped on a parameter
   A ``.param`` is not a vector inside ``.control``, so the first butterfly deck
   stopped with "no such variable". The sweep source now runs from 0 to 1 and
   B-sources scale it by ``{vdd_lp}``.

3. Sequencer
------------

3.1 Synthesis folded the end-of-cycle order away
   Every enable contains ``act``, so logically PCHB equals ``act`` and the
   latch-hold term of SENSE is redundant. Yosys and ABC simplified both, and LE,
   SENSE and PCHB fell together. The enables now pass through hand-placed
   buffers, and SENSE and PCHB are built from the buffered outputs.

3.2 Runt reset when DONE arrives at the CK fall
   A DONE that rises just after CK falls removes the reset condition while the
   reset of ``act`` is under way. The term ``fin`` now holds itself until
   ``act`` has fallen.

3.3 DONE from a plain RC oscillates
   WLEN drops at DONE, so a DONE that follows WLEN would fall again and turn the
   word line back on. The replica bitline holds DONE high until precharge, which
   breaks the loop.

3.4 The cycle flag cleared itself in the register-level check
   With the cycle flag drawn as a kit flop with its reset pin on the fin
   loop, the Icarus check of the sequencer missed every access. The CK rise
   sets act while fin_start, high through the whole low phase, has not yet
   fallen, so in a zero-delay simulation the reset can win the race. In the
   transistor netlist the NOR of CK is a gate faster than the flop's clock to
   Q. The flag is again a plain register that synthesis maps, so the check
   orders the events as the netlist does.

3.5 A DONE at the CK fall gave a runt LE
   With LE taken from DONE and the read ended by the CK fall unless DONE had
   come, a DONE 0.25 ns to 0.35 ns after the fall (ss, 1.08 V, 0 C, CK high
   about 1.3 ns) raised LE to 0.955 V for 0.3 ns, and DOUT held neither the
   old word nor the new one. The two events now go to a hand-drawn mutex in
   the core (spice/mutex.sp), a cross-coupled NAND pair with a metastability
   filter, since the kit has no such cell. The sequencer requests the LE
   with DONE, act and RREAD and the end of the read with CK low and
   act_late, and takes LE and the read's end from the grants. A started LE
   then completes, or none starts.

3.6 The read end overran a short low phase
   The first late-DONE bench at ss, 1.08 V, 0 C gave CK low phases of
   2.5 ns and counted 10 LE pulses that were neither full nor absent, with
   no read left at neither word. Where the grant came just before the CK
   fall, LE rose about 1.2 ns after the fall and the read ended late, so
   DONE was still high at the next CK rise and fell only 1.3 ns to 1.5 ns
   into the next cycle. The next read's LE request was then granted at once
   and gave a pulse of up to 0.2 ns. The bench's low phases are now 5 ns in
   fast mode, that of the specified clock, and 7 ns in low-power mode, and
   it reads 0 runt pulses at ss. A clock whose low phase is shorter than the
   slowest read end can still give this pulse.

4. Macro
--------

4.1 No operating point for the whole macro
   With 256 cells, the replica and the sense and output latches, ngspice found
   no operating point in five minutes (gmin and source stepping both failed).
   The macro benches now start from 0 V with ``uic`` and ramp the supply in
   2 ns, so every latch powers up to a level of its own, and the first CK edge
   with CSN high resets the sequencer.

4.2 Floating dummy drains
   The dummy NAND2 inputs that load the replica predecoder lines first had
   floating drains. They are now tied to their own rail.

4.3 Control buffers driven backwards
   The line buffers of the core were first connected as if their input came
   first. The kit's buffers list X before A, so each buffer drove the sequencer's
   output, and PCHB, WLEN and SENSE settled near mid-rail while a word line
   stayed on. The instances now follow the kit's port order.

4.4 Timestep too small in the power-up ramp
   With a 2 ns supply ramp, the macro decks stopped near 1.2 ns with "timestep
   too small" at the sequencer's inverter of DONE, at 1.0 V and in mismatch
   samples at 1.08 V. A 0.2 ns ramp and a 1 pA/V shunt on every node
   (``rshunt``) carry the run through power-up.

4.5 Active power over the limit
   The first active run gave 274.8 uW at typical, 1.2 V, 27 C against 250 uW.
   The replica word lines fired in writes too, discharging RBL, DONE and two
   row-sized word lines for nothing. The inverted WREN now takes the place of
   an address bit in both replica predecoders, and the precharge pull-ups went
   from 1.0 um to 0.7 um. The same run then gave 243.4 uW.

4.6 Bitline split measured as a differential vector
   ngspice's ``meas ... find v(a,b)`` does not accept a differential node pair in
   a control block, so the first sense runs gave no split. The difference is
   now formed with ``let`` and measured as a plain vector.

4.7 The array read gt and lt as redirections
   The first whole-macro run at typical ended with "ambiguous output redirect",
   since ngspice takes > and < in a control line as redirections. Its measures
   were evaluated by hand and gave 0 bit errors. The error sums now use gt and lt.

4.8 Timestep too small at the inverter of DONE
   In the first CI run the fast-mode pattern stopped at ss and sf, and the
   low-power pattern at ss, ff and fs, each with "timestep too small" at the
   sequencer's inverter of DONE, near a DONE edge or a CK fall. The cause was
   the decks' own ``trtol=20``, a truncation-error factor about three times
   the simulator's default, which let the step grow across the DONE edge
   until Newton could not follow it. Every deck now keeps trtol at its
   default, and in the `signoff run` of section 2 of the README every
   whole-macro run reached its end with 0 bit errors at all five corners.

4.9 Low-power read of word 15 returned 0x0000 at typical
   In the first CI run, macro_lp at tt read word 15 as 0x0000 where 0x5555 was
   written, which gave 16 bit errors. The column 0 cell of word 15 flipped
   within one 0.3 ns step during the write of word 3, while WL15 stayed below
   1 mV, so no device of the circuit wrote it. The step was the fault, for the
   same cause as 4.8. With trtol at its default and the pin edges of 4.10,
   macro_lp reads every word right at every corner (sections 2 and 3 of the
   README).

4.10 Pin edges rounded away after 1 us
   The deck writer printed PWL times with four significant digits. Past 1 us
   the 80 ps pin edges rounded to zero or to a step back in time, and ngspice
   warned that the CK source had non-increasing time points. The review of
   the first circuit (finding D1) ran macro_lp with trtol at its default but
   the rounded edges, and it gave 202 bit errors from the cycle where the
   edges became steps. Times are now printed with seven
   digits, and a test reads every PWL source of every committed deck and
   requires increasing times.

4.11 The trapezoidal rule read every stage late
   The trapezoidal rule at reltol=1e-3 cut the Newton iterations of the
   whole-macro runs by 28%, but the access read at ss, 85 C came out at
   3.554 ns against 3.323 ns for the reference run at reltol=1e-4 (gear),
   with every stage from CK to DOUT 6% to 12% slower. At reltol=1e-4 the
   trapezoidal rule gave 3.320 ns, so the error is the integration at the
   looser tolerance and not the circuit. Gear integration is kept, and decks
   that time edges run at reltol=1e-4.

4.12 Active power of the extracted slice
   With the drawn column in all 16 places of the macro, the active bench at
   tt gave 379.5 uW against 250 uW, and DONE to SAE at ss grew from 0.16 ns
   to 0.43 ns. The first drawing spread the periphery over 21 um against the
   cell's 4.94 um, so each sense-amp node carried 8 fF to 13 fF of wire and
   WREN 11 fF in every column, all switched in every cycle. The compact
   drawing of 5.5 keeps the latch nodes, ISO, SAEB and WREN at 4 fF to 5 fF
   each, and the third drawing of failure 5.6 brings the macro within the
   limit with the extracted slice in every column.

4.13 Offsets at the mean bitline level never switched
   The first take of the common mode for the offset sweep held the mean of
   both bitlines of all 16 columns at sense enable, 589 mV at tt and 0.95 V.
   There both latch nodes start near the NMOS threshold, the PMOS of the
   latch barely conduct, and no amp changed its decision within 60 mV, so
   offsets.py stopped. The amps never decide there: a split as small as an
   offset arrives with both bitlines near the undischarged level. The sweep
   now sits 30 mV below the mean level of the undischarged bitlines at the
   read's own sense enable.

4.14 Timestep too small in an instrumented copy of the active deck
   A hand run of the active deck with the compact slice in all 16 columns gave
   285.8 uW, but its core still carried the wire estimate on every data
   bitline beside the extracted wiring, so the figure counts about 12 fF a
   bitline twice. A copy with the estimates taken out stopped at the first CK
   rise, 4.09 ns, with "timestep too small" at the sequencer's inverter of the
   cycle flag (xctrl.n59). Its waveforms point at the instrumentation. That
   copy fed the blocks through eight 0 V ammeters to split the array current,
   and from about 1 ns on its step stayed at 2.5 ps to 20 ps while the saved
   sequencer nodes and the flag's flip-flop were at rest, so it crawled for 12
   minutes to the first CK edge and failed there. The same deck without the
   ammeters, as `signoff sim` writes it, ran past that edge with steps up to 1
   ns and finished in 3.8 minutes (256.9 uW). The supply split by ammeters is
   no longer used for the extracted slice. The uninstrumented macro_fast deck
   later stopped at the same node at power-up (4.15).

4.15 Timestep too small as the cycle flag cleared at power-up
   In the sign-off run with the extracted slice, macro_fast at ff, 85 C
   stopped at 0.224 ns, just after the 0.2 ns supply ramp, with "timestep too
   small" at the inverter of the cycle flag (xctrl.n59). Its waveforms show
   the flag's flip-flop powering up half set and being cleared by its own
   reset loop: act was falling through 0.32 V, reset_n rising through 0.90 V
   and fin falling when the step collapsed. The same deck passed power-up with
   a 1 ps print step instead of 20 ps, which makes ngspice's first step 0.1 ps
   instead of 2 ps, and also with a 0.1 ns or 0.4 ns ramp (hand runs to 1.5
   ns). With the 1 ps print step in every pattern deck, macro_fast gave 0 bit
   errors at all five corners, but macro_lp at sf, which had passed with 20
   ps, stopped at 0.775 ns at the same node. Its waveforms show the same slow
   clearing at 0.95 V: act fell from 0.49 V to 0.03 V over 0.25 ns while
   reset_n rose through the middle of the supply, and a copy that saved more
   nodes passed that point. The cause is the half-set flag at power-up, whose
   clearing drifts through mid-supply for a few hundred picoseconds, and the
   first step only moves where ngspice gives up. The decks keep the 20 ps
   print step, whose runs are known at every corner, and rw_fast at ff stays
   open in signoff/pending until the flag comes up in a defined state, for
   example a flag that the reset loop clears in one sharp edge.

   Fix: the hold of the clear (the o21ai's B1) now takes act through a delay
   gate, act_late, so the reset stays asserted until the flop has fully
   cleared instead of letting go as act passes mid-supply. A hand run of the
   macro_fast deck at ff to 3 ns, written by `signoff sim` with the new
   sequencer, shows the flag powering up at 0.52 V at the end of the ramp,
   reset_n held at 0 V while act falls to 4 mV by 0.29 ns, and reset_n rising
   at about 0.4 ns with act at 0 V. The whole deck then ran through with 0 bit
   errors at ff (15.6 minutes), and macro_lp at sf with 0 bit errors (18.7
   minutes), both with the 20 ps print step.

4.16 Row drivers leaked in standby
   The standby bench gave 1.877 uA at ff, 85 C and 1.05 V, of which the 16
   row drivers took 0.47 uA. With the word line low, the driver's first and
   last PMOS (XP1, XP3) and its middle NMOS (XN2) are off, as is the output
   PMOS of every predecoder line. At the minimum length the lv PMOS leaks
   3.5 nA per um there against 1.6 nA for the NMOS, and XP3 alone is 7.7 um
   wide. Every off PMOS at 0.18 um was tried first, in hand runs of a row
   path (two predecoders, one driver, a row of 16 cells and the other
   drivers' inputs). WLEN to word line grew by 97 ps at ss, 0 C, and a row
   path took 11 fJ more at tt, about 1.5 uW of active power once the replica
   lines are counted. A second try, with XP3 at 0.16 um and XP1 and the
   predecoders' output PMOS at 0.15 um, gave 1.582 uA in the standby bench,
   but read access at ss grew by 53 ps, nearly all of it from WLEN to the
   word line, a stage already 50 ps over its budget. XP1 and the
   predecoders took about 30 ps of that for about 80 nA.

   Fix: only XP3 is longer, 0.18 um by 7.0 um (was 0.13 um by 7.7 um). XN2
   stays at the minimum, since a longer lv NMOS leaks more (1.2). The
   standby bench gives 1.618 uA, of which the 272 cells of the array and
   replica take 0.837 uA, and read access at ss is 2.537 ns (WLEN to word
   line 0.573 ns against 0.550 ns before). A read takes 3.111 pJ and a write
   1.566 pJ against 3.102 pJ and 1.557 pJ before, about 0.9 uW at 100 MHz.
   The active bench prints 237.29 uW against 235.52 uW, since its average
   ended at the last time point before the window's end, which moves with
   any change to the circuit (4.17).

4.17 Active power averaged over a short window
   The active deck took its supply currents with ``meas avg`` from 34 ns to
   134 ns. ngspice ends such an average at the last time point at or before
   the window's end, 132.77 ns in one run, and divides by the span it
   covered, so the quiet end of the last write cycle was left out.
   ``meas integ`` interpolates at both ends, so the decks now integrate each
   supply current over the window and divide the charge by the window's
   length. With the extracted column at tt, the same circuit gave 235.5 uW
   with the average and 233.0 uW with the charge (`signoff sim` of the
   active bench, one run each). The standby deck, written by the same
   function, changed with it.

4.18 Output latch driven from both nodes drew more than the fight it replaced
   The set stacks of the output latch overpowered a 0.4 um keeper PMOS in
   every read. In the first fix the keeper became a pair of AOI21 gates, and
   DOUT's pull-down was driven from HOLD through a NOR with OEN, so that each
   latch node drove one device of the output stage. A trial deck of one
   driver into 20 fF (ss, 1.08 V, 0 C, ideal Q, QB and LE) gave 32.2 fJ a
   toggling read against 25.6 fJ for the old latch, and DOUT rose 155 ps
   later. Each output device was then turned off through the node that the
   keeper lifts, which is the slow one, so the pull-up and pull-down
   conducted together through most of each edge. The output stage stays a
   tri-state inverter of HOLDB, and HOLD carries a copy of its gates instead.
   The same deck then gave 23.7 fJ, with DOUT rising 17 ps later and falling
   112 ps later than with the old latch, because HOLDB now rises through a
   stack of two PMOS.

4.19 The late-DONE deck timed DONE late at reltol=1e-3
   The late-DONE decks run at reltol=1e-3 with the default abstol and vntol.
   A hand run of late_done_fast's first sweep at ss, 1.08 V, 0 C with
   reltol=1e-4 (the deck that `signoff sim` wrote, otherwise unchanged)
   counted the same 0 reads at neither word and 0 runt LE pulses, and every
   CK crossing agreed within 1 ps. DONE, however, rose 55 ps to 68 ps
   earlier in every read, so the reference already loaded the new word at a
   CK high time of 1.7 ns, which the deck's own run reached only at 1.732 ns.
   The counts are level figures and agree, but the deck's minimum CK high
   time (min_high_ns) reads about 2% to 4% long at these options, so the
   datasheet's figure must come from a run at reltol=1e-4.

4.20 Timestep too small at the power-up of macro_lp at fs
   In the CI run of commit 526403b, macro_lp at fs (0.95 V, 85 C) stopped at
   0.487 ns with "timestep too small" at xctrl.n63, the inverter of act,
   and pattern2_lp at fs stopped at the same point. A copy of the deck cut
   to 2 ns, with act, its inverter, the flag's reset, the mutex's requests
   and grants and the supply saved, showed the flag powering up at 0.50 V
   with its inverter at 0.50 V, the reset then clearing it in one edge from
   0.33 ns to 0.6 ns, and the stop on the steep rise of the inverter while
   act fell through 0.18 V. The circuit did what it should. With a 20 ps
   step bound the same deck ran through, and with the default abstol and
   vntol at the deck's reltol=1e-3 and 2 ns bound it ran through as well,
   as design review E1 had found for another stop on the same inverter.

   Fix: the decks that judge levels (whole-macro, pattern, power-up,
   active and standby) run at reltol=1e-3 with the default abstol and
   vntol, no longer 1e-10 and 1e-5.

4.21 Timestep too small on the flag's inverter in late_done_lp
   After the change of 4.20, hand runs of late_done_lp at all five corners
   (commit c39f225, which already ran at reltol=1e-3 with the default abstol
   and vntol) stopped with "timestep too small" on xctrl.n63, the inverter
   of act, at tt during power-up (0.864 ns) and at ss at 486 ns, inside the
   sweep. ff, sf and fs ran through with 0 reads at neither word and 0 runt
   LE pulses.

   A copy of the tt deck, run to its stop with the flag, its reset, the
   mutex's requests and grants, WLEN and PCHB saved, showed the flag
   powering up at 0.52 V and clearing by 0.7 ns as it should. The end
   request rose to 0.99 V at 0.6 ns while both requests had ramped up part
   way with the supply, and the end grant came only at about 0.8 ns, after
   act_late had fallen and taken the request down with it. The mutex thus
   granted a request that had already been withdrawn, which its protocol
   does not allow: a request must be held until its grant has come. The
   stop came at 0.864 ns, with that grant at 0.88 V and still rising. Whether
   the grant causes the stop is not yet shown, and the ss stop in the sweep
   has not been looked at.

   Fix: only a read asks the mutex to end its cycle, as a write ends at the
   CK fall by its own term of the flag's clear. The end request is raised
   by act_late and RREAD in the low phase and is then held by its own grant
   until CK rises (END_REQUEST = ~CK & (act_late & RREAD | END_GRANT)), so
   a request the mutex has taken is never withdrawn before its grant. The
   sequencer bench fails any request withdrawn before its grant. With the
   change, a copy of the tt deck run to 45 ns showed the flag powering up
   at 0.52 V and falling to 0 V by 0.8 ns through the write term of its
   clear, with no request and no grant during the ramp, and a late DONE
   read at 39.3 ns passing the mutex from LE to the held end request as
   intended. late_done_lp at tt then ran through (0 reads at neither word,
   0 runt LE pulses, least CK high time 2.222 ns; signoff sim, uncommitted
   change on 6d97930).

   The CI run of commit 6d97930 had meanwhile stopped macro_lp at ss at
   2.607 us on the same inverter, and late_done_lp at tt and ss as above. A
   copy of the macro_lp deck with the flag, its clear and the mutex's nodes
   saved stopped at the same time, on the DONE edge of a read: DONE was
   rising through 0.88 V after a 110 ps step, act had sagged to 0.947 V and
   its inverter's output had dipped to -13 mV, and no request or grant had
   moved. A copy of the ss late_done_lp deck that saved other nodes ran past
   486 ns without a stop, so even the list of saved nodes moves these
   stops. With the change, macro_lp at ss read 0 bits wrong and late_done_lp
   at ss gave 0 reads at neither word and 0 runt LE pulses (least CK high
   time 2.972 ns). The change removes the withdrawn request at power-up;
   that it also removes the DONE-edge stop is not shown, because that stop
   came with no request or grant moving and any change to the netlist moves
   the simulator's steps.

4.22 KLU stopped the level decks on the flag's inverter
   The change of 4.21 did not end the stops. ``make patterns`` on commit
   1368abf ran eight of its ten decks through with 0 bits wrong, but
   pattern2_fast at ss stopped at 175.82 ns and pattern2_lp at ss at
   2107.07 ns, both with "timestep too small" on xctrl.n63, the inverter of
   act. A copy of the fast deck stopped at the same time, on the DONE edge
   of a read: DONE rose from 0.06 V to 0.99 V over 0.23 ns in steps of 40 ps
   to 70 ps, the word-line gate's output fell through 0.47 V from a 32 mV
   overshoot above the supply, and act sagged to 1.076 V and its inverter's
   output dipped to -17 mV. No request or grant moved, and no node of the
   circuit did anything its design does not intend. The stop is the
   simulator's: its Newton iterations could not settle that node at any
   step down to 2.5e-21 s, which a matrix of capacitances at such a step
   should allow.

   The level decks ran at reltol=1e-3 with KLU, ngspice's other matrix
   solver. KLU reuses a pivot order from one factorization to the next and
   has no absolute pivot tolerance, where Sparse checks its pivots as it
   factors (the missing tolerance and the singular-matrix warnings it gave
   ngspice are discussed in SuiteSparse issue 301, "Addition of Absolute
   Pivot Tolerance for ngspice"). Whether that is what stops these decks is
   not shown. What was run: the copy of pattern2_fast at ss, with the same
   saved nodes and only Sparse in place of KLU, ran through with 0 bits
   wrong in 23.6 minutes, against 22.7 to 25.4 minutes for the KLU runs of
   the other corners sharing the machine; and a copy of the late_done_lp
   deck of 6d97930 at tt, which KLU had stopped at 0.864 ns, ran through
   with Sparse in 26.5 minutes.

   A copy of pattern2_lp at ss, which KLU had stopped at 2107.07 ns, ran
   through with Sparse with 0 bits wrong (34.8 minutes, twelve simulations
   sharing eight cores), as did a copy of pattern2_fast at tt (0 bits wrong,
   28.5 minutes, against 25.4 minutes for its KLU run). ``make patterns`` on
   commit 3560497, with Sparse, then ran all ten decks through with 0 bits
   wrong in 34.3 to 39.7 minutes, against 22.7 to 26.2 minutes for the eight
   KLU runs of 1368abf that finished; the Sparse runs shared the machine
   with one or two more simulations for most of their time, so Sparse costs
   these decks up to about a third more time.

   Fix: the decks that judge levels (whole-macro, pattern, late-DONE,
   power-up, active and standby) factor with Sparse. The timing decks run at
   reltol=1e-4 with KLU, where no stop has been met, and are unchanged.

4.23 Sparse stopped the late-DONE decks at power-up
   Sparse did not end the stops either. In the CI run of commit e8963ee,
   late_done_fast at sf stopped at 0.399 ns and late_done_lp at tt at
   0.882 ns, both during the power-up ramp and both with "timestep too
   small" on xctrl.n63, the inverter of act. A copy of the sf deck with the
   flag's nodes saved stopped at the same time. At the end of the 0.2 ns
   ramp to 1.08 V the flag had powered up at 0.61 V and its inverter's
   output at 0.62 V, so the inverter sat at its switching point, with the
   flag's reset, fin_start and the rest of the sequencer between 0.25 V and
   0.7 V. The reset then pulled act down, from 0.59 V at 0.305 ns to 0.26 V
   at 0.399 ns in steps of 30 ps to 35 ps, and the inverter's output rose
   steeply through 0.8 V as act fell, where the run stopped, the stop of
   failure 4.20. The whole-macro decks ran through at every corner in the
   same run, with 0 bits wrong.

   The cause is the flag itself, which still powers up half set (design
   review E1): its inverter passes through its full gain while the reset
   clears it, and neither solver gets the step through that edge every
   time. No fix has been made. The next step is a flag that powers up
   defined, so that no node of the sequencer starts at its switching point.

4.24 Ten Newton iterations a time point
   The stop of 4.22 is ngspice's iteration limit. A copy of pattern2_fast at
   ss (commit 1368abf, KLU, reltol=1e-3), run to 200 ns, stopped again at
   175.817 ns with the default transient limit of 10 iterations a time
   point (itl4), and ran through with ``itl4=50`` and nothing else changed
   (6.4 and 5.7 minutes). When a point fails to converge within the limit,
   ngspice cuts the step by eight and drops to first order; on the DONE
   edge each shorter step failed again, down to 2.5e-21 s. The limit
   changes no convergence test, so every point accepted is accepted as
   before. itl4=50 did not end the power-up stops of 4.23, which stopped at
   the same times with KLU and with Sparse, with and without it: those come
   from the flag (4.25).

   Fix: the decks that judge levels factor with KLU again, at
   ``itl4=50``, since Sparse stopped as KLU did (4.23). The time that
   Sparse was thought to cost (4.22) was not borne out (7.5).

4.25 The flag powered up half set and was cleared by its own half-on reset
   The stops of 4.23 at power-up were deterministic: copies of late_done_fast
   at sf and late_done_lp at tt (commit e8963ee) stopped at 0.399 ns and
   0.882 ns with either solver and with itl4=50, and ran through at
   reltol=1e-4, so the options only moved the point. What they share is the
   clear: the flag's latch powered up at mid-supply, and its reset came from
   the flag's own loop (act_late gates the reset gate), so the reset gate
   was itself half on and pulled act through the inverter's full gain over
   0.1 ns to 0.2 ns.

   Fix: a power-up hold (spice/power_up_hold.sp) in the macro, on the
   logic's supply: a long PMOS charges a 1 um by 1 um NMOS gate capacitor,
   and three inverters give HOLD, high from the start of a ramp until about
   0.6 ns (ff, 1.32 V, 0 C) to 1.6 ns (ss, 0.95 V) after it. The flag's
   reset pin takes NOR2B(HOLD, reset_n), so HOLD clears the flag through a
   gate that is fully on, whatever the loop's state. The flag still reaches
   0.5 V to 0.6 V during the 0.2 ns ramp, and HOLD then clears it to 0 V by
   0.33 ns at sf, 1.08 V and by 0.55 ns at tt, 0.95 V, in the decks that
   stopped (both ran through their power-up). After the ramp no device of
   the hold conducts. A ramp slower than the hold's RC lets PG follow the
   supply and HOLD stays low; the flag then powers up as the kit's flop does
   and its own loop clears it, which the sequencer bench's reset test runs
   with HOLD low.

4.26 pattern2_lp at ss stopped on a DONE edge with KLU at itl4=50
   ``make patterns`` on the power-up hold and KLU at itl4=50 read 0 bits
   wrong in nine runs, but pattern2_lp at ss (0.95 V, 0 C) stopped at
   2207.08 ns with "timestep too small" on xctrl.n64, the inverter of act
   (n63 before the hold's gate was added to the netlist). A copy with the
   sequencer's nodes saved stopped at the same time (29 minutes alone). It
   is a read at 0.95 V: WLEN is high, DONE rises from 0.08 V to 0.88 V over
   0.42 ns in steps of 90 ps to 117 ps, and as the word-line gate's output
   and the LE request's AND3 begin to switch, the gate-drain coupling of
   their input devices pulls the low nodes below VSS: n64 to -13 mV, the LE
   request to -43 mV and column 0's SAE to -44 mV. act sags to 0.947 V. The
   next step did not converge and the cut steps failed down to 2.5e-21 s.
   Nothing in the circuit does what its design does not intend; the
   waveforms show the same event as the KLU stop of 4.22, a node held at
   VSS kicked below it on a slow DONE edge.

   Not mended. The whole-macro decks of CI (macro_lp at ss among them) ran
   through at the same options in the CI run of 7307ebd, each with 0 bits
   wrong (README, section 4). A stronger driver of n64 or a load on it would
   change the kick, but not the simulator's behaviour at such an edge, and
   was not tried. A copy of the deck of fa4e80b with ``itl4=200`` in place
   of 50, and nothing else changed, ran through with 0 bits wrong (hand run,
   77 minutes, at the lowest scheduling priority beside CI). Fix: the level
   decks allow 200 iterations since commit f7fd8c0; ``make patterns`` on
   7d344c6 read 0 bits wrong in all ten runs, pattern2_lp at ss in 58.2
   minutes (doc/patterns.rst).

4.27 late_done_lp at ss stopped while the mutex was metastable
   In the CI run of commit 7307ebd, late_done_lp at ss (0.95 V, 0 C) ran its
   coarse sweep through, and its fine sweep stopped at 396.5 ns with
   "timestep too small" on xdut.power_hold, the hold's output. The deck
   still printed counts of 0 and a least CK high time of 2.972 ns from the
   part it had run, which the sign-off does not take as a result. A hand
   copy of fa4e80b's deck with the sequencer's and the mutex's nodes saved
   stopped at the same time. The hold's output is not the cause: it sat at
   VSS throughout. The read of that cycle is the one the 2 ps sweep is made
   to find. DONE rose through half supply at 394.58 ns and the CK fall
   came at 394.78 ns; the LE request (the AND3 of DONE, act and RREAD) rose
   through half supply at 394.95 ns and the end request at 394.92 ns, 25 ps
   apart. The mutex's cross-coupled pair went to its metastable point,
   both nodes near 0.46 V, the filter held both grants low, and the pair
   separated from 11 mV at 395.18 ns to 61 mV at 396.09 ns, a time constant
   of about 0.52 ns. The steps had grown from 40 ps to 270 ps over that
   slow divergence when a step failed, and every cut step failed down to
   6e-22 s.

   So the circuit did what its design intends (no grant while the pair is
   undecided), and the simulator could not follow the pair's slow
   divergence. The time constant is itself a finding: at 0.95 V, ss and
   0 C the metastable point, 0.46 V, is about at the NMOS threshold, so the
   pair regenerates slowly, and from a 1 uV imbalance it would need 7 ns to
   8 ns to reach a rail, about the 7 ns low phase of this bench's cycles,
   though far less than the 25 ns low phase at 20 MHz. A hand run of the
   mutex alone (spice/mutex.sp, both requests ramped in 0.1 ns, the second
   delayed by 10 ps down to 0.3 fs, 5 fF on each grant, reltol=1e-4; the
   deck was not kept), at each corner's own temperature, gives the grant's
   added delay per decade of that delay, and so the time constant (delay
   per decade over ln 10): about 0.60 ns at ss, 0.95 V, 0 C, against
   0.15 ns at ss, 1.08 V and at sf, 0.95 V, 0.10 ns at fs, 0.95 V and at
   tt, 1.0 V, and 0.04 ns at tt, 1.2 V and ff, 1.05 V. With the second
   request 10 ps late the grant came 0.83 ns after the first request at ss,
   0.95 V. A copy of the deck of fa4e80b with ``itl4=200`` in place of 50,
   and nothing else changed, ran through: 0 reads at neither word, 0 runt LE pulses and a
   least CK high time of 2.976 ns (hand run, 131 minutes, most of it at the
   lowest scheduling priority beside other runs). Fix: the level decks
   allow 200 iterations since commit f7fd8c0, and ``make late-done`` on its
   decks ran late_done_lp at ss through with the same figures in 69.3
   minutes. The late-DONE rows stay out of the CI configuration for its
   time (signoff/pending, late_done_rows; 7.7).

4.28 At 200 MHz the back-to-back reads did not close in the low phase
   macro_200mhz at ss, 1.08 V, 0 C read 64 bits wrong in the CI runs of
   commits 7307ebd and fa4e80b: reads 52, 55, 58 and 61 of the pattern left
   DOUT at the previous word. A hand copy of fa4e80b's deck with the
   sequencer's nodes saved read the same 64 bits. In those four cycles no
   read took place: act stayed low at the CK rise, because the flag's reset
   pin (flag_reset_n) had risen through half supply only 0.13 ns before it.

   The last 16 accesses of the pattern are reads back to back, with a
   2.5 ns low phase. After a read, DONE falls only when the replica
   bitline is precharged again, and in back-to-back reads that comes after
   the next CK rise: 0.46 ns, then 0.58 ns and 0.71 ns after it in the
   cycles of 254 ns to 264 ns. The word line waits for DONE to fall
   (WLEN is act and not DONE in a read), so each read starts later, its
   DONE, LE grant and end come later, and its precharge starts later
   again. From the LE grant of the read that starts at 259.05 ns (at
   261.40 ns, 0.15 ns before the CK fall) to the release of the flag's
   reset takes 2.52 ns: LE (0.33 ns), le_delay (0.47 ns), fin_start and
   fin_gate (0.31 ns), flag_clear (0.14 ns), the flop's reset to act
   (0.42 ns), act_delay (0.58 ns), fin_gate (0.09 ns) and flag_clear again
   (0.18 ns). By the third or fourth read of a run the release comes too
   close to the rise and the read does not start; after the lost cycle the
   chain starts over. Writes end at the CK fall and release the reset
   0.91 ns before the next rise.

   A hand run of the deck before the power-up hold (0 bits wrong, as in the
   CI run of e8963ee) shows the same late DONE, settling at 0.62 ns after
   the rise with the release 0.38 ns before the next one; the hold's gate,
   flag_clear, in the chain twice, took that margin. The same run also shows
   that the stale DONE raises an LE request early in the next read (at
   0.59 ns, with a grant at 0.88 ns), before the amps have fired; the output
   latch loads only once an amp's Q or QB has risen, so it kept its word, but
   the request is one the design does not intend.

   A hand run of macro_200mhz with the short delay cell
   (sg13g2_dlygate4sd1_1) as act_delay in place of sg13g2_dlygate4sd3_1, not
   adopted, released the reset about 0.25 ns sooner and still read 48 bits
   wrong: three reads lost, as the late DONE still builds up from cycle to
   cycle. Not mended. Fast mode is specified at 100 MHz, whose 5 ns low
   phase leaves room for the precharge, and only the stretch row runs at
   200 MHz. The fix is in the replica's
   precharge: DONE must fall within the low phase, or the next read's word
   line and LE request must not take a DONE left from the read before.

   Two hand runs of ``signoff sim`` at ss, 1.08 V on uncommitted copies of
   commit 9bd208a, each with one PMOS pull-up added on RBL beside the
   replica's precharge (gate on PCHB, L = 0.13 um, W = 1.4 um and 2.8 um),
   read 0 bits wrong at 200 MHz (macro_200mhz, 38 minutes each, with no
   other simulation on the machine but each other and two access runs). The access deck at ss,
   1.08 V, 0 C on the same copies gave 3.148 ns and 3.151 ns, against
   3.144 ns, as the pull-up's junction adds to RBL. Not adopted yet: the
   change moves DONE and with it every split, the active power and the
   timed model's parameters, so it needs a whole sign-off run, which did
   not fit in the time left.

4.29 The late-DONE decks' second run stored every node
   The late-DONE decks named their saved nodes with a save command in the
   control block. After reset the second run (the 2 ps sweep) no longer
   held that list and stored every node of the macro: the hand copy of
   late_done_lp at ss of 4.27 wrote a raw file of 470 MB for 4,351 points.
   The figures were not affected, since every measure reads a node that is
   stored either way. Fix: the saved nodes are .save cards of the deck,
   which hold for both runs. The seven hand runs of README section 3 with
   this change (and itl4=200) gave the same figures and about the same run
   times as before.

5. Column slice layout
----------------------

5.1 The drawn cell was not found
   The first GDS named its top cell column_slice, but the sign-off looks up a
   drawn cell by its schematic's subcircuit name. The top cell is column.

5.2 LVS found no bitcell subcircuit
   The column schematic alone holds no leaf cells, so LVS could not expand
   it. The slice's configuration lists the bitcell, precharge, write driver
   and sense amp schematics beside it.

5.3 First DRC errors
   Act.c (32): the cell's diffusion narrowed only 0.19 um past the pull-down
   gate, and the step moved to 0.23 um. pSD.b, pSD.c and pSD.k (14): the
   array-end substrate tie's implant sat too close to the cells', the end
   PMOS too close to the implant edge, and the shortened tie's implant was
   under its minimum area. The tie was shortened and lengthened outward, and
   the implant runs 0.08 um past the array. M3.d (3): Metal3 tracks with one
   via were under the minimum area, and are at least 0.75 um long.

5.4 A 1 read as a 0 at ss through the extracted slice
   slice_rw at ss missed a 1 on DOUT, because Q reached only 0.79 V before LE
   closed. The first periphery loaded Q with 17 fF of wire and each latch node
   with 18 fF to 19 fF. The Metal4 lines were moved to the middle of what
   they join and the output inverters beside their latch halves.

5.5 Wide periphery
   The first drawing spread the periphery over 21 um, which gave the active
   power of failure 4.12. The compact drawing splits the sense amp into a gate
   block and a latch block with facing NMOS and PMOS rows, shares Metal3
   tracks, and gives Metal4 only to nets that join blocks. It is 12.5 um wide,
   and its wiring fell from 145.7 fF to 89.3 fF over the slice. Moving the
   first channel track closer to the rows broke M2.d (16) on short Metal2
   drops, which were lengthened back over their devices. A wider track pitch
   and a reversed gate block were tried and dropped, because each raised the
   latch nodes, BLB or ISO.

5.6 Active power over the limit with the compact slice in the macro
   With the compact slice extracted in all 16 columns and the wire estimates
   of the data bitlines taken out, the active bench at tt gave 256.9 uW
   against 250 uW (3.39 pJ a read and 1.75 pJ a write, against 2.79 pJ and
   1.38 pJ with the column schematic). The sense amp's switching nets (latch
   nodes, ISO, SAEB, TAIL, SAE and WRENB) carried 24.6 fF of wire in each
   column, every one switched in every read. The slice was redrawn: facing
   terminals of one net join on Metal1, TAIL rises on Metal2 beside the latch
   sources, ISO reaches the isolation gates from the far side of their row,
   and the first channel track sits 0.1 um nearer its row. Those nets fell to
   15.5 fF, BL and BLB to 11.13 fF each and the slice's wiring from 89.0 fF to
   77.6 fF, and the active bench gave 235.9 uW (3.10 pJ a read, 1.56 pJ a
   write). The rest of the wire is the edge and side capacitance of the device
   drawing itself, which only a new device drawing (shared diffusion) would
   cut.

6. Rule check
-------------

6.1 Two wide lines facing each other passed
   The first wide-metal measurement skipped the space between two lines that
   were both wide, because the check shielded each edge pair. Shielding is
   off, and a test case holds two wide Metal2 lines 0.23 um apart.

7. Run time
-----------

A whole-macro run needs about 54,000 Newton iterations in fast mode and
58,000 in low-power mode at the decks' tolerances, and one iteration of the
whole macro costs 25 ms to 32 ms, nearly all of it in the PSP model of about
3,700 transistors. The 12 minute budget would need half the iterations. The
steps are set by the edges of the 64 accesses, each with about ten switching
events, which the pattern requires. Three changes of step control and
integration were tried, each against the decks' own figures.

7.1 Trapezoidal rule
   It cut the iterations of the whole-macro runs by 28% but read every stage
   late at reltol=1e-3 (failure 4.11). Not adopted.

7.2 Gear order 3
   ``.option maxord=3`` on the active deck at tt (hand run of this commit's
   deck, extracted slice) gave the same 8,836 iterations, 1,997 timepoints
   (442 rejected) and 235.934 uW as the default order, in 4.7 minutes with
   ten runs sharing eight cores. The option left the step sequence
   unchanged. Not adopted.

7.3 Step bound of 10 ns in idle phases
   macro_lp at tt with a 10 ns bound instead of 2 ns (hand run of this
   commit's deck, extracted slice) read with 0 bit errors in 47,300
   iterations, against 58,146 for the 2 ns bound on the schematic column.
   It took 24.9 minutes with ten runs sharing eight cores, still twice the
   budget, and its edges were not compared with the reference, so the decks
   keep the 2 ns bound.

7.4 The offset sweep as a second circuit
   The sense decks simulated the macro and the 128 amps of the offset sweep
   as one circuit, so each time point of either evaluated both, about 5,400
   transistors. Without the amps the same deck took 3.7 minutes and 1,300
   time points, with five to seven simulations sharing the machine, against
   10.9 minutes and 2,256 time points with them in the CI run of commit
   e8963ee (sense_fast at tt, sample 1). The decks now run the
   macro, then reload themselves with the amps in its place (README,
   section 3). Adopted: the figures are those of the single circuit, and a
   sense sample takes about 40% less time. It is still above the 4 minute
   budget.

7.5 KLU in place of Sparse
   The comparisons of 4.22 that gave Sparse up to a third more time had the
   Sparse runs sharing the machine with more simulations than the KLU runs.
   In a first CI run of commit 46c6f0d, with KLU at itl4=50 and a ninth
   simulation on the machine for most of the time, the five macro_fast runs
   took 31.9 to 35.3 minutes, against 26.8 to 29.7 minutes with Sparse in the
   CI run of e8963ee. That run was stopped when it showed that CI would again
   take more than 120 minutes. The iteration limit itself costs nothing
   where no point needs more than 10 iterations: the active deck at tt ran
   9,612 iterations over 2,021 time points in 505 s with itl4=10 and 505 s
   with itl4=50, side by side (226.391 uW both). Not a speed-up; KLU stays
   for the reason of 4.24.

7.6 Twenty-two simulations on eight cores
   ``make patterns`` and ``make late-done`` each started all of their runs at
   once, and run together with itl4=200 they put 22 simulations on eight
   cores: every run reached signoff's 60-minute time-out and the batch was
   lost. Cause: the targets had no limit on the runs at once. Fix: both
   targets now start at most ``JOBS`` runs at once (8 unless set), each run
   in its own folder.

7.7 The late-DONE rows at every corner do not fit in CI
   The four late-DONE rows were rows of the CI configuration three times.
   At every corner, the CI run of commit e8963ee took more than 120
   minutes, and a first CI run of 46c6f0d was stopped when its run times
   showed that it would take more. At ss alone, the CI run of 7307ebd took
   108.1 minutes, with late_done_fast (31.2 minutes) and the stopped
   late_done_lp (29.6 minutes) the last runs to end. The sign-off starts
   the locked rows' runs first, so the project's rows start only when
   those have drained, at about 68 minutes in the CI runs of 7307ebd and
   fa4e80b. Analysis: the ten late-DONE runs take 25 to 41 minutes each,
   about 300 run-minutes, and the rest of the sign-off about 600, so on
   eight cores the spec check alone would take at least 110 minutes with
   no idle core, before the faults check (7 to 9 minutes) and the build.
   At ss alone, a late_done_lp run of 31 to 41 minutes that starts at 68
   minutes ends the spec check at 99 to 109 minutes, which leaves no
   margin for a slower machine (7.8). Cause: each late-DONE run simulates
   63 or 77 reads of the whole macro, at the cost per Newton iteration of
   whole_macro_runtime. Not mended: ``make late-done`` runs both benches
   at every corner outside CI (README, section 2).

7.8 CI took 139.4 minutes on a slower machine
   CI on a clean clone of commit f7fd8c0 took 8,364 s (139.4 minutes), the
   spec check 7,351 s and the faults check 873 s, against 6,369 s, 5,752 s
   and 538 s for fa4e80b, and ended in SIGNOFF PASS with every figure as
   before. Every run took about a third longer: access at ss 11.9 and 11.3
   minutes against 8.4 and 8.0 (its deck did not change), macro_fast 37.2 to
   41.1 minutes against 28.8 to 30.2, macro_lp 39.5 to 49.6 against 30.3 to
   37.4, the sense samples 8.0 to 11.3 against 6.0 to 8.0. The only deck
   change, itl4=200 in place of 50, changes no step where 50 iterations
   were enough: the power-up deck at tt took 615 iterations over 129 time
   points at either limit, side by side. The machine of this run (eight
   cores of an Intel Xeon at 2.0 GHz) is slower than the one of the earlier
   CI runs, whose processor was not recorded. From 95 minutes on, up to
   eight hand runs of ``make patterns`` and ``make late-done`` at the
   lowest scheduling priority shared the machine with macro_200mhz (35.0
   minutes, against 22.7 to 29.1) and the faults check. Cause: the spec check's runs add up to
   about 830 run-minutes on this machine, counting model_check's two runs
   at once (about 600 on the earlier one), nearly all of it whole-macro
   simulation at the cost per Newton iteration of whole_macro_runtime:
   104 minutes of eight cores with no idle core, before the faults check
   and the build. The sign-off also started macro_200mhz last, at 87
   minutes, and for most of its 35 minutes it was the spec check's only
   run. Mended by the changes of 7.9.

7.9 CI did not finish in 120 minutes
   The CI run on record for commit 6b22c84, whose decks are those of
   f7fd8c0, did not finish within CI's 120 minutes, as 7.8 had foreseen.
   Cause: the spec check's runs add up to about 810 run-minutes on the
   slower machine, and the sign-off starts the stretch row's run
   (macro_200mhz, about half an hour) only after every locked row's run has
   started, so with eight runs on eight cores it ran alone at the end. Hand
   runs on copies of that CI run's decks, one ngspice thread each, found
   where the time goes and what can be taken off without a looser tolerance
   or a shorter pattern:

   - Device evaluation is 91% of the analysis time (332 of 364 s in the
     first 120 ns of macro_fast at tt: 7,079 Newton iterations over 1,511
     time points, 270 of them rejected, about 47 ms an iteration for 3,942
     transistors), the matrix factor 4% and the solve 1%. A PSP model
     compiled here for this machine's own processor took 196 ms an
     iteration of the power-up deck against 190 ms for the kit's, and native
     code is not used in any case.
   - Idle phases cost little: in the first 304 ns of macro_lp at tt a step
     bound of 10 ns or 50 ns in place of 2 ns gave 3,917 and 3,914
     iterations against 4,088 (4%). The points sit at the edges: of about
     109 time points a low-power cycle, 34 fall in the 2 ns after the CK rise
     and 36 in the 2 ns after the CK fall, where A and D move; of about 126
     a fast cycle, 38 after the rise, 14 where A and D are scrambled and 46
     after the fall. Not adopted.
   - Pin sources as behavioural piecewise-linear sources, which set no
     breakpoints: macro_fast at tt stopped at 17.9 ns with "timestep too
     small" on a node of the power-up hold. Not adopted.
   - The trapezoidal rule at the configuration's reltol=1e-4, against gear
     at the same reltol: the access deck at ss, 0 C took 9,245 iterations
     against 12,821 and gave 3.138 ns against 3.144 ns, where the gear
     reference at reltol=1e-5 gives 3.130 ns (26,798 iterations); the
     macro's run of sense_fast at tt, sample 1, took 5,049 iterations
     against 6,838 and gave 21.06x against 21.08x (README, section 3).
     Adopted for the decks that time edges or measure a split. At the level
     decks' reltol=1e-3 the trapezoidal rule cut the first 120 ns of
     macro_fast from 7,079 to 5,354 iterations but reads every stage late
     (4.11); at reltol=3e-4 it took 7,726 and at 1e-4 11,198, and gear at
     3e-4 10,153, so the level decks keep gear at 1e-3.
   - Idle time at the end of the edge decks: the sense decks' macro run now
     ends at the CK fall of the last read it measures (39 ns in place of 54
     in fast mode, 129 ns in place of 204 in low-power mode), and the access
     deck at the CK rise of its trailing idle access (74 ns in place of 84),
     after every edge that they measure. Adopted.
   - .ci/run gives the sign-off a quarter more runs than cores (ten on
     eight), so that the stretch row's run starts while the locked rows' runs
     still share the machine; the whole-macro benches' time-out is 90
     minutes, since ten runs on eight cores stretch each run by a quarter.
     Adopted.

   Result: CI on a clean clone of commit 187d75c took 6,219 s (103.7
   minutes), the spec check 5,834 s and the faults check 367 s, with the
   column slice's configuration run beside the macro's, and ended in
   SIGNOFF PASS; the level decks' figures equal those of the CI run of
   f7fd8c0, and the edge decks' figures moved by at most 0.3% (README,
   sections 2 and 3). The access and sense runs took about 40% less time,
   the whole-macro runs a little more with ten runs on eight cores, and
   macro_200mhz started at 61.5 minutes in place of 87, but still ran alone
   from 74 minutes to the spec check's end at 97. The 16 minutes of margin
   were measured on this machine only.


8. Sequencer flow
-----------------

8.1 The clock tree builder took the flag's reset for a clock
   The stock flow's clock tree synthesis followed CK through fin_start into
   the flag's reset gate and tried to buffer reset_n, and stopped with
   ODB-0370. Marking the address and read flops as fixed stopped it in the
   same way, because the tree must reconnect their clock pins. The tree
   builder now skips fin_start and reset_n (flow/cts.tcl), the flops are left
   free and the flow's report reader checks that each is still in the final
   netlist as the same cell. Latency balancing then crashed, and the tree is
   built without insertion delay.

8.2 Order checks that would rest on Icarus's event order
   The kit's Verilog cells have zero delay, so LE, SAE and PCHB fall in the
   same time step and an order check could only pass or fail by the
   simulator's event order. The bench annotates the hand-placed gates with
   typical delays (tb/sequencer_tb.sdf) and fails if the annotation is
   missing.

8.3 The clock tree builder stopped at the mutex's end request
   The end request to the read-end mutex was the NOR of CK and the inverse
   of act_late (sg13g2_nor2b_1), so CK reaches it directly; it is now the
   NOR of CK and the hold gate of failure 4.21 (sg13g2_nor2_1). With the gate marked
   dont_touch, clock tree synthesis stopped with ODB-0370 as it tried to
   reconnect its A pin to a clock buffer. The gate is now left free, like the
   address flops, the tree builder skips END_REQUEST (flow/cts.tcl) and the
   constraints stop the clock at its A pin. The flow's report reader found
   it in the final netlist as the same cell.


9. Timed model
--------------

9.1 The shipped model held the typical corner's figures only
   The model's one parameter file held the stages of a tt run, the
   fast-mode energies of an active run at tt, low-power energies scaled
   from those by the square of the supply, and one standby current (ff,
   85 C) for every corner. Compiled as shipped, the model read in 1.976 ns
   in fast mode at every corner. model_check passed its own run's stages to
   the model as instance overrides and never read the committed file, so
   model_access judged a model that was not the one delivered, and march ran
   the tt figures.

   The project row model_shipped_access now compiles the model as committed
   and sets its fast-mode access against the access deck of the same
   corner, and model_file_drift sets each committed figure against the same
   figure of the run's block decks. A hand run of `signoff sim
   signoff/wramlet.toml model_check --corner ss` on commit a8db3eb, which
   added both rows to the design of the CI run of 187d75c, gave
   model_shipped_access 37.0% (1.976 ns against 3.138 ns on transistors)
   and model_file_drift 40.6%, both missed, where model_access gave 0.54%.

   Fix: one figures file a corner (rtl/wramlet_figures_CORNER.svh), which
   model_check writes from its own block runs and `make model-figures`
   copies into rtl/, each holding the six stages of both modes, the energy
   of a read and of a write in each mode, and the standby current. The
   model selects a corner by its parameter CORNER. model_check compiles the
   model twice, once with the run's own file in place of the committed one
   (model_access) and once as committed (model_shipped_access).

9.2 The write after the read in the row deck took four times the iterations
   The row deck gained a write of word 15 after its read, for the row
   path's charge of a write. The fast deck at tt then took 10,495 Newton
   iterations over 983 time points (251 s) against 1,986 over 487 (59 s),
   and the low-power deck 19.5 minutes against about 1.2. The points crowded
   into the write's high phase, about 40 a nanosecond at 17 iterations each,
   while no saved node moved. Hand runs of copies cut at 30 ns took 3,151
   iterations without the 16 sense amps and output latches, 3,471 without
   the latches alone and 3,135 without the amps alone; returning the amps'
   bitline split to zero after the read did not help. In this deck the amps
   stand only as the load of SENSE, DONE and WREN, on bitlines held at a
   fixed 10% split, and the latches only as the load of LE.

   Fix: the latches' data inputs are held low, which keeps their load on LE.
   The copy then took 3,234 iterations (67 s), with every stage of the read
   the same to 0.01 ps but DONE to LE, 0.9 ps shorter.

9.3 The standby current of the transient decks
   The low-power block decks first ran on in standby after their last cycle
   and averaged the supply current of the row path and of the column. At ss
   the row path gave -1.8 nA after 50 ns of settling and -0.75 nA after
   900 ns. Under the trapezoidal rule of these decks the ammeter's current
   alternates by about 0.48 uA from one 0.5 ns step to the next, which
   swamps a current of about 1 nA at the cold corners. An operating point
   of the whole core with nodesets on its 256 cells went to gmin stepping
   and came back with every cell at mid-rail drawing 71.7 uA in all;
   holding the cells with .ic in place of nodesets gave 1.335 nA but took
   10 minutes.

   Fix: a standby deck of its own, the row path and one column with its
   output driver on separate ammeters, with every control line at its
   standby level. .ic holds the cells in a checkerboard and the output
   latch while the operating point is found, and a 50 ns transient with
   gear from that point releases them; the run fails if a cell is then not
   at its rails or ngspice falls back to a transient from zero. At ss it
   takes 5 s and gives 0.548 nA for the row path and 0.0490 nA a column,
   1.331 nA for the macro, against the 1.335 nA of the whole core; a
   reference at reltol=1e-5 gave 1.333 nA.
