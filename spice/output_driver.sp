* ============================================================================
* output_driver.sp  output latch and tri-state DOUT driver
* ============================================================================
.subckt output_driver Q QB LE OEN DOUT VDD VSS

* ---------------------------------------------------------------- load stacks
* Q and QB are both low until the sense amp resolves, so the
* latch is set or reset only by a resolved read while LE is high.
* 1.0 um pairs, overpower the 0.4 um keeper PMOS by about 3x at ss
XMNSET HOLDB   Q     SETMID VSS sg13_lv_nmos w=1.0u  l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u pd=2.58u
XMNSLE SETMID  LE    VSS    VSS sg13_lv_nmos w=1.0u  l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u pd=2.58u
XMNRST HOLD    QB    RSTMID VSS sg13_lv_nmos w=1.0u  l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u pd=2.58u
XMNRLE RSTMID  LE    VSS    VSS sg13_lv_nmos w=1.0u  l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u pd=2.58u

* ---------------------------------------------------------------- keeper
* HOLD is the last read, HOLDB its complement
XMNKH  HOLD    HOLDB VSS    VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
XMPKH  HOLD    HOLDB VDD    VDD sg13_lv_pmos w=0.4u  l=0.13u ng=1 as=0.116p  ad=0.116p  ps=1.38u pd=1.38u
XMNKB  HOLDB   HOLD  VSS    VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
XMPKB  HOLDB   HOLD  VDD    VDD sg13_lv_pmos w=0.4u  l=0.13u ng=1 as=0.116p  ad=0.116p  ps=1.38u pd=1.38u

* ---------------------------------------------------------------- tri-state
* enable inverter, minimum
XMNOEI OENB    OEN   VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMPOEI OENB    OEN   VDD    VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u pd=1.18u

* tri-state inverter of HOLDB, DOUT follows Q
* 1.6 um PMOS and 1.0 um NMOS pairs, 20 fF within 0.2 ns at ss
XMPOEN DPMID   OEN   VDD    VDD sg13_lv_pmos w=1.6u  l=0.13u ng=1 as=0.464p  ad=0.464p  ps=3.78u pd=3.78u
XMPDAT DOUT    HOLDB DPMID  VDD sg13_lv_pmos w=1.6u  l=0.13u ng=1 as=0.464p  ad=0.464p  ps=3.78u pd=3.78u
XMNDAT DOUT    HOLDB DNMID  VSS sg13_lv_nmos w=1.0u  l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u pd=2.58u
XMNOEN DNMID   OENB  VSS    VSS sg13_lv_nmos w=1.0u  l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u pd=2.58u

.ends output_driver
