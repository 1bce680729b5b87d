* ============================================================================
* replica_column.sp  replica bitline, its loads and the DONE detector
* ============================================================================
* Fast mode fires n_fast = 8 cells on RWLF, low-power mode n_lp = 2 on RWLL,
* one line a read. RBL's discharge is then most of word line to sense enable
* in low-power mode, so SPD sets how long the data bitlines run before sensing.

.subckt replica_column RBL PCHB RWLF RWLL DONE VDD VSS

* ---------------------------------------------------------------- replica cells on RBL
Xrc0  RBL RWLL VDD VSS replica_cell    $ low-power mode
Xrc1  RBL RWLL VDD VSS replica_cell
Xrc2  RBL RWLF VDD VSS replica_cell    $ fast mode
Xrc3  RBL RWLF VDD VSS replica_cell
Xrc4  RBL RWLF VDD VSS replica_cell
Xrc5  RBL RWLF VDD VSS replica_cell
Xrc6  RBL RWLF VDD VSS replica_cell
Xrc7  RBL RWLF VDD VSS replica_cell
Xrc8  RBL RWLF VDD VSS replica_cell
Xrc9  RBL RWLF VDD VSS replica_cell
Xrc10 RBL VSS  VDD VSS replica_cell    $ off, bitline load only
Xrc11 RBL VSS  VDD VSS replica_cell
Xrc12 RBL VSS  VDD VSS replica_cell
Xrc13 RBL VSS  VDD VSS replica_cell
Xrc14 RBL VSS  VDD VSS replica_cell
Xrc15 RBL VSS  VDD VSS replica_cell

* ---------------------------------------------------------------- column periphery copies
* The same precharge, write driver and sense amp as a data column, held idle,
* so RBL carries a bitline's junctions and its precharge restores it.
Xpre  RBL RBLB PCHB VDD precharge
Xwd   RBL RBLB VSS VSS VDD VSS write_driver
Xsa   RBL RBLB VSS VSS VSS saq saqb VDD VSS sense_amp
Xcbl  RBL  VSS cparasitic c={bitline_wire}    $ the data bitlines' wire load
Xcblb RBLB VSS cparasitic c={bitline_wire}

* ---------------------------------------------------------------- word line loads
* A row carries 16 cells. The rest of each replica line's load is made of
* replica cells with their bitline side at VSS, so they draw no current.
Xdl0  VSS RWLL VDD VSS replica_cell
Xdl1  VSS RWLL VDD VSS replica_cell
Xdl2  VSS RWLL VDD VSS replica_cell
Xdl3  VSS RWLL VDD VSS replica_cell
Xdl4  VSS RWLL VDD VSS replica_cell
Xdl5  VSS RWLL VDD VSS replica_cell
Xdl6  VSS RWLL VDD VSS replica_cell
Xdl7  VSS RWLL VDD VSS replica_cell
Xdl8  VSS RWLL VDD VSS replica_cell
Xdl9  VSS RWLL VDD VSS replica_cell
Xdl10 VSS RWLL VDD VSS replica_cell
Xdl11 VSS RWLL VDD VSS replica_cell
Xdl12 VSS RWLL VDD VSS replica_cell
Xdl13 VSS RWLL VDD VSS replica_cell
Xdf0  VSS RWLF VDD VSS replica_cell
Xdf1  VSS RWLF VDD VSS replica_cell
Xdf2  VSS RWLF VDD VSS replica_cell
Xdf3  VSS RWLF VDD VSS replica_cell
Xdf4  VSS RWLF VDD VSS replica_cell
Xdf5  VSS RWLF VDD VSS replica_cell
Xdf6  VSS RWLF VDD VSS replica_cell
Xdf7  VSS RWLF VDD VSS replica_cell
Xcwl  RWLL VSS cparasitic c=8f         $ 40 um of Metal1, as a row
Xcwf  RWLF VSS cparasitic c=8f

* ---------------------------------------------------------------- DONE detector
* One inverter on RBL, so the replica's own discharge sets most of the delay
* to sense enable. It drives 16 sense-amp NAND inputs, the sequencer and
* 60 um of wire, and adds about 8 fF to RBL.
XN1 DONE RBL VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u   $ holds DONE low while RBL is high
XP1 DONE RBL VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=1 as=1.160p ad=1.160p ps=8.58u pd=8.58u   $ strong P trips early, rising edge matters
.ends replica_column
