.. ============================================================================
.. datasheet.rst  wramlet macro datasheet
.. ============================================================================

wramlet datasheet
=================

wramlet is a 256-bit synchronous single-port static RAM of 16 words by 16 bits
on IHP SG13G2, built from sg13_lv devices only. It holds the equalizer taps and
link-training state of one lane of an optical-link transceiver. The macro runs
in a fast mode (1.08 V to 1.32 V, 100 MHz) or a low-power mode (0.95 V to
1.05 V, 20 MHz), chosen by pin SPD, and keeps its data in standby at the
low-power supply.

The figures of this datasheet come from the ``signoff run
signoff/wramlet.toml`` that CI (.ci/run) made on a clean clone of commit
526403b (the CI run) unless a table names another run. Tables renewed from
the CI run of commit 7307ebd (the third CI run), whose design has the
power-up hold and whose level decks factor with KLU, say so, as do tables
from the CI run of commit e8963ee (the second CI run), whose design holds the
end request by its grant; the third run's verdict is in the README, section
4. The CI run of 526403b ended in SIGNOFF
FAIL on simulator stops (README, section 3). Tables not yet renewed at all
give the CI run of commit 57cc3e6, on the design before one replica word
line a read, the output latch of two AOI21 gates and the mutex. In these runs
every deck of the macro simulated the extracted column slice (Magic,
capacitance only) in all 16 columns and the schematic of every other block,
with the slice's extracted BL wiring on the replica bitline, and such figures
are said to be on the extracted column. The cell benches are schematic.

1. Design
---------

The array has 16 rows and 16 bit columns with no column mux, and one replica
column that times every read. An access starts at the rising edge of CK, when
the control block registers A, D, WEN, CSN and SPD, and ends in the low phase
of the clock. Between accesses every bitline is precharged and equalized to
VDD.

A read turns on one word line and, with it, a replica word line. The replica
cells discharge the replica bitline (RBL), which is loaded like a data bitline,
and one inverter on RBL makes DONE. A gate in each sense amp makes the sense
enable (SAE) from SENSE and DONE, DONE also ends the word line through a gate
in the core, and the output latch enable (LE) rises with DONE's grant from a
mutex in the core. SPD chooses the replica word line that fires, RWLF with 8
cells in fast mode or RWLL with 2 cells in low-power mode. In low-power
mode the replica discharge is then most of the time from word line to sense
enable, so sense enable comes later where the supply and the cell current are
lowest. The word-line enable (WLEN) follows a cycle register clocked with the
address registers, so the access path holds no fixed delay cell.

The block diagram is shown below.

::

    CK CSN WEN SPD A D --> ctrl: input registers and sequencer (sg13g2_stdcell) <---- DONE
                             | RA/RAB  RD  RSPD  RREAD  PCHB  WLEN  WREN  SENSE  LE     |
                             | LE and end requests --> mutex --> LE and end grants --> ctrl
                             v                                                          |
    RA/RAB --> 2:4 predecoders x2 --> NAND2 and inverter word-line drivers x16 --> array 16 x 16
    WLEN RSPD RREAD --> replica word-line drivers --> replica column (RBL, 8 or 2 cells) --> DONE
    BL/BLB --> precharge, write driver (RD, WREN), sense amp (SAE = SENSE.DONE)
           --> output latch (LE) --> tri-state driver (OEN) --> DOUT[15:0]

2. Pins
-------

The pins are listed below. The pin set follows Design of a 6T SRAM cell and
driver for a memory compiler in 65 nm technology, chapter 5.

==========  =========  ==========================================================
Pin         Direction  Function
==========  =========  ==========================================================
CK          input      Clock. An access starts at the rising edge, and the
                       bitlines precharge while CK is low.
CSN         input      Chip select, active low, sampled at the CK rising edge.
                       High at an edge idles the macro and resets the sequencer.
WEN         input      Write enable, active low, sampled at the CK rising edge.
OEN         input      Output enable, active low and asynchronous. High leaves
                       DOUT at high impedance.
SPD         input      Mode, sampled at the CK rising edge. High selects fast
                       mode and low selects low-power mode.
A[3:0]      input      Word address, sampled at the CK rising edge.
D[15:0]     input      Write data, sampled at the CK rising edge.
DOUT[15:0]  output     Data of the last read, held through writes and standby,
                       rated for 20 fF on each pin.
