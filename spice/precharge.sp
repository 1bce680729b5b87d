* ============================================================================
* precharge.sp  bitline precharge and equalize
* ============================================================================
.subckt precharge BL BLB PCHB VDD

* pull-ups
* 0.7 um, restores a written 30 fF bitline in about 0.7 ns at ss, 0 C,
* within the low phase, with less PCHB load than 1.0 um
XMPBL  BL  PCHB VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.203p ad=0.203p ps=1.98u pd=1.98u
XMPBLB BLB PCHB VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.203p ad=0.203p ps=1.98u pd=1.98u

* equalizer
* 0.5 um, only shares charge once the pull-ups are on
XMPEQ  BL  PCHB BLB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

.ends precharge
