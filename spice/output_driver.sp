* ============================================================================
* output_driver.sp  output latch and tri-state DOUT driver
* ============================================================================
.subckt output_driver Q QB LE OEN DOUT VDD VSS

* ---------------------------------------------------------------- load stacks
* Q and QB are both low until the sense amp resolves, so the
* latch is set or reset only by a resolved read while LE is high.
XMNSET HOLDB   Q     SETMID VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u   $ no keeper to overpower, sized for the HOLDB edge
XMNSLE SETMID  LE    VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
XMNRST HOLD    QB    RSTMID VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u   $ mirror of the set stack
XMNRLE RSTMID  LE    VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u

* ---------------------------------------------------------------- keeper
* Each node is an AOI21 of the other, HOLDB = not (Q and LE or HOLD). A
* node's pull-up opens exactly while its own stack pulls down, so the stacks
* never fight a keeper, and while LE is low both nodes are driven whatever
* Q and QB do.
XMNKB  HOLDB   HOLD  VSS    VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u pd=1.18u   $ holds only
XMPKB  HOLDB   HOLD  KBMID  VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u   $ 2-stack, lifts HOLDB and so ends DOUT's fall
XMPKBQ KBMID   Q     VDD    VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
XMPKBL KBMID   LE    VDD    VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
XMNKH  HOLD    HOLDB VSS    VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u pd=1.18u   $ mirror of the HOLDB side
XMPKH  HOLD    HOLDB KHMID  VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
XMPKHQ KHMID   QB    VDD    VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
XMPKHL KHMID   LE    VDD    VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u

* ---------------------------------------------------------------- HOLD load
* The gates of the DOUT driver's data pair, copied onto HOLD, so that a short
* LE moves both nodes alike. Drains and sources sit on the rails.
XMDP   VDD     HOLD  VDD    VDD sg13_lv_pmos w=1.6u  l=0.13u ng=1 as=0.464p  ad=0.464p  ps=3.78u pd=3.78u   $ as XMPDAT
XMDN   VSS     HOLD  VSS    VSS sg13_lv_nmos w=1.0u  l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u pd=2.58u   $ as XMNDAT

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
