* ============================================================================
* column.sp  one bit column of 16 cells and its periphery
* ============================================================================
* The bitlines are ports so that the drawn slice matches this netlist exactly.
* Their wire load is added where the column is placed (core.sp).

.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WREN RD SENSE DONE Q QB BL BLB VDD VSS

* ---------------------------------------------------------------- cells
Xc0  BL BLB WL0  VDD VSS bitcell
Xc1  BL BLB WL1  VDD VSS bitcell
Xc2  BL BLB WL2  VDD VSS bitcell
Xc3  BL BLB WL3  VDD VSS bitcell
Xc4  BL BLB WL4  VDD VSS bitcell
Xc5  BL BLB WL5  VDD VSS bitcell
Xc6  BL BLB WL6  VDD VSS bitcell
Xc7  BL BLB WL7  VDD VSS bitcell
Xc8  BL BLB WL8  VDD VSS bitcell
Xc9  BL BLB WL9  VDD VSS bitcell
Xc10 BL BLB WL10 VDD VSS bitcell
Xc11 BL BLB WL11 VDD VSS bitcell
Xc12 BL BLB WL12 VDD VSS bitcell
Xc13 BL BLB WL13 VDD VSS bitcell
Xc14 BL BLB WL14 VDD VSS bitcell
Xc15 BL BLB WL15 VDD VSS bitcell

* ---------------------------------------------------------------- periphery
Xpre BL BLB PCHB VDD precharge
Xwd  BL BLB RD WREN VDD VSS write_driver
Xsa  BL BLB SENSE DONE WREN Q QB VDD VSS sense_amp
.ends column