VDD, VSS    supply     One supply for the array, periphery and control logic.
==========  =========  ==========================================================

The top-level subcircuit brings the control logic's supply out as VDDL so that
benches can measure the analog blocks alone. VDDL is tied to VDD in use.

3. Modes and standby
--------------------

The operating modes are listed below. The corners of sign-off take the fast
supply at 1.08 V (ss, sf, fs), 1.20 V (tt) and 1.32 V (ff), and the low-power
supply at 0.95 V, 1.00 V and 1.05 V on the same corners.

=========  =====  ================  =======  =============  ===========
Mode       SPD    VDD               Clock    Replica cells  Temperature
=========  =====  ================  =======  =============  ===========
Fast       high   1.08 V to 1.32 V  100 MHz  8              0 C to 85 C
Low power  low    0.95 V to 1.05 V  20 MHz   2              0 C to 85 C
Standby    any    0.95 V to 1.05 V  stopped  none           0 C to 85 C
=========  =====  ================  =======  =============  ===========

SPD is registered at the CK rising edge with the address, so the mode can
change from one access to the next with no idle cycle. Low-power mode also
works at any fast-mode supply, while fast mode is not rated below 1.08 V. SPD
must therefore be low before VDD falls below 1.08 V, and it may rise only once
VDD is above 1.08 V again.

Standby is entered by one CK rising edge with CSN high, after which the clock
can stop at either level and VDD can be lowered to the low-power range. The
sequencer then holds PCHB low, so every bitline stays precharged, and WLEN,
WREN, SENSE and LE stay low. DOUT keeps the last read while OEN is low. Note
that a clock stopped high after a write edge is not standby, because the word
line of a write stays on until CK falls.

The macro has no reset pin. After power-up, at least one CK rising edge with
CSN high must be given before the first access, and that edge brings every
sequencer output to a known level. An internal power-up hold clears the
cycle flag while the supply rises within about 1 ns (0.6 ns to 1.6 ns over
the corners); after a slower ramp the flag is cleared by its own logic, at
the latest by the edge with CSN high, which is needed either way.

4. Timing
---------

4.1 Clock
~~~~~~~~~

The clock requirements are listed below. A read loads the output latch once
its DONE has come, and a mutex in the macro arbitrates DONE against the CK
falling edge. A read whose DONE wins loads the whole word into the output
latch, and a read whose DONE comes after the falling edge ends with the word
line off and DOUT unchanged. DOUT is never left between the two words. The
late-DONE benches step the CK high time in 2 ps steps across the point where
DONE meets the falling edge, in each mode at its lowest supply and 0 C, and
the least CK high time at which DOUT takes the new word is given below with
its margin to the half period of the specified clock. Those figures read
about 2% to 4% long at the benches' simulator options, so they are upper
bounds. A read whose DONE loses to the falling edge ends about 4 ns after
it at ss, 1.08 V, so the CK low time must be at least that long. The specified
clocks give 5 ns and 25 ns.

=========================  =========  ==============
Parameter                  Fast mode  Low-power mode
=========================  =========  ==============
Clock period               10 ns      50 ns
CK high time, least rated  5 ns       25 ns
=========================  =========  ==============

The least CK high time at 0 C is given below for each process corner, from
runs on the design of the third CI run (commit 7307ebd) at the present limit
of 200 Newton iterations a time point: low power at ss, sf and fs from
``make late-done`` on commit f7fd8c0, the rest from hand runs, which gave
the same figures as the earlier runs at 50 (the third CI run for fast mode
at ss). The low-power ss run of the third CI run stopped in its fine sweep
on a simulator step while the mutex was metastable (doc/failures.rst,
4.27); at 200 it runs through. Every run counted 0 reads at neither word
and 0 runt LE pulses (README, section 2).

=======  ================  =============  =================  =============
Process  Fast, 1.08 V      Margin, 5 ns   Low power, 0.95 V  Margin, 25 ns
=======  ================  =============  =================  =============
tt       1.390 ns          3.61 ns        2.222 ns           22.78 ns
ss       1.752 ns          3.25 ns        2.976 ns           22.02 ns
ff       1.098 ns          3.90 ns        1.678 ns           23.32 ns
sf       1.380 ns          3.62 ns        2.252 ns           22.75 ns
fs       1.396 ns          3.60 ns        2.214 ns           22.79 ns
=======  ================  =============  =================  =============

