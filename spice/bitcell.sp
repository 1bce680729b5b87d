* ============================================================================
* bitcell.sp  six-transistor static memory cell
* ============================================================================
* Every length is the minimum. In this kit the lv NMOS threshold falls as the
* length grows, so a longer pass gate buys write margin at sf and 0 C that the
* cell does not need, and costs read margin at fs and 85 C and leakage at ff.
.subckt bitcell BL BLB WL VDD VSS

* pull-up, W/L 2.31, twice the minimum width, mismatch against leakage
XPU1 q   qb  VDD VDD sg13_lv_pmos w=0.30u  l=0.13u ng=1 as=0.0870p  ad=0.0870p  ps=1.18u pd=1.18u
XPU2 qb  q   VDD VDD sg13_lv_pmos w=0.30u  l=0.13u ng=1 as=0.0870p  ad=0.0870p  ps=1.18u pd=1.18u

* pull-down, W/L 5.19, 1.5x pass gate, read stability
XPD1 q   qb  VSS VSS sg13_lv_nmos w=0.675u l=0.13u ng=1 as=0.1958p  ad=0.1958p  ps=1.93u pd=1.93u
XPD2 qb  q   VSS VSS sg13_lv_nmos w=0.675u l=0.13u ng=1 as=0.1958p  ad=0.1958p  ps=1.93u pd=1.93u

* pass gate, W/L 3.46, 1.5x pull-up, writability
XPG1 BL  WL  q   VSS sg13_lv_nmos w=0.45u  l=0.13u ng=1 as=0.1305p  ad=0.1305p  ps=1.48u pd=1.48u
XPG2 BLB WL  qb  VSS sg13_lv_nmos w=0.45u  l=0.13u ng=1 as=0.1305p  ad=0.1305p  ps=1.48u pd=1.48u

.ends bitcell
