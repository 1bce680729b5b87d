# wramlet

wramlet is a 256-bit (16 words by 16 bits) synchronous single-port 6T SRAM hard
macro on IHP SG13G2, built from sg13_lv devices only. It holds the equalizer taps
and link-training state of one lane of an optical-link transceiver. Pin SPD selects
a fast mode (1.08 V to 1.32 V, 100 MHz) or a low-power mode (0.95 V to 1.05 V,
20 MHz), and the macro enters standby with CSN high and the clock stopped.

Read timing comes from a replica column. Its replica cells discharge a replica
bitline (RBL) that is loaded like a data bitline, one inverter on RBL makes
DONE, and DONE enables the sense amplifiers through one local gate in each amp.
SPD chooses the replica word line that fires, RWLF with 8 cells in fast mode
or RWLL with 2 cells in low-power mode. The
replica's discharge is then most of the time from word line to sense enable in
low-power mode, so sense enable comes later and the bitline split is larger
where the supply and the cell current are lowest. DONE also ends the word line
of a read through a gate in the core. A mutex in the core arbitrates DONE
against the CK fall, so the output latch enable (LE) either rises in full with
DONE or not at all, and a read whose DONE loses to the fall leaves DOUT as it
was. The word-line enable follows the cycle register, which is clocked with
the address registers, so no fixed delay cell sits in the access path. A
power-up hold clears the cycle register while the supply comes up.

## 1. Block diagram

```
 power-up hold ─► POWER_HOLD ─► ctrl (clears the cycle flag while the supply rises)
 CK CSN WEN SPD A D ─► ctrl (registers + sequencer, sg13g2_stdcell) ◄──────────── DONE
                          │ RA/RAB  RD  RSPD RREAD  PCHB WLEN WREN SENSE LE         │
                          │ LE and end requests ─► mutex ─► LE and end grants ─► ctrl
                          ▼                                                         │
 RA/RAB ─► predecoders 2:4 ×2 ─► NAND2 + inverter word-line drivers ×16 ─► array 16×16
 WLEN RSPD RREAD ─► replica word-line driver ─► replica column (RBL, 8 or 2 cells) ─► DONE
 bitlines ─► precharge, write driver (RD, WREN), sense amp (SENSE·DONE) ─► output latch (LE) ─► DOUT (OEN)
```

| File | Block |
|---|---|
| spice/bitcell.sp | 6T cell, pull-down/pass-gate and pass-gate/pull-up W/L ratios of 1.5 |
| spice/replica_cell.sp | bitcell with QB tied to VDD, reads a 0 |
| spice/replica_column.sp | 16 replica cells on RBL, dummy periphery, word-line loads, DONE detector |
| spice/replica_wl_driver.sp | RWLF (fast mode) and RWLL (low-power mode), one a read, each through a predecoder and row driver of its own |
| spice/predecoder.sp | 2-to-4 NAND3 predecoder with WLEN |
| spice/wl_driver.sp | row NAND2 and three inverters, stage ratio 2.1, P/N 2.2 |
| spice/precharge.sp | two pull-up PMOS and an equalizer |
| spice/write_driver.sp | NMOS stacks on BL and BLB |
| spice/sense_amp.sp | cross-coupled latch, local SAE = SENSE·DONE, PMOS isolation |
| spice/output_driver.sp | output latch of two AOI21 gates loaded by LE, equal loads on both nodes, tri-state driver for 20 fF |
| spice/mutex.sp | cross-coupled NAND pair with metastability filter, grants LE or the end of a late read |
| spice/power_up_hold.sp | RC and three inverters that hold the cycle flag in reset while the supply comes up |
| spice/column.sp | one bit column: 16 cells, precharge, write driver, sense amp |
| spice/core.sp | decoder, array, replica, periphery and the word-line stop, with estimated loads of the control lines |
| spice/bitline_load.sp | extracted BL wiring of the slice for RBL, written by scripts/bitline_load.py |
| spice/wramlet.sp | top level: ctrl and core |
| rtl/ctrl.sv | input registers and sequencer, synthesised by `make ctrl` |
| layout/column_slice.py | drawn column slice, written by `make layout` |
| layout/plot_slice.py | doc/column_slice.png, written by `make plot` |

The pins are those of the specification (CK, CSN, WEN, OEN, SPD, A[3:0], D[15:0],
DOUT[15:0], VDD, VSS). The top-level subcircuit brings the control logic's supply
out as VDDL so that the benches can measure the analog blocks alone. Both are tied
to VDD in use.

## 2. Results

The table below gives each row of the specification with its worst figure, the
corner where it occurs and its margin to the limit. Every macro figure comes
from the extracted column slice (Magic, capacitance only) in all 16 columns and
the schematic of every other block, with the slice's extracted BL wiring on RBL
and the estimated wire loads of spice/core.sp on the control lines. `signoff`
labels these figures "on the schematic", because blocks other than the column
are not drawn. The cell rows are schematic. The figures come from the `signoff
run signoff/wramlet.toml` that CI (.ci/run) made on a clean clone of commit
74036ea with an empty HOME, ten runs in parallel on eight cores (the CI
run), with the power-up hold, the level decks factoring with KLU at
itl4=200 and the edge decks integrating with the trapezoidal rule (section
3). It ended in SIGNOFF PASS. Every worst figure but the model's equals that
of the CI run of 187d75c, whose model_check built the model from its own
block runs rather than from committed files (0.928% at worst). Every worst
figure of the level decks, the cell runs, the logic and the flow equals that of the CI runs of f7fd8c0, fa4e80b
and 7307ebd; the edge decks' figures moved by the integration rule, as
section 3 compares (access_ss 3.144 ns, split_fast 17.94x, split_lp 18.00x
and model_access 0.91% in the CI run of f7fd8c0). The CI run of 7307ebd
also ran the late-DONE rows at ss. Verdicts and wall times are in section
4. The late-DONE figures come from the runs named below.