4.2 Read access
~~~~~~~~~~~~~~~

Read access is taken from the CK rising edge to the slowest DOUT bit at half
the supply, with 20 fF on every DOUT pin, on the extracted column. The table
below gives the access bench at ss (the row access_ss) and the access deck
that model_check runs at each corner, all in fast mode at the corner's own
supply and temperature, from the CI run. The low-power figures are the
timed model's at each corner (section 9, hand runs of model_check on commit
5509c1b). No low-power access of the transistors has been run on the
present design, and no row holds one.

========  =======================  =====================  ===============================
Corner    Fast mode, transistors   Low-power mode, model  Low-power mode, transistors
========  =======================  =====================  ===============================
tt        1.961 ns at 1.20 V       3.228 ns at 1.00 V     not run
ss        3.144 ns at 1.08 V, 0 C  5.086 ns at 0.95 V     not run on the present design
ss, 85 C  3.128 ns at 1.08 V       not run                not run
ff        1.399 ns at 1.32 V       2.233 ns at 1.05 V     not run on the present design
sf        2.479 ns at 1.08 V       3.835 ns at 0.95 V     not run
fs        2.508 ns at 1.08 V       3.615 ns at 0.95 V     not run
========  =======================  =====================  ===============================

The specification limits the fast-mode access to 4 ns at ss, 1.08 V.

4.3 Read stages
~~~~~~~~~~~~~~~

The access bench prints each stage of its last read, and the table below
sets the stages beside their budget. The figures are the access bench's at
ss, 1.08 V, 0 C in the CI run of commit 526403b, on the extracted column.

=====================================  =======  =============
Stage                                  Budget   Fast, ss, 0 C
=====================================  =======  =============
CK to WLEN                             0.85 ns  0.825 ns
WLEN to word line                      0.5 ns   0.573 ns
word line to DONE                      0.4 ns   0.182 ns
DONE to SAE                            0.1 ns   0.207 ns
SAE to output latch (sense and latch)  0.4 ns   0.964 ns
output latch to DOUT                   0.5 ns   0.212 ns
=====================================  =======  =============

In fast mode, three stages run over their share of the budget (WLEN to word
line by 73 ps, DONE to SAE by 107 ps and the sense and latch stage by 564 ps,
which now holds the mutex and the grant's path to LE), and the whole read
stays 0.86 ns inside the specification's 4 ns. The budget
applies to fast mode only. The stages are those of bit 0 in the last read,
while CK to DOUT is the slowest bit of three reads. The read at ss is shown
below.

.. image:: read_ss.png
   :alt: CK, WL15, RBL, DONE, SAE and DOUT0 of a read at ss, 1.08 V, 0 C

The plot is made by scripts/plot_read.py from the read_wave.dat that the access
bench writes in its run folder at ss, 1.08 V, 0 C (the access run at that
corner in the CI run of commit 57cc3e6, extracted column, before the mutex). The word line ends about 0.9 ns after
it rises, once DONE has stopped it, and RBL stays low until the precharge of
the CK low phase.

4.4 Input setup and hold
~~~~~~~~~~~~~~~~~~~~~~~~

Every input except OEN is captured by a register of the control block at the
CK rising edge. The setup and hold times at the pins below come from the
stock OpenROAD flow's own timing of the routed control block (``signoff sim
signoff/wramlet.toml flow``), at the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5% derate and the clock uncertainty of
flow/ctrl.sdc (0.20 ns for setup, 0.05 ns for hold). Each figure is the worst
input of its group, in ns. A negative hold time means that the input may
change that long before the CK edge.

=======  ===========  ==========  ===========  ==========
Input    Setup, slow  Hold, slow  Setup, fast  Hold, fast
=======  ===========  ==========  ===========  ==========
A[3:0]   0.804        -0.278      0.449        -0.095
D[15:0]  0.840        -0.274      0.469        -0.092
WEN      0.796        -0.286      0.446        -0.097
CSN      0.851        -0.293      0.471        -0.109
SPD      0.784        -0.284      0.447        -0.096
=======  ===========  ==========  ===========  ==========

These figures hold for the flow's netlist, whose hold repair put delay gates on
the inputs. The transistor-level runs of the macro use the control block as
synthesized by Yosys without that repair, and there the address registers
must settle before WLEN, which the access bench shows as CK to WLEN.

5. Power
--------

