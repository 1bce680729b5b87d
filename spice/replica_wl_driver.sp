* ============================================================================
* replica_wl_driver.sp  replica word lines that copy a row's path
* ============================================================================
* Each replica word line runs through a predecoder and a row driver of its own,
* so RWLF and RWLL rise as a real word line does over corners. RSPD takes the
* place of an address bit, so RWLF fires only in fast mode and RWLL only in
* low-power mode, one line a read. RREAD, the registered WEN, takes the place
* of the other address bit, so the replica stays idle in a write. Both come
* from flops like the row address, so WLEN covers them and no replica line can
* fire at the start of a write.

.subckt replica_wl_driver WLEN RSPD RREAD RWLF RWLL VDD VSS

* ---------------------------------------------------------------- mode select
* RSPDB trails RSPD by this one gate, well inside the margin of the address
* on WLEN, so a mode change settles before either line can fire.
XNsp RSPDB RSPD VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ one 1.1 um predecoder pin
XPsp RSPDB RSPD VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ P/N 2

* ---------------------------------------------------------------- low-power line, RSPDB as address bit
Xpre_l RSPDB VSS RREAD VSS WLEN pl0 pl1 pl2 pll VDD VSS predecoder
Xrow_l pll pll RWLL VDD VSS wl_driver

* ---------------------------------------------------------------- fast line, RSPD as address bit
Xpre_f RSPD VSS RREAD VSS WLEN pf0 pf1 pf2 plf VDD VSS predecoder
Xrow_f plf plf RWLF VDD VSS wl_driver

* ---------------------------------------------------------------- predecoder line loads
* A real predecoder line drives four row NAND2 pins over 40 um of Metal1.
* Both pins of the replica NAND2 are on the line, so two dummy pins are added.
XdlA VSS pll VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XdlB VDD pll VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XdlC VSS pll VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XdlD VDD pll VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XdfA VSS plf VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XdfB VDD plf VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XdfC VSS plf VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XdfD VDD plf VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xcpl pll VSS cparasitic c=8f        $ 40 um of Metal1 at 0.2 fF/um
Xcpf plf VSS cparasitic c=8f

* ---------------------------------------------------------------- word line loads
* A row carries 32 pass gates. Each replica line carries its cells' pass
* gates and the rest as dummy pass gates with their drains at VSS.
.ends replica_wl_driver