| Row | Limit | Worst figure | Where | Margin | Status |
|---|---|---|---|---|---|
| rw_fast_tt | 0 bits | 0 bits | tt | | met |
| rw_fast | 0 bits | 0 bits | every corner | | met |
| rw_lp_tt | 0 bits | 0 bits | tt, 1.0 V | | met |
| rw_lp | 0 bits | 0 bits | every corner | | met |
| access_ss | 4 ns or less | 3.138 ns (3.123 ns at 85 C) | ss, 1.08 V, 0 C | 0.862 ns | met, extracted column |
| split_fast | 1.5x or more | 17.89x | ss, 1.08 V, sample 2 | 16.39x | met, extracted column |
| split_lp | 1.5x or more | 17.99x | ss, 0.95 V, sample 1 | 16.49x | met, extracted column |
| read_snm | 50 mV or more | 147.2 mV, worst of 32 | fs | 97.2 mV | met |
| hold_snm | 50 mV or more | 341.3 mV, worst of 32 | ff | 291.3 mV | met |
| write_margin | 120 mV or more | 195.3 mV, worst of 32 | sf | 75.3 mV | met |
| standby_leakage | 3 uA or less | 1.637 uA | ff, 85 C, 1.05 V | 1.36 uA | met |
| active_power | 250 uW or less | 226.4 uW | tt, 1.2 V, 27 C | 23.6 uW (9.4%) | met, extracted column |
| model_access | 15% or less | 0.86% | ff | 14.14% | met, model against the extracted column |
| model_shipped_access (project row) | 15% or less | 0.86% | ff | 14.14% | met, the model as committed against the extracted column |
| model_file_drift (project row) | 1% or less | 0% | every corner | 1% | met, every committed model figure equals the run's own |
| sequencer_bench | 0 checks | 0 | logic, Icarus | | met |
| sequencer_reset | 0 bits | 0 | logic, Icarus | | met |
| march_fast | 0 reads | 0 | model, 100 MHz | | met |
| march_lp | 0 reads | 0 | model, 20 MHz | | met |
| flow_routing | 0 violations | 0 | flow | | met |
| flow_setup_slow | 0 ns or more | 2.121 ns | slow Liberty, 5% derate | 2.121 ns | met |
| flow_hold_slow | 0 ns or more | 0.466 ns | slow Liberty, 5% derate | 0.466 ns | met |
| flow_setup_fast | 0 ns or more | 2.527 ns | fast Liberty, 5% derate | 2.527 ns | met |
| flow_hold_fast | 0 ns or more | 0.168 ns | fast Liberty, 5% derate | 0.168 ns | met |
| powerup_outputs (project row) | 0 nets | 0 nets | every corner | | met |
| late_done_fast_reads (project row, outside CI) | 0 reads | 0 reads at every corner (hand runs at itl4=200; 0 at ss in the CI run of 7307ebd as well) | every corner | | met outside CI; not a row of the CI configuration, out of reach (signoff/pending, late_done_rows) |
| late_done_fast_le (project row, outside CI) | 0 pulses | 0 pulses at every corner, as late_done_fast_reads | every corner | | as late_done_fast_reads |
| late_done_lp_reads (project row, outside CI) | 0 reads | 0 reads at every corner (hand runs at itl4=200 at tt and ff, `make late-done` on f7fd8c0 at ss, sf and fs) | every corner | | as late_done_fast_reads |
| late_done_lp_le (project row, outside CI) | 0 pulses | as late_done_lp_reads | every corner | | as late_done_fast_reads |
| standby_leakage_stretch | 1 uA or less | 1.637 uA | ff, 85 C, 1.05 V | -0.64 uA | stretch, missed |
| rw_200mhz_stretch | 0 bits | 64 bits | ss, 1.08 V | | stretch, missed: four of the back-to-back reads did not start, as DONE of each read falls only after the next CK rise and each read starts later, until the flag's reset, lengthened by the power-up hold's gate, is released too close to a rise (doc/failures.rst, 4.28; 0 bits in the CI run of e8963ee, before the hold; 0 bits in hand runs with a pull-up added on RBL, not yet adopted) |

Before the CI run, hand runs of `signoff sim` on the changes of commits
004ed14 (the power-up hold) and 80c9f08 (KLU at itl4=50, the two-circuit
sense decks) gave late_done_fast 0 reads at neither word and 0 runt LE
pulses at sf, late_done_lp the same at tt (the two runs that had stopped at
power-up in the CI run of e8963ee), powerup 0 nets at every corner, active
226.391 uW, model_check 0.804% at tt, split_lp 18.00x and 23.42x at ss
and the flow 0 violations; on the sense decks' change alone, before the
hold, split_fast gave 18.96x and 25.26x at tt; `make patterns` is in
section 3.

Active power is 226.4 uW in the CI run, with the power-up hold, against the
225 uW (10% margin) that design review E6 aimed for, 1.4 uW short of that
aim (226.1 uW in the CI run of e8963ee). The mutex added about 5.5 uW (223.2
uW on commit 52e3922, before the mutex, and 228.7 uW in the CI run of
526403b); raising the end request in reads only took 2.6 uW of it back (the
active bench gave 226.13 uW in a hand run with KLU on the change of 1368abf
and 226.128 uW in the CI run with Sparse). Gating the clock of the 16
write-data registers in reads with the kit's latch clock gate was tried by
hand on top of that and gave 225.10 uW, so it was not kept. In standby at
ff, 85 C, 1.05 V the 272 cells of the array and replica take 0.837 uA and the
periphery 0.800 uA of the 1.637 uA (cells_ua and periphery_ua of the standby
bench in the CI run). The cells' figure comes from a bitcell holding 1, one
holding 0 and one replica cell, each on its own ammeter beside the macro and
scaled by 128, 128 and 16, because the drawn column's cells share their
supply with its precharge, write driver and sense amp. The logic supply drew
a further 124.3 uW in the active run and 0.579 uA in standby, outside the
rows (122.5 uW and 0.568 uA before the power-up hold). A read takes
2.951 pJ and a write 1.577 pJ.

The late-DONE benches step the CK high time from 0.9 ns in 0.1 ns steps past
the point where DOUT takes the new word, then in 2 ps steps over the 0.1 ns
where that happens, in each mode at its lowest supply and 0 C, around reads
that change every bit. They count the reads whose DOUT is neither the old
nor the new word and the LE pulses that are neither full (a peak within 10%
of the supply and at least 0.3 ns above half supply) nor absent (below 10%).
The least CK high time at which DOUT takes the new word is listed below.
The late-DONE rows are not rows of the CI configuration, because with them
CI takes more than 120 minutes (signoff/pending, late_done_rows;
doc/failures.rst, 7.7), and `make late-done` runs them at every corner.
Every figure below was made at itl4=200, the decks' present limit: in
low-power mode at ss, sf and fs by `make late-done` on the decks of commit
f7fd8c0 (66 to 69 minutes a run), and at every other corner of both modes
by the hand runs of `signoff sim` on copies of the decks of fa4e80b with
itl4=200 in section 3, which gave the same figures to the digit as the
earlier runs at itl4=50 (the CI run of 7307ebd for fast mode at ss, hand
runs of 004ed14 and d930c7b for the rest). Every run counted 0 reads at
neither word and 0 runt LE pulses; the low-power runs at sf and fs gave the
same figures as at itl4=50. These figures read about 2% to 4% long at the
decks' options (section 3), so they are upper bounds.

| Corner | Fast mode, 1.08 V, 0 C | Margin at 100 MHz | Low-power mode, 0.95 V, 0 C | Margin at 20 MHz |
|---|---|---|---|---|
| tt | 1.390 ns | 3.61 ns | 2.222 ns | 22.78 ns |
| ss | 1.752 ns | 3.25 ns | 2.976 ns, `make late-done` | 22.02 ns |
| ff | 1.098 ns | 3.90 ns | 1.678 ns | 23.32 ns |
| sf | 1.380 ns | 3.62 ns | 2.252 ns, `make late-done` | 22.75 ns |
| fs | 1.396 ns | 3.60 ns | 2.214 ns, `make late-done` | 22.79 ns |

The sense rows give the least bitline split at sense enable of 16 columns over
the largest offset of 128 amps of the same draw. The offsets are swept 30 mV
below the held level of the undischarged bitlines at the read's own sense
enable (common_mv, 1.065 V to 1.073 V at 1.08 V and 0.919 V to 0.925 V at
0.95 V in the CI run). The table below sets the two modes side by side at
the same corner, from the CI run of 7307ebd.
sense_fast reads the row in fast mode and again in low-power mode at the same
1.08 V, and sense_lp reads it in low-power mode at 0.95 V. Each figure is the
first of the two samples.