Active power and energy were taken by the active bench in the CI run at
tt, 1.2 V, 27 C and 100 MHz, with reads and writes alternating and 20 fF on
every DOUT pin, on the extracted column. The analog blocks are measured on
their own supply, as the specification counts them, and the control logic's
supply (VDDL) is given beside them. The energies are those of the analog
blocks, averaged over the bench's reads and writes.

========================================  =============  =============
Figure                                    Analog blocks  Control logic
========================================  =============  =============
Active power, alternating read and write  228.7 uW       124.0 uW
Energy per read                           2.96 pJ        not measured
Energy per write                          1.61 pJ        not measured
========================================  =============  =============

The specification allows 250 uW of active power for the analog blocks, so
the margin is 21.3 uW (8.5%). No whole-macro energy run in low-power mode
has been made; the timed model's energies of each mode, from block runs,
are in section 9.

Standby leakage is taken with CSN high and the clock stopped, after the array
has been written and read. The row standby_leakage runs at ff, 85 C, 1.05 V in
the CI run. The other corners come from ``signoff sim signoff/wramlet.toml
standby --corner C`` at the corner's own temperature and low-power supply,
run by hand on commit 4c14363, the design before the row drivers' longer last
PMOS, so they are a little high for the present design.

=======  ===========  ======  =============  =============  ========
Process  Temperature  Supply  Analog blocks  Control logic  Run
=======  ===========  ======  =============  =============  ========
ff       85 C         1.05 V  1.637 uA       0.566 uA       CI run
fs       85 C         0.95 V  0.331 uA       0.072 uA       hand run
tt       27 C         1.00 V  0.035 uA       0.010 uA       hand run
sf       0 C          0.95 V  0.023 uA       0.007 uA       hand run
ss       0 C          0.95 V  0.008 uA       0.002 uA       hand run
=======  ===========  ======  =============  =============  ========

The 272 cells of the array and replica take 0.837 uA of the ff figure and the
periphery 0.800 uA, as the standby bench prints them from a cell holding 1,
one holding 0 and one replica cell on their own ammeters (schematic), scaled
by their counts. The ff figure meets
the specification's 3 uA and misses the 1 uA stretch goal.

6. Cell stability
-----------------

The bitcell has a pull-down to pass-gate ratio of 1.5 and a pass-gate to
pull-up ratio of 1.5 (pull-up 0.30/0.13 um, pass gate 0.45/0.13 um, pull-down
0.675/0.13 um). Read SNM and hold SNM are the smaller lobe of the butterfly,
and the write margin is the highest bitline voltage that still flips the
cell, worse of the two sides, as in Design of a 6T SRAM cell and driver for a
memory compiler in 65 nm technology, chapter 2. Each figure below is the worst
of 32 fixed-seed mismatch samples at 0.95 V on the schematic cell, from the
sign-off run.

=======  ===========  ========  ========  ============
Process  Temperature  Read SNM  Hold SNM  Write margin
=======  ===========  ========  ========  ============
tt       27 C         181.5 mV  378.3 mV  249.5 mV
ss       0 C          195.8 mV  401.8 mV  221.9 mV
ff       85 C         153.7 mV  341.3 mV  281.8 mV
sf       0 C          205.9 mV  390.6 mV  195.3 mV
fs       85 C         147.2 mV  341.8 mV  313.1 mV
limit                 50 mV     50 mV     120 mV
=======  ===========  ========  ========  ============

The worst figures are the read SNM at fs, the hold SNM at ff and the write
margin at sf. The butterflies at 0.95 V are shown below at tt and fs for the
first mismatch sample.

.. image:: butterfly.png
   :alt: read and hold butterflies of the bitcell at 0.95 V, tt and fs

The plot is made by scripts/plot_butterfly.py, which runs the cell_snm bench
through ``signoff sim`` at both corners (schematic cell).

7. Sense margin
---------------

The sense margin is the least bitline split at sense enable over a 16-column
read, divided by the largest offset of 128 untrimmed sense amps of the same
mismatch draw. The offsets are swept 30 mV below the held level of the
undischarged bitlines at the read's own sense enable, on a 4 mV grid. Fast
mode is held at 1.08 V and low-power mode at 0.95 V, and the specification
needs 1.5 times or more at every corner. The table below gives the word line
to SAE time and the least split of sample 1, and the largest offset and the
least ratio of the two samples, from the sign-off run on the extracted column
(splits and offsets in mV).

