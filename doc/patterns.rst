.. ============================================================================
.. patterns.rst  second pattern of the whole macro
.. ============================================================================

Second pattern
==============

The whole-macro benches macro_fast and macro_lp write a checkerboard and its
inverse. The second pattern writes 16 distinct words, reads them in a random
order, rewrites 8 of them with new values and reads all 16 again in another
order. Every value differs from every other written. The values and both
orders come from Python's random.Random with the fixed seed 20241, so the
decks are the same on every run. Each read and each DOUT level held through a
write or deselected cycle is judged as in the checkerboard decks, with the same
simulator options, and a bit outside 10% of its rail counts as wrong. The decks
simulate the extracted column slice in all 16 columns and the schematic of
every other block.

1. Runs
-------

The runs were made from commit 7d344c6 by ``make patterns``, which runs

    signoff sim signoff/wramlet.toml BENCH --corner CORNER --out build/runs/patterns_CORNER_BENCH -j 1

for each bench at each of the five corners, at most JOBS runs at once (eight
unless set), and then writes this page with scripts/patterns_page.py. The table below gives
the bit errors of each run and its wall time in minutes, from the start of the
run to the last write of its simulator log, with other simulations sharing
the machine. A run that stopped, failed a measure or printed no bit_errors
line is written as failed, and its bit errors as none.

=============  =================  ======  ==========  ========  ==========  =======  ======
Bench          Mode               Corner  Supply (V)  Temp (C)  Bit errors  Minutes  Result
=============  =================  ======  ==========  ========  ==========  =======  ======
pattern2_fast  fast, 100 MHz      tt      1.20        27        0           47.3     pass
pattern2_fast  fast, 100 MHz      ss      1.08        0         0           49.2     pass
pattern2_fast  fast, 100 MHz      ff      1.32        85        0           44.7     pass
pattern2_fast  fast, 100 MHz      sf      1.08        0         0           40.6     pass
pattern2_fast  fast, 100 MHz      fs      1.08        85        0           38.2     pass
pattern2_lp    low-power, 20 MHz  tt      1.00        27        0           50.1     pass
pattern2_lp    low-power, 20 MHz  ss      0.95        0         0           58.2     pass
pattern2_lp    low-power, 20 MHz  ff      1.05        85        0           40.7     pass
pattern2_lp    low-power, 20 MHz  sf      0.95        0         0           42.2     pass
pattern2_lp    low-power, 20 MHz  fs      0.95        85        0           36.5     pass
=============  =================  ======  ==========  ========  ==========  =======  ======

Every one of the 10 runs read 0 bits wrong.
