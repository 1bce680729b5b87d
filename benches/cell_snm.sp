cell_snm  bitcell read and hold butterfly
* ============================================================================
* cell_snm.sp  bitcell read and hold static noise margin
* ============================================================================

* ---------------------------------------------------------------- cell
.param read     = 0
.param force_q  = 1e12
.param force_qb = 1e12

x1   bl   blb  wl   vdd  0    bitcell
vdd  vdd  0    {vdd_lp}
vbl  bl   0    {vdd_lp}
vblb blb  0    {vdd_lp}
vwl  wl   0    {read*vdd_lp}

* ---------------------------------------------------------------- node forcing
* Each storage node is forced through a resistor switched between a milliohm
* and a teraohm, so both transfer curves come from the one instance and its
* one mismatch draw. The sweep runs as a fraction of the supply.
vsweep sweep    0     0
bq     drive_q  0     v = {vdd_lp}*v(sweep)
rq     drive_q  x1.q  {force_q}
bqb    drive_qb 0     v = {vdd_lp}*v(sweep)
rqb    drive_qb x1.qb {force_qb}

* ---------------------------------------------------------------- butterflies
.control
set wr_singlescale
set wr_vecnames

* hold, word line low
alterparam read=0
alterparam force_q=1m
alterparam force_qb=1e12
reset
dc vsweep 0 1 1m
wrdata snm_hold_q.dat v(x1.q) v(x1.qb)

alterparam force_q=1e12
alterparam force_qb=1m
reset
dc vsweep 0 1 1m
wrdata snm_hold_qb.dat v(x1.q) v(x1.qb)

* read, word line and both bitlines at the supply
alterparam read=1
alterparam force_q=1m
alterparam force_qb=1e12
reset
dc vsweep 0 1 1m
wrdata snm_read_q.dat v(x1.q) v(x1.qb)

alterparam force_q=1e12
alterparam force_qb=1m
reset
dc vsweep 0 1 1m
wrdata snm_read_qb.dat v(x1.q) v(x1.qb)
.endc

.end