======  ===============  =====  ======  =======  ====================  =====  ======  =======
Corner  Fast, WL to SAE  Split  Offset  Ratio    Low power, WL to SAE  Split  Offset  Ratio
======  ===============  =====  ======  =======  ====================  =====  ======  =======
tt      0.299 ns         708    34      19.62 x  0.667 ns              866    26      32.42 x
ss      0.389 ns         733    34      20.82 x  0.944 ns              900    34      25.98 x
ff      0.230 ns         640    34      17.51 x  0.480 ns              799    34      22.68 x
sf      0.295 ns         618    34      17.51 x  0.711 ns              827    26      30.60 x
fs      0.303 ns         753    34      20.75 x  0.630 ns              880    34      25.39 x
======  ===============  =====  ======  =======  ====================  =====  ======  =======

The least ratios are 17.51 x in fast mode (ff and sf, sample 2) and 22.68 x
in low-power mode (ff, sample 2). The largest offsets lie between 26 mV and
34 mV.

SPD moves sense enable by changing the number of replica cells. The sense_fast
bench reads the same row a second time in low-power mode at 1.08 V, and the
table below sets that read beside the fast-mode read at the same supply
(sample 1, sign-off run, extracted column).

======  ===============  ====================  ===========  ================
Corner  Fast, WL to SAE  Low power, WL to SAE  Fast, split  Low power, split
======  ===============  ====================  ===========  ================
tt      0.299 ns         0.463 ns              708 mV       974 mV
ss      0.389 ns         0.603 ns              733 mV       1013 mV
ff      0.230 ns         0.362 ns              640 mV       898 mV
sf      0.295 ns         0.474 ns              618 mV       938 mV
fs      0.303 ns         0.458 ns              753 mV       983 mV
======  ===============  ====================  ===========  ================

At the same supply, low-power mode fires sense enable 1.5 to 1.6 times later
and gives a split 1.3 to 1.5 times larger. The splits and 1.5 times the
largest offset are plotted against corner below for both modes.

.. image:: split.png
   :alt: least split and 1.5 times the largest offset against corner, both modes

The plot is made by scripts/plot_split.py from the sense_fast and sense_lp runs
of the sign-off run's folder.

8. Area
-------

The column slice (16 cells, precharge, write driver and sense amp) is drawn by
layout/column_slice.py, and it passed DRC and LVS in the sign-off run of the
column_slice configuration. The rest of the macro is not drawn, so the macro's
area is a floorplan estimate, built up as the table below shows.

=======================================  ==========  ==============================================
Part                                     Area        Basis
=======================================  ==========  ==============================================
bitcell                                  7.56 um2    drawn, 4.94 um x 1.53 um
column slice                             572.9 um2   drawn, 12.52 um x 45.76 um
16 data columns                          9,167 um2   16 slices side by side, 200.3 um x 45.76 um
replica column                           754 um2     one slice for RBL, its replica cells and
                                                     periphery copy, and 24 word-line load cells
                                                     at the bitcell's area
row decoder and word-line drivers        1,807 um2   224 transistors at 8.07 um2 each
replica word-line drivers                742 um2     92 transistors at 8.07 um2 each
output drivers                           1,807 um2   224 transistors at 8.07 um2 each
control-line buffers, word-line stop     87 um2      seven kit cells at their LEF sizes
sequencer (ctrl)                         4,349 um2   core of the OpenROAD flow's routed block
                                                     (2,346 um2 of standard cells)
macro, estimate                          18,714 um2  sum of the rows above the bitcell and slice
=======================================  ==========  ==============================================

The undrawn blocks are counted at the density of the drawn periphery, which
holds 32 transistors in the 12.52 um by 20.62 um below the array, or 8.07 um2
a transistor. The estimate leaves out wiring channels between blocks, a supply
ring and pin access, and the word-line drivers' wide last stages (up to
7.7 um) will take more than the average. The slice is 2.5 cell pitches wide,
because its periphery is wider than the cell, so a row of 16 abutted slices is
about 200 um long. That is longer than the wire assumed for the loads in
spice/core.sp (40 um on each word line and 60 um on the control lines), so
those loads must be taken again once the floorplan is drawn. The drawn slice
is shown below.

.. image:: column_slice.png
   :alt: drawn column slice, array above and periphery below

The picture is made by layout/plot_slice.py (``make plot``) from the GDS that
``make layout`` writes.