| Corner | Fast, WL to SAE | Fast, least split | Low power at 1.08 V, WL to SAE | Its least split | Low power at 0.95 V, WL to SAE | Its least split |
|---|---|---|---|---|---|---|
| tt | 0.315 ns | 717 mV | 0.463 ns | 963 mV | 0.665 ns | 859 mV |
| ss | 0.411 ns | 753 mV | 0.606 ns | 1011 mV | 0.944 ns | 900 mV |
| ff | 0.242 ns | 641 mV | 0.359 ns | 873 mV | 0.475 ns | 781 mV |
| sf | 0.314 ns | 631 mV | 0.476 ns | 931 mV | 0.708 ns | 820 mV |
| fs | 0.317 ns | 759 mV | 0.456 ns | 968 mV | 0.625 ns | 869 mV |

Fast mode fires 8 replica cells and low-power mode 2, so at the same supply
SPD moves sense enable by 1.5 times and the split by 1.3 to 1.5 times in
the CI run of 7307ebd. The power-up hold added devices ahead of the column
in the netlist, so every mismatch draw changed (see below), and the splits
with them; the largest offsets there are 26 mV to 50 mV, on the sweep's 4 mV grid.
In the CI run of commit 526403b the worst ratios rose to 23.55x (fast) and
33.10x (low power), against 17.51x and 22.68x in the run of 57cc3e6. The
present design has more devices ahead of the amps in the netlist, and ngspice
draws each device's mismatch in turn from the fixed seed, so the amps took
other draws. No run was made to split that from the design changes.

The access bench prints each stage of the last read at ss, 1.08 V, beside the
plan's budget, as listed below for 0 C (extracted column, CI run of 526403b).

| Stage | Figure | Budget |
|---|---|---|
| CK to WLEN | 0.825 ns | 0.85 ns |
| WLEN to word line | 0.573 ns | 0.5 ns |
| word line to DONE | 0.182 ns | 0.4 ns |
| DONE to SAE | 0.207 ns | 0.1 ns |
| SAE to output latch | 0.964 ns | 0.4 ns |
| output latch to DOUT | 0.212 ns | 0.5 ns |
| CK to DOUT, slowest bit | 3.144 ns | 4 ns |

Three stages run over their share, by 73 ps, 107 ps and 564 ps, and the whole
read is 0.86 ns inside the limit. SAE to the output latch now includes the
LE request, the mutex and the grant's path through the sequencer to LE,
about 0.49 ns more than when LE rose with DONE (2.508 ns in the run of
57cc3e6). The timed model is in section 5, and the sequencer's bench and
flow in section 6. The power-up row and the second pattern are the project's
own checks of the cycle flag's power-up (doc/failures.rst, 4.15): the powerup
bench ramps the supply from 0 V in each mode with CK low and with CK high,
gives one CSN-high cycle and counts the sequencer outputs and DOUT bits that
are not within 10% of a rail. The second pattern's page (doc/patterns.rst)
records the design of commit 57cc3e6. A run of it on the present design beside
the CI run was starved at the lowest priority and stopped by its time limit,
and only its low-power run at fs gave a result, the same power-up stop as
macro_lp (doc/failures.rst, 4.20), so that page was not replaced.

Every figure at every corner is in build/signoff/wramlet/spec/table.md after
`signoff run`. The stretch rows are printed by `signoff run` and gate nothing.
The open items (the bench run times, out of reach or over the plan's budgets,
and the two missed stretch rows) are listed in signoff/pending, which CI
prints.

The column slice (16 cells, precharge, write driver and sense amp) is drawn by
layout/column_slice.py and judged by signoff/column_slice.toml. That
configuration requires zero DRC errors and an LVS match, and runs the slice_rw
bench on the extracted netlist at the five corners of the macro. The bench
writes a 1 and a 0 into cells 0 and 15 and reads each back on Q, QB and DOUT.
`make rules` measures LU.b and the wide-metal spacing on the same GDS with
scripts/rule_check.py. The figures below come from one `signoff run
signoff/column_slice.toml` of the committed drawing, and doc/column_slice.png
shows it.

| Figure | Value |
|---|---|
| Slice size | 12.52 um x 45.76 um (572.9 um2) |
| Bitcell size | 4.94 um x 1.53 um |
| Extracted wiring of BL and BLB | 11.13 fF and 11.13 fF |
| Extracted wiring, whole slice | 77.6 fF |
| BL and BLB capacitance, wiring and devices, 1.1 V to 0.7 V at tt | 27.1 fF and 26.7 fF (budget 30 fF) |
| slice_rw read errors | 0 at tt, ss, ff, sf and fs |
| LU.b and wide-metal spacing (rule_check.py) | 0 violations |

The BL capacitance was taken by a hand run that sinks 10 uA from the
precharged BL (then BLB) of the extracted slice, with the isolation devices on
as in a read before sense enable. Every deck of the macro simulates the
extracted slice in all 16 columns, so the data bitlines carry their drawn
wiring, and RBL takes the same extracted BL wiring (spice/bitline_load.sp,
written by `make bitline-load`). The sense amp's wiring decided the active
power: with the first compact drawing the active bench gave 256.9 uW, and the
present drawing, with 15.5 fF instead of 24.6 fF on the amp's switching nets,
gives the figure of the table above (doc/failures.rst, 5.6).

## 3. Simulator options

