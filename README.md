# wramlet

wramlet is a 256-bit (16 words by 16 bits) synchronous single-port 6T SRAM hard
macro on IHP SG13G2, built from sg13_lv devices only. It holds the equalizer taps
and link-training state of one lane of an optical-link transceiver. Pin SPD selects
a fast mode (1.08 V to 1.32 V, 100 MHz) or a low-power mode (0.95 V to 1.05 V,
20 MHz), and the macro enters standby with CSN high and the clock stopped.

Read timing comes from a replica column. Its replica cells discharge a replica
bitline that is loaded like a data bitline, and the DONE signal that it makes
enables the sense amplifiers through one local gate in each amp. SPD sets how many
replica cells fire (8 in fast mode, 4 in low-power mode), so the bitline split at
sense enable is larger where the supply and the cell current are lowest.

## 1. Block diagram

```
 CK CSN WEN SPD A D ─► ctrl (registers + sequencer, sg13g2_stdcell) ◄──────────── DONE
                          │ RA/RAB  RD  RSPD  PCHB WLEN WREN SENSE LE               │
                          ▼                                                         │
 RA/RAB ─► predecoders 2:4 ×2 ─► NAND2 + inverter word-line drivers ×16 ─► array 16×16
 WLEN RSPD ─► replica word-line driver ─► replica column (RBL, 8 or 4 cells) ─► DONE
 bitlines ─► precharge, write driver (RD, WREN), sense amp (SENSE·DONE) ─► output latch (LE) ─► DOUT (OEN)
```

| File | Block |
|---|---|
| spice/bitcell.sp | 6T cell, pull-down/pass-gate and pass-gate/pull-up W/L ratios of 1.5 |
| spice/replica_cell.sp | bitcell with QB tied to VDD, reads a 0 |
| spice/replica_column.sp | 16 replica cells on RBL, dummy periphery, word-line loads, DONE detector |
| spice/replica_wl_driver.sp | RWLF and RWLL through a predecoder and row driver of their own |
| spice/predecoder.sp | 2-to-4 NAND3 predecoder with WLEN |
| spice/wl_driver.sp | row NAND2 and three inverters, stage ratio 2.1, P/N 2.2 |
| spice/precharge.sp | two pull-up PMOS and an equalizer |
| spice/write_driver.sp | NMOS stacks on BL and BLB |
| spice/sense_amp.sp | cross-coupled latch, local SAE = SENSE·DONE, PMOS isolation |
| spice/output_driver.sp | output latch loaded by LE, tri-state driver for 20 fF |
| spice/column.sp | one bit column: 16 cells, precharge, write driver, sense amp |
| spice/core.sp | decoder, array, replica and periphery, with estimated wire loads |
| spice/wramlet.sp | top level: ctrl and core |
| rtl/ctrl.sv | input registers and sequencer, synthesised by `make ctrl` |

The pins are those of the specification (CK, CSN, WEN, OEN, SPD, A[3:0], D[15:0],
DOUT[15:0], VDD, VSS). The top-level subcircuit brings the control logic's supply
out as VDDL so that the benches can measure the analog blocks alone. Both are tied
to VDD in use.

## 2. Results

The table below gives each row of the specification with its latest figure. Every
figure is from the schematic (no layout is drawn yet), with the estimated wire loads
written in spice/core.sp and spice/column.sp, and names the run that made it. Runs
named `signoff sim` were made one bench at one corner while designing, and
`signoff run` is the whole configuration.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| rw_fast_tt | 0 bits | 0 bits | tt | met |
| rw_fast | 0 bits | 0 bits at tt, ff, fs; no value at ss, sf (simulator stopped) | all five | open |
| rw_lp_tt | 0 bits | 16 bits (word 15 read as 0x0000) | tt | open |
| rw_lp | 0 bits | 16 at tt, 160 at sf; no value at ss, ff, fs | all five | open |
| access_ss | 4 ns or less | 3.28 ns at 0 C, 3.38 ns at 85 C | ss, 1.08 V | met on the schematic |
| split_fast | 1.5x or more | 26.3x worst; both ss samples gave no value | all five, 2 samples | open |
| split_lp | 1.5x or more | 26.3x worst; one sf and one ss sample gave no value | all five, 2 samples | open |
| read_snm | 50 mV or more | 147.2 mV worst of 32 (fs) | all five, 32 samples | met |
| hold_snm | 50 mV or more | 341.3 mV worst of 32 (ff) | all five, 32 samples | met |
| write_margin | 120 mV or more | 195.3 mV worst of 32 (sf) | all five, 32 samples | met |
| standby_leakage | 3 uA or less | 1.99 uA | ff, 85 C, 1.05 V | met |
| standby_leakage_stretch | 1 uA or less | 1.99 uA | ff, 85 C, 1.05 V | stretch, missed |
| active_power | 250 uW or less | 243.4 uW | tt, 1.2 V, 27 C | met |
| rw_200mhz_stretch | 0 bits | 48 bits | ss, 1.08 V | stretch, missed |

All figures come from one `signoff run signoff/wramlet.toml` of .ci/run on a
clean clone, on the schematic. The largest sense-amp offset of 128 amps was
18 mV to 26 mV in every sample that ran, and the least bitline split at sense
enable 578 mV or more, so the replica fires sense enable later than the split
needs. The rows model_access, the sequencer's bench and reset test, both March
rows and the flow rows have no bench yet.

Every figure at every corner is in build/signoff/wramlet/spec/table.md after
`signoff run`.

The stretch rows are printed by `signoff run` and gate nothing. Rows not yet met,
and parts not yet built, are listed in signoff/pending, which CI prints.

## 3. Run times

Each bench was timed once at one corner on this machine, one ngspice thread a run.
The plan budgets 12 minutes for a whole-macro run and 2 minutes for the access,
active and standby runs. The whole-macro runs are over that budget, and the
item stays open in signoff/pending.

| Bench | Corner | Wall time |
|---|---|---|
| macro_fast | tt | 17.9 min |
| macro_fast | ff | 16.6 min |
| macro_lp | tt | 23.0 min |
| macro_lp | sf | 23.8 min |
| access | ss, 85 C | 2.9 min |
| active | tt | 4.9 min |
| standby | ff, 85 C | 7.7 min |
| sense_fast | tt, one sample | 4.2 min |
| sense_lp | tt, one sample | 5.1 min |
| cell_snm, cell_write | tt, one sample | about 1 s |

These are the times of the CI run on a clean clone, with eight runs in parallel
on eight cores.

## 4. Use

The macro needs these tools on the path: ngspice 45, Yosys with the kit's
standard cells, Python 3, and `signoff`, the project's sign-off command. Only the
last line of `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that
every failing item is on the pending list.

Build the sequencer netlist and the generated benches, then run the whole macro at
the typical corner in both modes:

    make typical

Run the tests of the project's own scripts (CI runs this):

    make test

CI (.ci/run) builds everything, runs the tests, runs `signoff run` on every
configuration in signoff/, and prints signoff/pending.

## 5. Documents

doc/design_review.rst keeps the review findings and the runs that cover them.
doc/failures.rst keeps each design failure met, with its cause and fix.
The references are cited by title and section: Design of a 6T SRAM cell and
driver for a memory compiler in 65 nm technology (chapters 2 to 5), and Memory
chip design using Cadence.