9. Timed model
--------------

The timed SystemVerilog model (rtl/wramlet_model.sv) gives the read access
time, the energy of each access and the standby current as real values. Its
access time is the sum of six stage delays of the mode that SPD selects (CK to
WLEN, WLEN to word line, word line to DONE, DONE to SAE, sense and latch,
output latch to DOUT). DOUT is unknown from the CK rise of a read until that
time has passed. Each access adds its energy to ``energy_pj``, and
``leakage_ua`` holds the standby current.

The figures of each process corner are in rtl/wramlet_figures_CORNER.svh,
and the model's parameter CORNER selects one of tt (the default), ss, ff, sf
and fs, for example ``wramlet_model #(.CORNER("ss"))``. Any other value stops
the simulation. Each corner's file is written by the model_check bench from
block runs at that corner's supplies and temperature: the row path with the
sequencer's gate netlist, predecoders, row drivers and replica, and the
extracted column slice with its output latch and driver into 20 fF, in each
mode, and a standby deck of the row path and one column. The energies are
the charge that the analog blocks draw from VDD in one cycle, for a write
and for a read that changes every DOUT bit, and the standby current is taken
with CSN high and the clock stopped at the low-power supply. The logic's
supply is not counted.

model_check compares the fast-mode access of the model as delivered with the
access deck's at the same corner. The specification requires agreement
within 15% at every corner, and the project requires each delivered figure
to lie within 1% of the same figure of the bench's own block runs. The table
below gives model_check's figures in hand runs of ``signoff sim
signoff/wramlet.toml model_check`` at each corner on commit 5509c1b, whose
files they are, with the transistors on the extracted column. The CI run of
commit 74036ea gave the same figures, and every delivered figure equal to
the bench's own.

======  ============  =================  ===========  =====  ================  ==================  ==================  ==========
Corner  Supplies      Transistors, fast  Model, fast  Error  Model, low power  Read/write, fast    Read/write, low     Standby
======  ============  =================  ===========  =====  ================  ==================  ==================  ==========
tt      1.20/1.00 V   1.956 ns           1.971 ns     0.76%  3.228 ns          2.876/1.396 pJ      1.982/0.957 pJ      0.0249 uA
ss      1.08/0.95 V   3.138 ns           3.155 ns     0.54%  5.086 ns          2.256/1.118 pJ      1.732/0.893 pJ      0.0013 uA
ff      1.32/1.05 V   1.395 ns           1.407 ns     0.86%  2.233 ns          3.621/1.799 pJ      2.302/1.146 pJ      1.669 uA
sf      1.08/0.95 V   2.475 ns           2.488 ns     0.54%  3.835 ns          2.296/1.120 pJ      1.761/0.860 pJ      0.0140 uA
fs      1.08/0.95 V   2.500 ns           2.519 ns     0.76%  3.615 ns          2.329/1.189 pJ      1.812/0.923 pJ      0.319 uA
======  ============  =================  ===========  =====  ================  ==================  ==================  ==========

The model's SAE-to-latch stage is longer than bit 0's in the access deck,
partly because the column deck takes the slower DOUT edge, and its
latch-to-DOUT stage is shorter, so the two partly cancel. No low-power
access of the transistors is compared with the model. At tt, 1.2 V the
model's read and write energies lie 2.5% and 11.5% below the active bench's
(section 5), and at ff, 85 C its standby current lies 2.0% above the
standby bench's. March C- on the model over the 16 words gives 0 failures
in fast mode at 100 MHz and in low-power mode at 20 MHz at the default
corner, reading DOUT 50 ps after the model's access time, and every read
fails when DOUT is read 0.1 ns before it.

10. Verification summary
------------------------

The table below lists every row of the locked sign-off limits, and the
project's own rows, with its limit, the corners it runs at and the worst
figure of the third CI run (commit 7307ebd). Stretch rows are printed and
gate nothing.