Each deck runs with trtol at its default and a shunt of 1 pA/V on every
node, which carries the 0 V power-up through its undefined states. The
decks that judge levels at strobes or average a supply current
(macro_fast, macro_lp, macro_200mhz, pattern2_fast, pattern2_lp, powerup,
active, standby, late_done_fast, late_done_lp) integrate with gear at
reltol=1e-3 with the default abstol and vntol, factor the matrix with KLU,
allow 200 Newton iterations a time point (itl4=200, against 10 by default;
50 until commit f7fd8c0), and bound the step
at 2 ns in idle phases (0.5 ns in the late-DONE decks). The decks that time
edges or measure a bitline split (access, sense_fast, sense_lp and
model_check's decks) run at the configuration's own reltol=1e-4 with the
default abstol and vntol, factor with KLU, and integrate with the
trapezoidal rule, which takes about a quarter fewer Newton iterations than
gear at the same reltol and lies at least as close to the gear reference at
reltol=1e-5 (the second table below; doc/failures.rst, 7.9). Up to commit 6b22c84
they integrated with gear.

Until commit 526403b the level decks ran with abstol=1e-10 and vntol=1e-5,
which are the options of the comparisons below; in the CI run of that commit
macro_lp at fs stopped at power-up at those options and ran through at the
default abstol and vntol (doc/failures.rst, 4.20). Until commit 1368abf they
factored with KLU, as the comparisons below did. With KLU at reltol=1e-3 they
kept stopping with "timestep too small" on the cycle flag's inverter, at
power-up and on DONE edges (the CI run of 6d97930 and `make patterns` on
1368abf, doc/failures.rst, 4.21 and 4.22), and the same decks ran through
with Sparse, whose runs then seemed to take up to a third more time (a
comparison with unequal load on the machine, which did not hold up:
doc/failures.rst, 7.5). Sparse did not end the
stops: in the CI run of e8963ee it stopped late_done_fast at sf and
late_done_lp at tt during the power-up ramp, where the cycle flag powers up
half set (doc/failures.rst, 4.23). The stops on DONE edges came from
ngspice's limit of 10 Newton iterations a time point: a point that needed
more was cut by eight, again and again (doc/failures.rst, 4.24), though
two such stops remained at 50 (pattern2_lp and late_done_lp at ss, 4.26
and 4.27). Since commit 80c9f08 the level decks factor with KLU again, and
a power-up hold clears the cycle flag while the supply comes up
(doc/failures.rst, 4.25); they allowed 50 iterations from that commit and
allow 200 since commit f7fd8c0. Neither the solver nor the iteration
limit changes the equations or the tolerances, only how each linear system
is solved and how long a point may iterate before its step is cut, so no
new reference run was made for them; the runs that compare them on the same
deck are listed after the table.

Each choice was compared once with a reference run of the same deck, as the
table below shows. The reference runs use gear integration at reltol=1e-4, or
1e-5 where the deck itself runs at 1e-4, with the default abstol and vntol and
a 0.5 ns step bound. A pattern deck counts as
converged when it gives the same bit errors and every probed node (DOUT, DONE,
RBL, WLEN, PCHB, WL15, SAE of column 0 and both storage nodes of word 15 in
column 0) crosses half the supply as often as in the reference once every word
has been written. A figure deck counts as converged within 1% of its
reference. The crossings were compared by scripts/compare_runs.py. Every run
is a hand run of the deck that `signoff sim` wrote, with the probed nodes
added to its save list and its waveforms written out, on the schematic, one
ngspice thread each, with up to twelve runs sharing eight cores.

| Deck, corner | Deck's run | Reference run | Edges, largest shift |
|---|---|---|---|
| macro_fast, tt | 0 bit errors, 54,372 iterations | 0 bit errors, 130,413 iterations | all equal after 174 ns, 45 ps |
| macro_lp, tt | 0 bit errors, 58,146 iterations | 0 bit errors, 144,303 iterations | all equal after 854 ns, 92 ps |
| active, tt | 244.13 uW | 245.25 uW | |
| standby, ff, 85 C, 1.05 V | 1.99404 uA | 1.99407 uA | |
| access, ss, 85 C | 3.323 ns | reltol=1e-5: 3.314 ns | all equal, 15 ps |
| sense_fast, tt, sample 1 | 29.23x, split 760.0 mV | reltol=1e-5: 29.17x, 758.3 mV | |
| sense_lp, tt, sample 1 | 28.48x, split 740.6 mV | trapezoidal, reltol=1e-4: 28.52x, 741.6 mV | |

The decks at the configuration's reltol=1e-4 were compared with gear runs at
reltol=1e-5 where one was made, and with the trapezoidal rule at reltol=1e-4
otherwise (access 3.320 ns, sense_fast 29.24x); each agrees within 0.3%. At
reltol=1e-3 the access deck gave 3.385 ns with gear integration (1.9% long)
and 3.554 ns with the trapezoidal rule (7% long), which is why it runs at
reltol=1e-4 (doc/failures.rst, 4.11). No sense_lp run at reltol=1e-5 was
made.

The decks that time edges or measure a split integrate with the
trapezoidal rule since commit 40e5deb. The table sets it beside
gear at the same reltol=1e-4 and the gear reference at reltol=1e-5, on the
decks of commit 6b22c84 (the same as those of f7fd8c0) at the corner named,
each a hand run of a copy of the deck that the CI run of f7fd8c0 wrote, on
the schematic, one ngspice thread each, with up to nineteen simulations
sharing eight cores. The sense figures are the macro's run and the offset
sweep together.

| Deck, corner | Gear, reltol=1e-4 (CI run of f7fd8c0) | Trapezoidal, reltol=1e-4 | Gear reference, reltol=1e-5 |
|---|---|---|---|
| access, ss, 0 C | 3.144 ns, 12,821 iterations | 3.138 ns, 9,245 iterations | 3.130 ns, 26,798 iterations |
| sense_fast, tt, sample 1 | 21.08x, split 716.6 mV; the macro's run 6,838 iterations | 21.06x, split 716.0 mV; 5,049 iterations | 21.01x, split 714.5 mV; 14,148 iterations |

With the macro's run ending at the last measured read's CK fall as well
(doc/failures.rst, 7.9), `signoff run --only =spec` on the split, access
and model rows of the working tree before commit 40e5deb, and then the CI
run of 187d75c with the same figures, gave split_fast 17.89x
to 24.54x (17.94x to 24.56x in the CI run of f7fd8c0), split_lp 17.99x to
30.68x (18.00x to 30.68x), access_ss 3.123 ns and 3.138 ns (3.129 ns and
3.144 ns) and model_access 0.497% to 0.928% (0.636% to 0.912%).

model_check's block decks took a write in each row deck, supply ammeters and
the supply charge of each cycle on commit 5509c1b, and a standby deck was
added. Its operating point and 50 ns transient run with gear at the
configuration's reltol=1e-4, factor with KLU and have no shunt. The table
sets each deck, a hand run of the deck that model_check wrote in the hand
runs of section 5, beside a copy at gear and reltol=1e-5, one ngspice
thread each; every figure agrees within 1%.

| Deck, corner | Deck's run | Reference at reltol=1e-5 |
|---|---|---|
| row, fast mode, tt | read 1.0141 pJ, write 0.5881 pJ, CK to WLEN 0.5229 ns | 1.0134 pJ, 0.5876 pJ, 0.5225 ns |
| column, fast mode, tt | read 0.11635 pJ, write 0.05050 pJ, sense to latch 0.7430 ns | 0.11603 pJ, 0.05023 pJ, 0.7410 ns |
| row, low-power mode, ss | read 0.6019 pJ, write 0.3576 pJ, CK to WLEN 1.2244 ns | 0.6012 pJ, 0.3543 pJ, 1.2221 ns |
| column, low-power mode, ss | read 0.07063 pJ, write 0.03343 pJ, sense to latch 1.8166 ns | 0.07087 pJ, 0.03332 pJ, 1.8144 ns |
| standby, ss | 0.0013311 uA | 0.0013327 uA |

The runs that set the two solvers side by side on the same deck, each a hand
run at the deck's own options with one ngspice thread and other simulations
sharing the machine, are these (doc/failures.rst, 4.22):

| Deck, corner, commit | KLU | Sparse |
|---|---|---|
| pattern2_fast, ss, 1368abf | stopped at 175.82 ns (a copy with more nodes saved stopped at the same time) | that copy with Sparse: 0 bit errors, 23.6 min |
| pattern2_lp, ss, 1368abf | stopped at 2107.07 ns | a copy with Sparse: 0 bit errors, 34.8 min |
| pattern2_fast, tt, 1368abf | 0 bit errors, 25.4 min (`make patterns`) | a copy with Sparse: 0 bit errors, 28.5 min |
| late_done_lp, tt, 6d97930 | stopped at 0.864 ns (a copy with more nodes saved stopped at the same time) | that copy with Sparse: ran through, 26.5 min |

The runs that set the iteration limit side by side, hand runs of copies of
the decks at the deck's own options (doc/failures.rst, 4.24 and 4.25):

| Deck, corner, commit | itl4=10 | itl4=50 |
|---|---|---|
| pattern2_fast, ss, 1368abf, KLU, run to 200 ns | stopped at 175.817 ns, 6.4 min | ran through, 5.7 min |
| late_done_fast, sf, e8963ee, first 3 ns | stopped at 0.399 ns with KLU and with Sparse | stopped at 0.399 ns with KLU and with Sparse |
| late_done_lp, tt, e8963ee, first 4 ns | KLU: ran through in 27.4 s; Sparse: stopped at 0.882 ns | KLU: ran through in 27.3 s; Sparse: stopped at 0.882 ns |
| late_done_fast, sf, with the power-up hold, first 3 ns | | KLU: ran through, the flag cleared by 0.33 ns |
| late_done_lp, tt, with the power-up hold, first 3 ns | | KLU: ran through, the flag cleared by 0.55 ns |
| active, tt | Sparse, CI run of e8963ee: 226.128 uW | KLU, with the power-up hold: 226.391 uW |

The sense decks simulate the macro and the 128-amp offset sweep as two
circuits of one deck: after the macro's run, `alterparam` and `reset` reload
the deck with the amps in place of the macro and the measured common mode as
a source, so that neither is simulated through the other's time steps. The
equations of each part are those of the single circuit that ran both
before. In a hand run of sense_fast at tt, both samples, the amps' offsets
came out as in the CI run of e8963ee (34 mV largest, -0.72 mV mean and
10.87 mV sigma in sample 1), the least split 644.7 mV against 644.2 mV and
656.6 mV against 656.6 mV, and the ratios 18.96x against 18.95x and 25.26x
against 25.26x. Sample 1 took 6.4 minutes with seven simulations sharing
eight cores, against 10.9 minutes in that CI run.

The pattern decks' options were also run on a second pattern of the
project's own (pattern2_fast and pattern2_lp: 16 distinct words from a fixed
seed, read in a seeded order, half of them rewritten and read again). `make
patterns` on commit 7d344c6, whose decks are those of f7fd8c0 (KLU at
itl4=200), read 0 bits wrong in all ten runs, in 36.5 to 58.2 minutes, eight
runs sharing eight cores, the first five of them beside the end of the CI
run of f7fd8c0 (doc/patterns.rst). `make patterns` with the power-up hold
and KLU at itl4=50 (the decks of commit 839667e) read 0 bits wrong in nine
runs, and pattern2_lp at ss stopped at
2207.08 ns on a DONE edge (doc/patterns.rst, doc/failures.rst 4.26). On
commit 3560497, with Sparse and before the hold, every one of the ten runs
read 0 bits wrong with no stop, and on commit 1368abf, with KLU at the
default iteration limit, eight runs read 0 bits wrong and both runs at ss
stopped.

