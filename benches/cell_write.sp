cell_write  bitcell write margin by bitline sweep
* ============================================================================
* cell_write.sp  bitcell write margin, both sides
* ============================================================================

* ---------------------------------------------------------------- cell
x1   bl   blb  wl   vdd  0    bitcell
vdd  vdd  0    {vdd_lp}
vwl  wl   0    {vdd_lp}

* ---------------------------------------------------------------- bitline sweep
* One sweep of 0 to 3 lowers BL, raises it again, then lowers BLB. The cell
* starts at q high, is written low through BL and high again through BLB, so
* both sides are measured on the one mismatch draw.
vsweep sweep 0    0
bbl    bl    0    v = {vdd_lp}*min(1, abs(1 - v(sweep)))
bblb   blb   0    v = {vdd_lp}*min(1, abs(3 - v(sweep)))

.nodeset v(x1.q)={vdd_lp} v(x1.qb)=0
.dc vsweep 0 3 1m

* ---------------------------------------------------------------- flip points
.meas dc flip_bl   find v(bl)  when v(x1.q)=v(x1.qb) cross=1
.meas dc flip_blb  find v(blb) when v(x1.q)=v(x1.qb) cross=2
.meas dc margin_mv param='1000*min(flip_bl, flip_blb)'

.end
