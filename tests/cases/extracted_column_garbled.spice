* garbled extracted column for the bitline load tests
.subckt column WL0 BL BLB VDD VSS
Cw0 BL BLB two_femto
.ends column