A limit of 200 Newton iterations a time point in place of 50 was tried in
hand runs of `signoff sim` on copies of the decks of fa4e80b, with nothing
else changed but, in the late-DONE decks, their saved nodes as `.save`
cards (a `save` command in the control block does not hold for the second
run after `reset`, which then stored every node). Where 50 was enough, the
figures came out the same to the digit, in about the same time (28 to 41
minutes, eight runs sharing eight cores). A hand run of the power-up deck at
tt at both limits, side by side, took the same 615 Newton iterations over
129 time points. The decks allow 200 since commit f7fd8c0, whose CI run and
`make patterns` are below and in section 4.

| Deck, corner | itl4=50 | itl4=200 |
|---|---|---|
| pattern2_lp, ss | stopped at 2207.08 ns (doc/failures.rst, 4.26) | 0 bits wrong; `make patterns` on 7d344c6 the same |
| pattern2_fast and pattern2_lp, the other nine | 0 bits wrong (`make patterns` on 839667e) | the same (`make patterns` on 7d344c6) |
| late_done_lp, ss | stopped at 396.5 ns, the mutex metastable (4.27) | 0 reads, 0 pulses, 2.976 ns; `make late-done` on f7fd8c0 the same |
| late_done_fast, tt / ss / ff / sf / fs | 0 reads, 0 pulses; 1.390 / 1.752 / 1.098 / 1.380 / 1.396 ns | the same |
| late_done_lp, tt / ff | 0 reads, 0 pulses; 2.222 / 1.678 ns | the same |
| late_done_lp, sf / fs | 0 reads, 0 pulses; 2.252 / 2.214 ns | the same (`make late-done` on f7fd8c0) |

The power-up deck (powerup) runs at the pattern decks' options. Its
reference run at ff (a hand run of the deck that `signoff sim` wrote, at
reltol=1e-4 with the default abstol and vntol and a 0.5 ns step bound, on the
extracted column) gave the same count, 0 nets off the rails, and the cycle
flag of each of its four macros fell below 10% of 1.32 V within 34 ps of the
deck's own run (0.224 ns and 0.303 ns in the deck, 0.247 ns to 0.332 ns in the
reference, whose print points are about 20 ps apart). The deck took 2.0
minutes and the reference 3.6 minutes, each sharing the machine with ten
other simulations.

In the low-power reference, the probed cell of word 15 powered up in the
other state, so its first crossings differ until word 15 is first written at
805 ns. That is the arbitrary power-up state of a symmetric cell, not a
result.

The late-DONE decks (late_done_fast and late_done_lp) run at reltol=1e-3 with
the default abstol and vntol. A reference of late_done_fast's first sweep at
ss, 1.08 V, 0 C (a hand run of the deck that `signoff sim` wrote, at
reltol=1e-4, otherwise unchanged) counted the same 0 reads at neither word
and 0 runt LE pulses, and every CK crossing agreed within 1 ps. DONE rose 55
ps to 68 ps earlier in every read of the reference, which loaded the new word
at a CK high time of 1.7 ns in its coarse sweep, where the deck's own run
first loaded it at 1.732 ns in its fine sweep. The
two counts, which are what the rows judge, are therefore converged, but the
decks' minimum CK high time (min_high_ns) reads about 2% to 4% long at their
options and is given in section 2 as an upper bound (doc/failures.rst,
4.19). No reference of the fine sweep and none of late_done_lp was made.

## 4. Run times

