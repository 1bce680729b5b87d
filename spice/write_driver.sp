* ============================================================================
* write_driver.sp  NMOS stack bitline write driver
* ============================================================================
.subckt write_driver BL BLB RD WREN VDD VSS

* data inverter
* minimum size, drives two stack gates only
XMPINV RDB RD VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMNINV RDB RD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* BL pull-down, RD low
* 1.0 um pair, 30 fF below 0.1 V in 1 ns at ss against a cell pull-up
XMNBLD BL     RDB  BLMID VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMNBLE BLMID  WREN VSS   VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* BLB pull-down, RD high
* mirror of the BL stack
XMNBBD BLB    RD   BBMID VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMNBBE BBMID  WREN VSS   VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

.ends write_driver
