ctrl_check  sequencer gate netlist through reset, write and reads
* ============================================================================
* ctrl_check.sp  sequencer gate netlist on transistor-level cells
* ============================================================================

.param period = 10n
.param edge   = 75p
.param rsrc   = 100

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------

Vdd      vdd      0  {vdd}
Vclock   ck_src   0  PULSE(0 {vdd} 2n {edge} {edge} {period/2-edge} {period})
Rclock   ck_src   CK {rsrc}

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------
* Cycles start at 2, 12, ... 72 ns: standby, write 5, read 10, read 3 with
* SPD low, read 12 with no DONE, write 0, read 0 with DONE at about the CK
* fall, standby. Pins change at the CK falling edge before their cycle.

.param t1 = 7n
.param t2 = 17n
.param t3 = 27n
.param t4 = 37n
.param t5 = 47n
.param t6 = 57n
.param t7 = 67n
.param tlate = 66.45n

Vcsn  csn_src 0 PWL(0 {vdd} {t1} {vdd} {t1+edge} 0 {t7} 0 {t7+edge} {vdd})
Vwen  wen_src 0 PWL(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t5} {vdd} {t5+edge} 0 {t6} 0 {t6+edge} {vdd})
Vspd  spd_src 0 PWL(0 0 {t1} 0 {t1+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd})

* address 0, 5, 10, 3, 12, 0, 0, 0
Va0   a0_src  0 PWL(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)
Va1   a1_src  0 PWL(0 0 {t2} 0 {t2+edge} {vdd} {t4} {vdd} {t4+edge} 0)
Va2   a2_src  0 PWL(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0)
Va3   a3_src  0 PWL(0 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0)

* data A5C3 for the first write, 5A3C for the second
Vdtrue  dtrue_src  0 PWL(0 0 {t1} 0 {t1+edge} {vdd} {t5} {vdd} {t5+edge} 0)
Vdfalse dfalse_src 0 PWL(0 {vdd} {t1} {vdd} {t1+edge} 0 {t5} 0 {t5+edge} {vdd})

Rcsn  csn_src    CSN  {rsrc}
Rwen  wen_src    WEN  {rsrc}
Rspd  spd_src    SPD  {rsrc}
Ra0   a0_src     A0   {rsrc}
Ra1   a1_src     A1   {rsrc}
Ra2   a2_src     A2   {rsrc}
Ra3   a3_src     A3   {rsrc}
Rd0   dtrue_src  D0   {rsrc}
Rd1   dtrue_src  D1   {rsrc}
Rd2   dfalse_src D2   {rsrc}
Rd3   dfalse_src D3   {rsrc}
Rd4   dfalse_src D4   {rsrc}
Rd5   dfalse_src D5   {rsrc}
Rd6   dtrue_src  D6   {rsrc}
Rd7   dtrue_src  D7   {rsrc}
Rd8   dtrue_src  D8   {rsrc}
Rd9   dfalse_src D9   {rsrc}
Rd10  dtrue_src  D10  {rsrc}
Rd11  dfalse_src D11  {rsrc}
Rd12  dfalse_src D12  {rsrc}
Rd13  dtrue_src  D13  {rsrc}
Rd14  dfalse_src D14  {rsrc}
Rd15  dtrue_src  D15  {rsrc}

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

Xctrl CK CSN WEN SPD A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12
+     D13 D14 D15 DONE LE_GRANT END_GRANT POWER_HOLD RA0 RA1 RA2 RA3 RAB0 RAB1 RAB2 RAB3
+     RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+     RSPD RREAD PCHB WLEN WREN SENSE LE LE_REQUEST END_REQUEST vdd 0 ctrl
Xhold POWER_HOLD vdd 0 power_up_hold
Xmutex LE_REQUEST END_REQUEST LE_GRANT END_GRANT vdd 0 mutex

* ----------------------------------------------------------------------------
* Replica stand-in
* ----------------------------------------------------------------------------
* The replica bitline is precharged while PCHB is low and discharged by a
* cell whose word line follows WLEN through an RC. Once pulled low it stays
* low until precharge, so DONE holds after WLEN drops, as the real replica
* column does. Vreplica turns the cell off for the cycle with no DONE, and
* turns it on late in the next read so that DONE comes at about the CK fall.