The table below gives each bench's time in the CI run of commit 187d75c,
one ngspice thread a run, ten runs sharing eight cores, from the start of
each run to the last write in its folder, beside the CI run of f7fd8c0
(eight runs on eight cores, on the same slower machine, doc/failures.rst,
7.8). model_check runs two ngspice runs at once, so while it ran the
machine had up to fifteen simulations. Between the two runs the edge decks
(access, sense_fast, sense_lp and model_check's decks) changed to the
trapezoidal rule, and the sense and access decks end after their last
measured edge (section 3; doc/failures.rst, 7.9); the level decks did not
change, and ran a little longer each with ten runs on eight cores. The
plan budgets 12 minutes for a whole-macro run, 2 minutes for the access,
active and standby runs and 4 minutes for a sense sample. Only the cell
runs and the logic benches are within budget, and the rest stays open in
signoff/pending as out of reach. A Newton iteration of the whole macro
(about 3,900 transistors) costs 25 ms to 50 ms, 91% of it in evaluating
the transistor models, a fast-mode pattern run needs about 54,000
iterations, and the changes of step control, integration and solver that
were tried are in doc/failures.rst, section 7.

| Bench | Corner | Wall time, CI run of 187d75c | CI run of f7fd8c0 |
|---|---|---|---|
| macro_fast | tt / ss / ff / sf / fs | 44.2 / 45.2 / 40.6 / 42.0 / 40.3 min | 38.0 / 41.1 / 37.2 / 38.4 / 37.4 min |
| macro_lp | tt / ss / ff / sf / fs | 45.5 / 51.1 / 42.7 / 46.0 / 42.6 min | 41.9 / 49.6 / 39.5 / 46.4 / 41.1 min |
| macro_200mhz | ss | 35.7 min, started at 61.5 minutes, alone from 74 minutes | 35.0 min, started at 87 minutes, hand runs sharing |
| access | ss, 0 C / 85 C | 6.5 / 6.6 min | 11.9 / 11.3 min |
| active | tt | 13.0 min | 10.6 min |
| standby | ff, 85 C, 1.05 V | 15.2 min | 13.5 min |
| sense_fast | every corner, each sample | 6.5 to 7.5 min | 9.3 to 11.3 min |
| sense_lp | every corner, each sample | 5.9 to 7.7 min | 8.0 to 9.7 min |
| model_check | every corner | 10.8 to 12.6 min, two ngspice runs at once | 12.0 to 13.5 min |
| powerup | every corner | 2.4 to 5.3 min | 2.3 to 3.1 min |
| late_done_fast | ss, CI run of 7307ebd | | 31.2 min |
| late_done_lp | ss, CI run of 7307ebd | | stopped after 29.6 min in its fine sweep |
| cell_snm, cell_write | every corner, 32 samples | about 1 s each | about 1 s each |
| sequencer_tb, march | no corner | about 1 s each | about 1 s each |
| flow | no corner | 9.7 min | 6.5 min |
| whole column_slice configuration | five corners | about 3 minutes, beside the macro's | about 2 minutes |

The model's figures files (section 5) added to model_check a write in each
row deck, a standby deck and a second compile of the model, and the two
project rows model_shipped_access and model_file_drift, which read figures
of the same run. The table below gives the CPU seconds of model_check's
block decks at tt, from hand runs of the decks that model_check wrote on
commit 187d75c and on commit 5509c1b, nine simulations at once on eight
cores, one ngspice thread each, and the CPU minutes of the five corners of
a CI run. The access deck did not change. The low-power decks' idle time
was cut to pay for part of the growth: the deselected cycle after power-up
and the column deck's cycles are 10 ns and 20 ns long, where they were a
low-power period of 50 ns.

| Deck | 187d75c, CPU s | 5509c1b, CPU s | Change |
|---|---|---|---|
| row, fast mode (a write added) | 64.7 | 109.5 | +44.8 |
| column, fast mode | 67.4 | 68.2 | +0.8 |
| row, low-power mode (a write added, deselected cycle 10 ns) | 79.1 | 120.1 | +41.0 |
| column, low-power mode (cycles of 20 ns) | 72.8 | 64.2 | -8.6 |
| standby (new) | | 4.4 | +4.4 |
| model_shipped_access and model_file_drift | | 0 | 0 |
| each corner | 284.0 | 366.4 | +82.4 |
| five corners, CPU minutes | 23.7 | 30.5 | +6.9 |

The idle time cut saves 8.6 s a corner in the column deck; the shorter
deselected cycle saved too little to separate from the write it came with.
The growth of 6.9 CPU minutes is not paid by a saving, and stays open in
signoff/pending (model_check_runtime). It is about 1% of the 671 CPU
minutes of the whole CI run of 74036ea, and model_check's wall time at a
corner stays set by its
access deck in the hand runs of section 5 (about 7 minutes with ten
simulations on eight cores). In the CI run of 74036ea model_check took 11.3
to 12.4 minutes a corner, against 10.8 to 12.6 in that of 187d75c.

CI (.ci/run) on a clean clone of commit 74036ea, with an empty HOME, took
6,674 s (111.2 minutes), against CI's 120 minutes: the spec check of
wramlet 6,169 s and its faults check 489 s, with the column_slice
configuration run beside them. Its whole output was read, the pending list
among it. column_slice ended in SIGNOFF PASS and wramlet in SIGNOFF PASS:
the spec check passed all 25 of its items and the faults check all 3
planted faults. The stretch rows rw_200mhz_stretch (64 bits) and
standby_leakage_stretch (1.637 uA) were missed, as printed. No other
simulation shared the machine. The whole-macro runs, whose decks did not
change since 187d75c, took 44.9 to 57.6 minutes against 40.3 to 51.1, so the
runs behind them started later, and macro_200mhz started at 71.0 minutes
(61.5 in the CI run of 187d75c), ran 31.7 minutes and was the last to end,
at 102.8. The margin to 120 minutes was 8.8 minutes on this run.

CI (.ci/run) on a clean clone of commit 187d75c, with an empty HOME, took
6,219 s (103.7 minutes), against CI's 120 minutes: the spec check of
wramlet 5,834 s and its faults check 367 s, with the column_slice
configuration run beside them. Its whole output was read, the pending list
among it. column_slice ended in SIGNOFF PASS and wramlet in SIGNOFF PASS:
the spec check passed all 23 of its items and the faults check all 3
planted faults. The stretch rows rw_200mhz_stretch (64 bits) and
standby_leakage_stretch (1.637 uA) were missed, as printed. The ten
whole-macro runs started together and ran 40 to 51 minutes; macro_200mhz
was again the last run to start, at 61.5 minutes, and from 74 minutes it
ran alone until the spec check ended at 97 minutes. No other simulation
shared the machine. The margin of 16 minutes holds on this machine only;
the CI run on record for commit 6b22c84 did not finish in 120 minutes
(doc/failures.rst, 7.9).

CI (.ci/run) on a clean clone of commit f7fd8c0, with an empty HOME, took
8,364 s (139.4 minutes): the spec check of wramlet 7,351 s and its faults
check 873 s. That is past CI's 120 minutes (doc/failures.rst, 7.8 and
7.9). Its whole output was read, the pending list among it.
column_slice ended in SIGNOFF PASS and wramlet in SIGNOFF PASS: the spec
check passed all 23 of its items and the faults check all 3 planted
faults. The stretch rows rw_200mhz_stretch (64 bits) and
standby_leakage_stretch (1.637 uA) were missed, as printed. The first
eight runs (macro_fast and macro_lp) started together and ran 37 to 50
minutes; macro_200mhz was the last run to start, at 87 minutes, and the
last to end, at 122 minutes.

CI on a clean clone of commit fa4e80b, with an empty HOME, took 6,369 s
(106.2 minutes): the spec check 5,752 s and the faults check 538 s, and
ended in SIGNOFF PASS with the same figures. macro_200mhz started at 68
minutes; in its last 40 minutes four hand runs at the lowest scheduling
priority shared the machine.

