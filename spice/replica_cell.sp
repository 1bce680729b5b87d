* ============================================================================
* replica_cell.sp  bitcell copy that always reads a zero
* ============================================================================
* The devices are those of the bitcell. With qb tied to VDD the cell sinks its
* read current through its own pull-down in series with its pass gate, as a
* real cell storing a zero does, so the replica bitline tracks a real bitline.
.subckt replica_cell RBL RWL VDD VSS

* pull-up, off, kept for the load on q
XPU1 q   VDD VDD VDD sg13_lv_pmos w=0.30u  l=0.13u ng=1 as=0.0870p  ad=0.0870p  ps=1.18u pd=1.18u
XPU2 VDD q   VDD VDD sg13_lv_pmos w=0.30u  l=0.13u ng=1 as=0.0870p  ad=0.0870p  ps=1.18u pd=1.18u

* pull-down, holds q low
XPD1 q   VDD VSS VSS sg13_lv_nmos w=0.675u l=0.13u ng=1 as=0.1958p  ad=0.1958p  ps=1.93u pd=1.93u
XPD2 VDD q   VSS VSS sg13_lv_nmos w=0.675u l=0.13u ng=1 as=0.1958p  ad=0.1958p  ps=1.93u pd=1.93u

* pass gate, read path onto RBL
XPG1 RBL RWL q   VSS sg13_lv_nmos w=0.45u  l=0.13u ng=1 as=0.1305p  ad=0.1305p  ps=1.48u pd=1.48u

* pass gate, word line load only, bitline side to VDD
XPG2 VDD RWL VDD VSS sg13_lv_nmos w=0.45u  l=0.13u ng=1 as=0.1305p  ad=0.1305p  ps=1.48u pd=1.48u

.ends replica_cell
