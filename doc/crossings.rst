.. ============================================================================
.. crossings.rst  shortest benches at the range crossings
.. ============================================================================

Crossings
=========

The macro works from 0 C to 85 C, and in low-power mode from 0.95 V to 1.05 V.
The shortest bench of each block was run once at the two crossings that these
ranges allow with the slow and fast processes: ss at 0 C and ff at 85 C, each
with the low-power supply (vdd_lp) at 0.95 V. The rows of the cell benches and
of the low-power sense bench already hold vdd_lp at 0.95 V at every corner, so
those runs repeat sign-off conditions. The low-power read access has no row
and is run at the crossings only. The macro benches simulate the extracted
column slice in all 16 columns and the schematic of every other block, with
the slice's extracted BL wiring on RBL. The cell benches are schematic.

1. Runs
-------

The runs were made from commit abcb753 by ``make crossings``, which runs
scripts/crossings.py. That script calls ``signoff sim`` once for each bench and
crossing, one ngspice thread a run and two runs at a time, and writes this page.
The cell benches draw the 32 fixed-seed mismatch samples of their rows. The
sense bench draws two samples, the fewest that ``signoff sim`` takes, and the
low-power access bench runs once without mismatch. A run that exits with an
error, prints no figure or reports a failed measure is written as failed.
Each run is

    signoff sim signoff/wramlet.toml BENCH --corner PROCESS --at temp=TEMPERATURE
        --at vdd_lp=0.95 --samples SAMPLES -j 1 --out FOLDER

and the table below gives its exit status and wall time in minutes, with
other simulations sharing the machine.

==========  =======  ===========  =======  ====  =======
Bench       Process  Temperature  Samples  Exit  Minutes
==========  =======  ===========  =======  ====  =======
cell_snm    ss       0 C          32       0     0.4
cell_snm    ff       85 C         32       0     0.4
cell_write  ss       0 C          32       0     0.2
cell_write  ff       85 C         32       0     0.2
sense_lp    ss       0 C          2        0     14.5
sense_lp    ff       85 C         2        0     13.5
access_lp   ss       0 C          nominal  0     4.9
access_lp   ff       85 C         nominal  0     4.1
==========  =======  ===========  =======  ====  =======

2. Results
----------

The table below gives the worst figure of each run against its limit. The
limits are those of the specification's rows, except the low-power access
time, which no row holds and which is judged against the 50 ns cycle at 20 MHz.

==========  =========  =======  ===========  ======  =======  ========  ===============  ======
Bench       Figure     Process  Temperature  Supply  Samples  Worst     Limit            Result
==========  =========  =======  ===========  ======  =======  ========  ===============  ======
cell_snm    read_mv    ss       0 C          0.95 V  32       195.8 mV  at least 50 mV   pass
cell_snm    hold_mv    ss       0 C          0.95 V  32       401.8 mV  at least 50 mV   pass
cell_snm    read_mv    ff       85 C         0.95 V  32       153.7 mV  at least 50 mV   pass
cell_snm    hold_mv    ff       85 C         0.95 V  32       341.3 mV  at least 50 mV   pass
cell_write  margin_mv  ss       0 C          0.95 V  32       221.9 mV  at least 120 mV  pass
cell_write  margin_mv  ff       85 C         0.95 V  32       281.8 mV  at least 120 mV  pass
sense_lp    ratio      ss       0 C          0.95 V  2        25.98 x   at least 1.5 x   pass
sense_lp    ratio      ff       85 C         0.95 V  2        22.68 x   at least 1.5 x   pass
access_lp   tcq_ns     ss       0 C          0.95 V  nominal  4.13 ns   at most 50 ns    pass
access_lp   tcq_ns     ff       85 C         0.95 V  nominal  2.237 ns  at most 50 ns    pass
==========  =========  =======  ===========  ======  =======  ========  ===============  ======

The stages of the last low-power read are given below in ns, from CK rise to
WLEN, WLEN to the word line, the word line to DONE, DONE to SAE, SAE to the
output latch and the output latch to DOUT.

=======  ===========  ==========  ==========  ==========  ===========  ============  =============
Process  Temperature  ck_wlen_ns  wlen_wl_ns  wl_done_ns  done_sae_ns  sae_latch_ns  latch_dout_ns
=======  ===========  ==========  ==========  ==========  ===========  ============  =============
ss       0 C          1.199       0.839       0.580       0.346        0.703         0.340
ff       85 C         0.657       0.458       0.302       0.171        0.401         0.167
=======  ===========  ==========  ==========  ==========  ===========  ============  =============

Every figure met its limit.