CI on a clean clone of commit 7307ebd, with the late-DONE rows at ss, took
6,483 s (108.1 minutes): the spec check 5,956 s and the faults check 441 s.
column_slice ended in SIGNOFF PASS and wramlet in SIGNOFF FAIL: the spec
check passed 25 of its 27 items and the faults check all 3, and the two
failed items were late_done_lp_reads and late_done_lp_le, whose run at ss
stopped in its fine sweep (doc/failures.rst, 4.27). The late-DONE runs at
ss were the last to end (late_done_fast at 31.2 minutes). A first CI run of
commit 46c6f0d, with the late-DONE rows at every corner, was stopped when
its run times showed that it would pass 120 minutes (doc/failures.rst,
7.5). The CI run of e8963ee took more than 120 minutes.

## 5. Timed model

rtl/wramlet_model.sv is a behavioural SystemVerilog model of the macro with
its pins, both modes, standby and OEN. A read's access time is the sum of six
stage delays of the mode that SPD selects at the CK rise: CK to WLEN, WLEN to
word line, word line to DONE, DONE to SAE, sense amp to output latch, and
output latch to DOUT into 20 fF. DOUT is unknown from the CK rise of a read
until that time has passed, holds the last word read otherwise, and is at high
impedance while OEN is high. The model adds the energy of each read and write
to `energy_pj` and gives the standby current in `leakage_ua`.

Each corner's figures are in rtl/wramlet_figures_CORNER.svh (tt, ss, ff, sf
and fs), which model_check writes from its block runs at that corner. The
model's parameter CORNER selects them, and tt is the default:

    wramlet_model #(.CORNER("ss")) memory (.CK(ck), .CSN(csn), ...);

Any other value stops the simulation with a fatal error. `make model-figures`
runs model_check at the five corners and copies the five files into rtl/.

The bench model_check (scripts/model_check.py) runs once a corner. It
simulates the blocks in two short decks for each mode, fast mode at the
corner's vdd and low-power mode at its vdd_lp, and one standby deck. The row
deck holds the sequencer's gate netlist, the word-line stop, both
predecoders, the 16 row drivers with one row of cells, the replica word-line
driver and the replica column, with 16 sense amps, output latches, precharge
devices and write drivers as the load of the control lines. It reads word 15
after one CSN-high edge, gives the first three stages, and then writes word
15. The column deck holds the extracted column slice with one output driver
into 20 fF, and the other 15 columns as loads. Its control lines come through
kit buffers, with DONE and LE placed after the word line by the row deck's
own delays. It writes 0 and 1, reads 0, 1 and 0, checks DOUT after each read,
and gives the last three stages of the slower DOUT edge.

The energy of an access is the charge that the analog blocks draw from VDD
in one cycle, times the supply: the row path's in the row deck, on its own
ammeter, and 16 times that of the column and its output driver in the column
deck. A write is the mean of the column deck's two writes and a read the
mean of its reads that take DOUT up and down, so a read changes every DOUT
bit. The standby current is that of the standby deck, the row path and one
column with every control line at its standby level, CSN high and CK
stopped, at the corner's vdd_lp. Its operating point is found with the
column's cells held in a checkerboard and the output latch held by .ic, and
a 50 ns transient then releases them; the row path's current and 16 times
the column's are the macro's. The run fails if a cell is not at its rails
at the end (doc/failures.rst, 9.3).

model_check then writes the corner's figures file in its run folder and
compiles the model twice in Icarus, reading one word in each mode: once
with that file in place of the committed one, and once as committed. The
access deck of the access bench runs at the same corner beside the block
decks. The figures below are each the difference of a model's fast-mode
access from the deck's tcq_ns, in percent, or of the committed figures from
the run's own.

| Figure | Model compiled with | Row |
|---|---|---|
| access_error_pct | the run's own figures | model_access (locked) |
| shipped_error_pct | the committed figures file of the corner | model_shipped_access (project) |
| file_drift_pct | largest difference of a committed figure from the run's own | model_file_drift (project, 1% or less) |

The table below gives model_check's figures at each corner from hand runs of
`signoff sim signoff/wramlet.toml model_check --corner C` on commit 5509c1b,
whose files they are. The CI run of 74036ea gave the same figures to the
digit, with shipped_error_pct equal to access_error_pct and file_drift_pct 0
at every corner. The transistor figure is the access deck's tcq_ns with the
extracted column slice. Energies are those of the analog blocks.

| Corner | Model, fast | Transistors, fast | Error | Model, low power | Read / write, fast | Read / write, low power | Standby |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V / 1.0 V, 27 C | 1.971 ns | 1.956 ns | 0.76 % | 3.228 ns | 2.876 / 1.396 pJ | 1.982 / 0.957 pJ | 0.0249 uA |
| ss, 1.08 V / 0.95 V, 0 C | 3.155 ns | 3.138 ns | 0.54 % | 5.086 ns | 2.256 / 1.118 pJ | 1.732 / 0.893 pJ | 0.0013 uA |
| ff, 1.32 V / 1.05 V, 85 C | 1.407 ns | 1.395 ns | 0.86 % | 2.233 ns | 3.621 / 1.799 pJ | 2.302 / 1.146 pJ | 1.669 uA |
| sf, 1.08 V / 0.95 V, 0 C | 2.488 ns | 2.475 ns | 0.54 % | 3.835 ns | 2.296 / 1.120 pJ | 1.761 / 0.860 pJ | 0.0140 uA |
| fs, 1.08 V / 0.95 V, 85 C | 2.519 ns | 2.500 ns | 0.76 % | 3.615 ns | 2.329 / 1.189 pJ | 1.812 / 0.923 pJ | 0.319 uA |

Before the files existed, the model shipped the tt figures alone, and read
in 1.976 ns at every corner: 37.0% short of the transistors at ss
(doc/failures.rst, 9.1).

The stages at tt and ss are listed below beside the access deck's own.

| Stage | tt, model | tt, transistors | ss, model | ss, transistors |
|---|---|---|---|---|
| CK to WLEN | 0.523 ns | 0.522 ns | 0.826 ns | 0.824 ns |
| WLEN to word line | 0.349 ns | 0.359 ns | 0.559 ns | 0.570 ns |
| word line to DONE | 0.117 ns | 0.112 ns | 0.187 ns | 0.181 ns |
| DONE to SAE | 0.111 ns | 0.121 ns | 0.185 ns | 0.207 ns |
| SAE to output latch | 0.743 ns | 0.596 ns | 1.187 ns | 0.961 ns |
| output latch to DOUT | 0.128 ns | 0.132 ns | 0.209 ns | 0.212 ns |

The transistors' stages are those of bit 0 in the last read, while CK to
DOUT is the slowest bit of three reads, so their stages need not add up to
it. The model's SAE-to-latch stage is longer than bit 0's, partly because
the column deck takes the slower DOUT edge, and its latch-to-DOUT stage is
shorter. model_check runs no low-power access deck, so the model's
low-power access is not compared with the transistors.

The composed figures were set against the whole-macro benches where those
ran. At tt, 1.2 V the active bench gives 2.951 pJ a read and 1.577 pJ a
write in the CI run of 187d75c, so the model's read is 2.5% and its write
11.5% lower. At tt one of the column deck's two writes flips its cell, the
active bench writes another pattern, and no run has split the difference. At ff,
85 C, 1.05 V the standby bench gives 1.637 uA in the same CI run, 1.9%
below the standby deck's 1.669 uA. At ss the standby deck's 0.00133 uA
agrees within 0.4% with a hand run of the whole core held in the same way,
and a reference at reltol=1e-5 agrees within 0.2% (doc/failures.rst, 9.3).

