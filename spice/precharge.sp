* ============================================================================
* precharge.sp  bitline precharge and equalize
* ============================================================================
.subckt precharge BL BLB PCHB VDD

* pull-ups
* 1.0 um, restores a written 30 fF bitline within 1.5 ns at ss, 0 C
XMPBL  BL  PCHB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
XMPBLB BLB PCHB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.29p  ad=0.29p  ps=2.58u pd=2.58u

* equalizer
* 0.5 um, only shares charge once the pull-ups are on
XMPEQ  BL  PCHB BLB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

.ends precharge
