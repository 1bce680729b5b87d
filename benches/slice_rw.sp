slice_rw  column slice write and read through the extracted layout
* ============================================================================
* slice_rw.sp  writes and reads both values in two cells
* ============================================================================
* Cell 0 (next to the precharge) and cell 15 (far end) each take a 1 and a 0.
* Cycles of 10 ns from 2 ns: write 1 to cell 0, write 0 to cell 15, read both,
* write 0 to cell 0, write 1 to cell 15, read both.

* ---------------------------------------------------------------- column
Xcol WL0 WLIDLE WLIDLE WLIDLE WLIDLE WLIDLE WLIDLE WLIDLE
+ WLIDLE WLIDLE WLIDLE WLIDLE WLIDLE WLIDLE WLIDLE WL15
+ PCHB WREN RD SENSE DONE Q QB BL BLB VDD 0 column

* next stage of Q and QB
Xout Q QB LE OEN DOUT VDD 0 output_driver
Cdout DOUT 0 20f

* ---------------------------------------------------------------- supply
Vdd VDD 0 {vdd}

* ---------------------------------------------------------------- word lines
* Row drivers of the macro; WL = PL and PH. The other 14 rows share one held low.
Xwl0   PL0   PH    WL0    VDD 0 wl_driver
Xwl15  PL15  PH    WL15   VDD 0 wl_driver
Xwlidl PLOFF PH    WLIDLE VDD 0 wl_driver
* 40 um of Metal1 across the other 15 columns, as in the core
Xcwl0   WL0    0 cparasitic c=8f
Xcwl15  WL15   0 cparasitic c=8f
Xcwlidl WLIDLE 0 cparasitic c=112f

* ---------------------------------------------------------------- controls
* Sources reach the column through 500 ohm and a kit inverter, 80 ps edges,
* so each source is the complement of its control.
Xipch PCHB  PCHB_IN  VDD 0 sg13g2_inv_2
Xiwre WREN  WREN_IN  VDD 0 sg13g2_inv_2
Xisen SENSE SENSE_IN VDD 0 sg13g2_inv_2
Xidon DONE  DONE_IN  VDD 0 sg13g2_inv_2
Xird  RD    RD_IN    VDD 0 sg13g2_inv_2
Xile  LE    LE_IN    VDD 0 sg13g2_inv_2

Rpch  PCHB_S  PCHB_IN  500
Rwre  WREN_S  WREN_IN  500
Rsen  SENSE_S SENSE_IN 500
Rdon  DONE_S  DONE_IN  500
Rrd   RD_S    RD_IN    500
Rle   LE_S    LE_IN    500
Rpl0  PL0_S   PL0      500
Rpl15 PL15_S  PL15     500
Rploff PLOFF_S PLOFF   500
Rph   PH_S    PH       500
Roen  OEN_S   OEN      500

Vpch  PCHB_S  0 PWL(0n {vdd} 2n {vdd} 2.08n 0 5n 0 5.08n {vdd} 12n {vdd} 12.08n 0 15n 0 15.08n {vdd}
+ 22n {vdd} 22.08n 0 25n 0 25.08n {vdd} 32n {vdd} 32.08n 0 35n 0 35.08n {vdd}
+ 42n {vdd} 42.08n 0 45n 0 45.08n {vdd} 52n {vdd} 52.08n 0 55n 0 55.08n {vdd}
+ 62n {vdd} 62.08n 0 65n 0 65.08n {vdd} 72n {vdd} 72.08n 0 75n 0 75.08n {vdd})
Vwre  WREN_S  0 PWL(0n {vdd} 2.2n {vdd} 2.28n 0 4.7n 0 4.78n {vdd} 12.2n {vdd} 12.28n 0 14.7n 0 14.78n {vdd}
+ 42.2n {vdd} 42.28n 0 44.7n 0 44.78n {vdd} 52.2n {vdd} 52.28n 0 54.7n 0 54.78n {vdd})
Vsen  SENSE_S 0 PWL(0n {vdd} 22.1n {vdd} 22.18n 0 24.6n 0 24.68n {vdd} 32.1n {vdd} 32.18n 0 34.6n 0 34.68n {vdd}
+ 62.1n {vdd} 62.18n 0 64.6n 0 64.68n {vdd} 72.1n {vdd} 72.18n 0 74.6n 0 74.68n {vdd})
Vdon  DONE_S  0 PWL(0n {vdd} 23.1n {vdd} 23.18n 0 24.8n 0 24.88n {vdd} 33.1n {vdd} 33.18n 0 34.8n 0 34.88n {vdd}
+ 63.1n {vdd} 63.18n 0 64.8n 0 64.88n {vdd} 73.1n {vdd} 73.18n 0 74.8n 0 74.88n {vdd})
Vrd   RD_S    0 PWL(0n {vdd} 1n {vdd} 1.08n 0 6n 0 6.08n {vdd} 51n {vdd} 51.08n 0 56n 0 56.08n {vdd})
Vle   LE_S    0 PWL(0n {vdd} 23.5n {vdd} 23.58n 0 24.4n 0 24.48n {vdd} 33.5n {vdd} 33.58n 0 34.4n 0 34.48n {vdd}
+ 63.5n {vdd} 63.58n 0 64.4n 0 64.48n {vdd} 73.5n {vdd} 73.58n 0 74.4n 0 74.48n {vdd})
Vpl0  PL0_S   0 PWL(0n 0 2.2n 0 2.28n {vdd} 4.5n {vdd} 4.58n 0 22.1n 0 22.18n {vdd} 23.1n {vdd} 23.18n 0
+ 42.2n 0 42.28n {vdd} 44.5n {vdd} 44.58n 0 62.1n 0 62.18n {vdd} 63.1n {vdd} 63.18n 0)
Vpl15 PL15_S  0 PWL(0n 0 12.2n 0 12.28n {vdd} 14.5n {vdd} 14.58n 0 32.1n 0 32.18n {vdd} 33.1n {vdd} 33.18n 0
+ 52.2n 0 52.28n {vdd} 54.5n {vdd} 54.58n 0 72.1n 0 72.18n {vdd} 73.1n {vdd} 73.18n 0)
Vploff PLOFF_S 0 0
Vph   PH_S    0 {vdd}
Voen  OEN_S   0 0

* ---------------------------------------------------------------- reads
* Q and QB are taken 1.3 ns after DONE, DOUT 1.6 ns after LE closes.
.control
tran 5p 80n
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran q1  find v(q)    at=24.4n
meas tran qb1 find v(qb)   at=24.4n
meas tran d1  find v(dout) at=26n
meas tran q2  find v(q)    at=34.4n
meas tran qb2 find v(qb)   at=34.4n
meas tran d2  find v(dout) at=36n
meas tran q3  find v(q)    at=64.4n
meas tran qb3 find v(qb)   at=64.4n
meas tran d3  find v(dout) at=66n
meas tran q4  find v(q)    at=74.4n
meas tran qb4 find v(qb)   at=74.4n
meas tran d4  find v(dout) at=76n

* reads expect 1, 0, 0, 1
let miss1 = ((q1 lt half) + (qb1 gt half) + (d1 lt half)) gt 0
let miss2 = ((q2 gt half) + (qb2 lt half) + (d2 gt half)) gt 0
let miss3 = ((q3 gt half) + (qb3 lt half) + (d3 gt half)) gt 0
let miss4 = ((q4 lt half) + (qb4 gt half) + (d4 lt half)) gt 0
let bit_errors = miss1 + miss2 + miss3 + miss4
echo "bit_errors = $&bit_errors"
.endc
.end