tb/march_tb.sv runs March C- over the 16 words on the model at its
default corner, tt, in fast mode at 100 MHz and in low-power mode at 20 MHz,
and reads DOUT 50 ps after the model's access time. `make march` runs it
(scripts/march.py) and gives 0 failures in each mode. With `python3
scripts/march.py --early` it reads 0.1 ns before the access time instead,
and all 80 reads of each mode fail, so the bench cannot pass by reading
early.

The planted fault tests/faults/wl_driver_long_channel.patch types the
channel length of the word-line driver's last two inverters as 1.30u instead
of 0.13u. A hand run of `signoff sim signoff/wramlet.toml model_check
--corner ss` on a patched copy gave the figures below, beside those of the
product (fast mode, ss, 1.08 V, 0 C). The access deck then misses the 4 ns
limit of access_ss, and the model moves with it.

| Figure | Product | Patched copy |
|---|---|---|
| WLEN to word line, model | 0.544 ns | 2.009 ns |
| word line to DONE, model | 0.179 ns | 0.363 ns |
| CK to DOUT, model | 2.524 ns | 4.177 ns |
| CK to DOUT, transistors (tcq_ns) | 2.508 ns | 4.158 ns |
| access_error_pct | 0.65 % | 0.46 % |
| low-power CK to DOUT, model | 4.149 ns | 6.338 ns |

At the other end of the row's temperature range, `signoff sim
signoff/wramlet.toml access --corner ss --at temp=85` on the patched copy
gave 4.604 ns against 2.50 ns for the product. The fault's own check by
`signoff run` was not run here.

## 6. Sequencer bench and flow

tb/sequencer_tb.sv is a self-checking testbench of rtl/ctrl.sv in Icarus,
with a behavioural array, replica, sense amps and output latch around it.
DONE rises after the word line's delay of the mode (WLEN to word line plus
word line to DONE, the tt figures that rtl/wramlet_timing.svh selects by
default) and falls after PCHB. The
kit's Verilog cells have zero delay, so tb/sequencer_tb.sdf gives the
hand-placed gates typical delays rounded from the kit's typical Liberty, and
the order of the enables shows in time. The bench checks the following and
prints each failure:

- the order of the enables in a read and a write (WLEN only once the address
  registers hold the cycle's values, WLEN falling at DONE in a read, then LE,
  SAE and PCHB in that order, and the write word line held until the CK
  fall);
- the CK-fall backstop of a read whose DONE never comes;
- a CSN-high edge, a change of SPD between cycles, and A, D and WEN changing
  in the high phase and at the falling edge;
- DOUT against a reference memory after every read.

The reset test runs the same bench from power-up with every register unknown,
gives one CK edge with CSN high, and counts the sequencer outputs that are
still X or Z after it. `make sequencer-tb` (scripts/sequencer_tb.py) gives
`failures = 0` and `unknown_outputs = 0`. With the planted logic fault
tests/faults/pchb_ahead_of_sense.patch, which drops SENSE and LE from the
terms that hold PCHB, a hand run gave `failures = 27`. Dropping only LE is not
a fault that any bench can see, because SENSE already holds until LE falls.
Zero-delay flops mean that the bench shows only that RA, RAB and RREAD hold
the cycle's values before WLEN rises. The margin itself comes from the
transistor runs (CK to WLEN against the address).

flow/run_flow.sh runs the kit's stock OpenROAD-flow-scripts flow on ctrl
with CORNERS = slow fast (the kit's slow_1p08V_125C and fast_1p32V_m40C
Liberty), a 5% early and late derate on cells and nets in flow/ctrl.sdc, and a
10 ns clock. It reads the router's violation count and the worst setup and
hold slack of each corner from the flow's own reports (scripts/flow_report.py)
and checks that every hand-placed cell is in the final netlist with its own
type. The flow's `make lvs` is not called, because it fails as installed. The
table below gives the flow's figures in the CI run of 7307ebd, where it took
4.0 minutes.

| Figure | Value |
|---|---|
| Routing violations | 0 |
| Setup slack, slow corner | 2.121 ns |
| Hold slack, slow corner | 0.466 ns |
| Setup slack, fast corner | 2.527 ns |
| Hold slack, fast corner | 0.168 ns |
| Standard-cell area | 2395 um2 |
| Die area | 10796 um2 |

The die is mostly the stock flow's margin for its power ring. To build the
clock tree, the flow's tree builder is kept off the flag's reset nets
(flow/cts.tcl), and the address and read flops are left free to be resized,
since marking them fixed stopped the tree builder. The flow inserts hold
buffers on the input paths, because the input delays count from the clock at
the port. The macro's own simulations use the Yosys netlist of `make ctrl`,
not the flow's.

## 7. Use

The macro needs these tools on the path: ngspice 45, Yosys with the kit's
standard cells, Icarus Verilog, Python 3 with NumPy, and `signoff`, the
project's sign-off command. The layout scripts and their tests run on the
Python named by PYTHON_EXE (default /opt/eda/bin/python3), which must have the klayout module.
Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN
means that every failing item is on the pending list.

Build the sequencer netlist and the generated benches, then run the whole macro at
the typical corner in both modes:

    make typical

Draw the column slice and its picture (KLayout's Python module is needed):

    make layout plot

Check the timed model against the transistors at one corner (about seven
minutes on two cores), and run March C- on the model:

    make model MODEL_CORNER=ss
    make march

After a change to a block, write each corner's figures file of the model
again and commit the five files in rtl/ (about eight minutes on eight
cores):

    make model-figures

Run the tests of the project's own scripts (CI runs this):

    make test

Measure the kit's rules LU.b and the wide-metal spacing on the drawn column
slice (build/layout/column_slice.gds), by scripts/rule_check.py. `make all`
runs it too:

    make rules

After a change to the slice drawing, write the replica's wire load again from
the extracted slice and commit spice/bitline_load.sp:

    make bitline-load

Run the second pattern in both modes at every corner and rewrite
doc/patterns.rst (about 25 minutes on eight cores, not part of CI):

    make patterns

Run the shortest bench of each block at the crossings of the ranges (ss at
0 C and ff at 85 C, both at 0.95 V) and rewrite doc/crossings.rst. This takes
about 20 minutes on two cores and is not part of CI:

    make crossings

CI (.ci/run) builds everything, runs the tests, runs `signoff run` on every
configuration in signoff/ with a quarter more runs at once than the machine
has cores (section 4), and prints signoff/pending.

## 8. Documents

doc/datasheet.rst is the macro's datasheet, with its plots (doc/*.png, each
made by a committed script named beside it).
doc/design_review.rst keeps the review findings and the runs that cover them.
doc/failures.rst keeps each design failure met, with its cause and fix.
doc/crossings.rst gives the figures of the crossing runs.
doc/patterns.rst gives the runs of the second pattern.
The references are cited by title and section: Design of a 6T SRAM cell and
driver for a memory compiler in 65 nm technology (chapters 2 to 5), and Memory
chip design using Cadence.
