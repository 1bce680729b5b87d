* ============================================================================
* netlist_cells.spice  cell ports for the netlist converter tests
* ============================================================================

.subckt cell_inv Y A VDD VSS
.ends

.subckt cell_nand2 Y A B
+ VDD VSS
.ends

.subckt cell_flop Q Q_N CLK D VDD VSS
.ends

.subckt cell_tiehi L_HI VDD VSS
.ends