=======================  ==============  ============================  ============  =================
Row                      Limit           Corners                       Worst figure  Status
=======================  ==============  ============================  ============  =================
rw_fast_tt               0 bits          tt                            0 bits        met
rw_lp_tt                 0 bits          tt, vdd_lp                    0 bits        met
rw_fast                  0 bits          all five                      0 bits        met
rw_lp                    0 bits          all five, vdd_lp              0 bits        met
access_ss                4 ns or less    ss, 1.08 V, 0 C and 85 C      3.144 ns      met
split_fast               1.5 x or more   all five, 1.08 V, 2 samples   17.94 x       met
split_lp                 1.5 x or more   all five, 0.95 V, 2 samples   18.00 x       met
read_snm                 50 mV or more   all five, 0.95 V, 32 samples  147.2 mV      met
hold_snm                 50 mV or more   all five, 0.95 V, 32 samples  341.3 mV      met
write_margin             120 mV or more  all five, 0.95 V, 32 samples  195.3 mV      met
standby_leakage          3 uA or less    ff, 85 C, 1.05 V              1.637 uA      met
active_power             250 uW or less  tt, 1.2 V, 27 C               226.4 uW      met
model_access             15% or less     all five                      0.86%         met
model_shipped_access     15% or less     all five                      0.86%         met (project row)
model_file_drift         1% or less      all five                      0%            met (project row)
sequencer_bench          0 checks        none, logic                   0             met
sequencer_reset          0 bits          none, logic                   0             met
march_fast               0 reads         none, model                   0             met
march_lp                 0 reads         none, model                   0             met
flow_routing             0 violations    flow's own                    0             met
flow_setup_slow          0 ns or more    flow's slow, 5% derate        2.121 ns      met
flow_hold_slow           0 ns or more    flow's slow, 5% derate        0.466 ns      met
flow_setup_fast          0 ns or more    flow's fast, 5% derate        2.527 ns      met
flow_hold_fast           0 ns or more    flow's fast, 5% derate        0.168 ns      met
standby_leakage_stretch  1 uA or less    ff, 85 C, 1.05 V              1.637 uA      stretch, missed
rw_200mhz_stretch        0 bits          ss, 1.08 V                    64 bits       stretch, missed
powerup_outputs          0 nets          all five, both modes          0 nets        met (project row)
late_done_fast_reads     0 reads         ss in that run                0 reads       met at ss (project row)
late_done_fast_le        0 pulses        ss in that run                0 pulses      met at ss (project row)
late_done_lp_reads       0 reads         ss in that run                stopped       open (project row)
late_done_lp_le          0 pulses        ss in that run                stopped       open (project row)
=======================  ==============  ============================  ============  =================

The three model rows give the CI run of commit 74036ea, whose model is
delivered with a figures file for each corner (section 9); in the third CI
run model_access gave 0.91% with a model built from the bench's own
block runs. The late-DONE rows ran at ss only in that run, and are out of the CI
configuration since, because with them CI takes more than 120 minutes;
``make late-done`` runs them at every corner outside CI (signoff/pending,
late_done_rows). In the 200 MHz stretch run four of the
back-to-back reads did not start and DOUT kept the previous word: DONE of
each read falls only after the next CK rise, as the replica bitline's
precharge does not end in the 2.5 ns low phase, so each read starts later,
until the cycle flag's reset, whose chain the power-up hold's gate
lengthens, is released too close to a rise (doc/failures.rst, 4.28); it
read 0 bits wrong before the power-up hold. The CI run of commit fa4e80b,
whose configuration has no late-DONE rows and whose design and decks are
otherwise those of the third CI run, gave the same worst figure for every
other row of this table, and its macro configuration ended in SIGNOFF PASS
(README, section 4). So did the CI run of commit f7fd8c0, whose level decks
allow 200 Newton iterations a time point in place of 50 and whose design is
that of the third CI run. The CI run of commit 187d75c, whose decks that time edges or
measure a split integrate with the trapezoidal rule and end after their
last measured edge, ended in SIGNOFF PASS in 103.7 minutes with access_ss
3.138 ns, split_fast 17.89 x, split_lp 17.99 x and model_access 0.93%, and
the worst figure of every other row as in the table (README, sections 2
to 4).
In the third CI run the column slice's configuration ended in SIGNOFF PASS
(DRC, LVS, extraction and slice_rw at every corner), and the three planted
faults of the macro's configuration (a bitcell with its pass-gate and
pull-up widths exchanged, precharge released ahead of the sense enables, and
a word-line driver with a tenfold channel length) were each caught by their
rows. The macro's configuration ended in SIGNOFF FAIL on the two low-power
late-DONE rows alone (README, section 4).

The design is not finished in the following respects, which users of this
datasheet should know. The slice is wider than the cell, so the floorplan and
the core's wire loads are estimates. The drawn sense amp's own offset is not
counted in the split rows.
