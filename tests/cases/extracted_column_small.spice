* small extracted column for the bitline load tests
.subckt column WL0 PCHB BL BLB VDD VSS
X0 q qb VSS VSS sg13_lv_nmos w=0.675u l=0.13u
Cw0 BL BLB 2.0e-15
Cw1 BL VSS 5f
Cw2 VDD BL 0.5f
Cw3 BLB VSS 7f
Cw4 BL BL 9f
.ends column