* 0.3 ns word line RC, about the predecoder and driver delay
Rrwl      WLEN     rwl      10k
Xcrwl     rwl      0        cparasitic c=30f
Vreplica  ren      0        PWL(0 {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0 {tlate} 0 {tlate+edge} {vdd})
* precharge to VDD in well under the 5 ns low phase
XMpre     rbl      PCHB     vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
* pull-down and enable in series, DONE about 1.1 ns after WLEN at tt
XMcell    rbl      rwl      rtail 0    sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMenable  rtail    ren      0     0    sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xcrbl     rbl      0        cparasitic c=40f
Xdetect   DONE     rbl      vdd   0    sg13g2_inv_2

* ----------------------------------------------------------------------------
* Loads of the next stages
* ----------------------------------------------------------------------------

Xcpchb   PCHB   0 cparasitic c=200f
Xcwlen   WLEN   0 cparasitic c=40f
Xcwren   WREN   0 cparasitic c=60f
Xcsense  SENSE  0 cparasitic c=40f
Xcle     LE     0 cparasitic c=60f
Xcdone   DONE   0 cparasitic c=30f
Xcrspd   RSPD   0 cparasitic c=5f
Xcra0    RA0    0 cparasitic c=10f
Xcra1    RA1    0 cparasitic c=10f
Xcra2    RA2    0 cparasitic c=10f
Xcra3    RA3    0 cparasitic c=10f
Xcrab0   RAB0   0 cparasitic c=10f
Xcrab1   RAB1   0 cparasitic c=10f
Xcrab2   RAB2   0 cparasitic c=10f
Xcrab3   RAB3   0 cparasitic c=10f
Xcrd0    RD0    0 cparasitic c=5f
Xcrd1    RD1    0 cparasitic c=5f
Xcrd2    RD2    0 cparasitic c=5f
Xcrd3    RD3    0 cparasitic c=5f
Xcrd4    RD4    0 cparasitic c=5f
Xcrd5    RD5    0 cparasitic c=5f
Xcrd6    RD6    0 cparasitic c=5f
Xcrd7    RD7    0 cparasitic c=5f
Xcrd8    RD8    0 cparasitic c=5f
Xcrd9    RD9    0 cparasitic c=5f
Xcrd10   RD10   0 cparasitic c=5f
Xcrd11   RD11   0 cparasitic c=5f
Xcrd12   RD12   0 cparasitic c=5f
Xcrd13   RD13   0 cparasitic c=5f
Xcrd14   RD14   0 cparasitic c=5f
Xcrd15   RD15   0 cparasitic c=5f

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

.tran 20p 80n

.meas tran t_ck_wlen_write  trig v(CK)    val={vdd/2} rise=1 td=11n targ v(WLEN)  val={vdd/2} rise=1 td=11n
.meas tran t_ck_wlen_read   trig v(CK)    val={vdd/2} rise=1 td=21n targ v(WLEN)  val={vdd/2} rise=1 td=21n
.meas tran t_ck_pchb_write  trig v(CK)    val={vdd/2} fall=1 td=16n targ v(PCHB)  val={vdd/2} fall=1 td=16n
.meas tran t_done_wlen      trig v(DONE)  val={vdd/2} rise=1 td=21n targ v(WLEN)  val={vdd/2} fall=1 td=21n
.meas tran t_le_sense       trig v(LE)    val={vdd/2} fall=1 td=21n targ v(SENSE) val={vdd/2} fall=1 td=21n
.meas tran t_sense_pchb     trig v(SENSE) val={vdd/2} fall=1 td=21n targ v(PCHB)  val={vdd/2} fall=1 td=21n
.meas tran t_le_width       trig v(LE)    val={vdd/2} rise=1 td=21n targ v(LE)    val={vdd/2} fall=1 td=21n
.meas tran t_ck_done        trig v(CK)    val={vdd/2} rise=1 td=21n targ v(DONE)  val={vdd/2} rise=1 td=21n
.meas tran t_late_done      trig v(CK)    val={vdd/2} fall=1 td=66n targ v(DONE)  val={vdd/2} rise=1 td=62n

* address settled at the predecoders before the word line opens
.meas tran t_ra0  when v(RA0)={vdd/2}  fall=1 td=21n
.meas tran t_ra1  when v(RA1)={vdd/2}  rise=1 td=21n
.meas tran t_ra2  when v(RA2)={vdd/2}  fall=1 td=21n
.meas tran t_ra3  when v(RA3)={vdd/2}  rise=1 td=21n
.meas tran t_rab0 when v(RAB0)={vdd/2} rise=1 td=21n
.meas tran t_rab1 when v(RAB1)={vdd/2} fall=1 td=21n
.meas tran t_rab2 when v(RAB2)={vdd/2} rise=1 td=21n
.meas tran t_rab3 when v(RAB3)={vdd/2} fall=1 td=21n
.meas tran t_wlen when v(WLEN)={vdd/2} rise=1 td=21n

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* Each term is 1 where a node is more than 10% of the supply off its
* expected rail. Enables are PCHB WLEN WREN SENSE LE in that order.

.func bad1(x) {x < 0.9*vdd}
.func bad0(x) {x > 0.1*vdd}

.meas tran w_standby_high  find par('bad0(v(PCHB))+bad0(v(WLEN))+bad0(v(WREN))+bad0(v(SENSE))+bad0(v(LE))') at=6n
.meas tran w_standby_low   find par('bad0(v(PCHB))+bad0(v(WLEN))+bad0(v(WREN))+bad0(v(SENSE))+bad0(v(LE))') at=11.5n
.meas tran w_write_high    find par('bad1(v(PCHB))+bad1(v(WLEN))+bad1(v(WREN))+bad0(v(SENSE))+bad0(v(LE))') at=16n
.meas tran w_write_low     find par('bad0(v(PCHB))+bad0(v(WLEN))+bad0(v(WREN))+bad0(v(SENSE))+bad0(v(LE))') at=21n
.meas tran w_read_high     find par('bad1(v(PCHB))+bad0(v(WLEN))+bad0(v(WREN))+bad1(v(SENSE))+bad1(v(LE))') at=26.9n
.meas tran w_read_low      find par('bad0(v(PCHB))+bad0(v(WLEN))+bad0(v(WREN))+bad0(v(SENSE))+bad0(v(LE))') at=31n
.meas tran w_slow_high     find par('bad1(v(PCHB))+bad0(v(WLEN))+bad0(v(WREN))+bad1(v(SENSE))+bad1(v(LE))') at=36.9n
.meas tran w_slow_low      find par('bad0(v(PCHB))+bad0(v(WLEN))+bad0(v(WREN))+bad0(v(SENSE))+bad0(v(LE))') at=41n
.meas tran w_nodone_high   find par('bad1(v(PCHB))+bad1(v(WLEN))+bad0(v(WREN))+bad1(v(SENSE))+bad0(v(LE))') at=46n
.meas tran w_nodone_low    find par('bad0(v(PCHB))+bad0(v(WLEN))+bad0(v(WREN))+bad0(v(SENSE))+bad0(v(LE))') at=51n
.meas tran w_write2_high   find par('bad1(v(PCHB))+bad1(v(WLEN))+bad1(v(WREN))+bad0(v(SENSE))+bad0(v(LE))') at=56n
.meas tran w_write2_low    find par('bad0(v(PCHB))+bad0(v(WLEN))+bad0(v(WREN))+bad0(v(SENSE))+bad0(v(LE))') at=61n
.meas tran w_late_low      find par('bad0(v(PCHB))+bad0(v(WLEN))+bad0(v(WREN))+bad0(v(SENSE))+bad0(v(LE))') at=69.5n
.meas tran w_idle_high     find par('bad0(v(PCHB))+bad0(v(WLEN))+bad0(v(WREN))+bad0(v(SENSE))+bad0(v(LE))') at=76n
.meas tran w_idle_low      find par('bad0(v(PCHB))+bad0(v(WLEN))+bad0(v(WREN))+bad0(v(SENSE))+bad0(v(LE))') at=79.5n

* registers after the pins have moved on, RA and RAB 5, RD A5C3, RSPD 1
.meas tran w_reg_write
+ find par('bad1(v(RA0))+bad0(v(RA1))+bad1(v(RA2))+bad0(v(RA3))+bad0(v(RAB0))+bad1(v(RAB1))+bad0(v(RAB2))+bad1(v(RAB3))
+ +bad1(v(RD0))+bad1(v(RD1))+bad0(v(RD2))+bad0(v(RD3))+bad0(v(RD4))+bad0(v(RD5))+bad1(v(RD6))+bad1(v(RD7))
+ +bad1(v(RD8))+bad0(v(RD9))+bad1(v(RD10))+bad0(v(RD11))+bad0(v(RD12))+bad1(v(RD13))+bad0(v(RD14))+bad1(v(RD15))
+ +bad1(v(RSPD))') at=21n

* RA and RAB 10, RSPD 1
.meas tran w_reg_read
+ find par('bad0(v(RA0))+bad1(v(RA1))+bad0(v(RA2))+bad1(v(RA3))+bad1(v(RAB0))+bad0(v(RAB1))+bad1(v(RAB2))+bad0(v(RAB3))
+ +bad1(v(RSPD))') at=31n

* RA and RAB 3, RSPD 0
.meas tran w_reg_slow
+ find par('bad1(v(RA0))+bad1(v(RA1))+bad0(v(RA2))+bad0(v(RA3))+bad0(v(RAB0))+bad0(v(RAB1))+bad1(v(RAB2))+bad1(v(RAB3))
+ +bad0(v(RSPD))') at=41n

* RA and RAB 12, RSPD 1
.meas tran w_reg_nodone
+ find par('bad0(v(RA0))+bad0(v(RA1))+bad1(v(RA2))+bad1(v(RA3))+bad1(v(RAB0))+bad1(v(RAB1))+bad0(v(RAB2))+bad0(v(RAB3))
+ +bad1(v(RSPD))') at=51n

* RA and RAB 0, RD 5A3C, RSPD 1
.meas tran w_reg_write2
+ find par('bad0(v(RA0))+bad0(v(RA1))+bad0(v(RA2))+bad0(v(RA3))+bad1(v(RAB0))+bad1(v(RAB1))+bad1(v(RAB2))+bad1(v(RAB3))
+ +bad0(v(RD0))+bad0(v(RD1))+bad1(v(RD2))+bad1(v(RD3))+bad1(v(RD4))+bad1(v(RD5))+bad0(v(RD6))+bad0(v(RD7))
+ +bad0(v(RD8))+bad1(v(RD9))+bad0(v(RD10))+bad1(v(RD11))+bad1(v(RD12))+bad0(v(RD13))+bad1(v(RD14))+bad0(v(RD15))
+ +bad1(v(RSPD))') at=61n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.meas tran ck_wlen_ns         param='t_ck_wlen_read*1e9'
.meas tran ck_wlen_write_ns   param='t_ck_wlen_write*1e9'
.meas tran ck_fall_pchb_ns    param='t_ck_pchb_write*1e9'
.meas tran wlen_after_done_ns param='t_done_wlen*1e9'
.meas tran sense_after_le_ns  param='t_le_sense*1e9'
.meas tran pchb_after_sense_ns param='t_sense_pchb*1e9'
.meas tran le_width_ns        param='t_le_width*1e9'
.meas tran ck_done_ns         param='t_ck_done*1e9'
.meas tran late_done_ns       param='t_late_done*1e9'
.meas tran address_margin_ns
+ param='(t_wlen-max(max(max(t_ra0,t_ra1),max(t_ra2,t_ra3)),max(max(t_rab0,t_rab1),max(t_rab2,t_rab3))))*1e9'
.meas tran wrong_levels
+ param='w_standby_high+w_standby_low+w_write_high+w_write_low+w_read_high+w_read_low
+ +w_slow_high+w_slow_low+w_nodone_high+w_nodone_low+w_write2_high+w_write2_low+w_late_low+w_idle_high+w_idle_low
+ +w_reg_write+w_reg_read+w_reg_slow+w_reg_nodone+w_reg_write2'
.save v(CK) v(DONE) v(xctrl.act) v(xctrl.fin) v(PCHB) v(WLEN) v(WREN) v(SENSE) v(LE) v(RSPD) v(rbl)
+     v(RA0) v(RA1) v(RA2) v(RA3) v(RAB0) v(RAB1) v(RAB2) v(RAB3)
+     v(RD0) v(RD1) v(RD2) v(RD3) v(RD4) v(RD5) v(RD6) v(RD7)
+     v(RD8) v(RD9) v(RD10) v(RD11) v(RD12) v(RD13) v(RD14) v(RD15)

.end
