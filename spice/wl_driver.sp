* ============================================================================
* wl_driver.sp  row NAND2 and inverter chain to one word line
* ============================================================================
* Sizes in um. Diffusion 0.29 um beside each gate.
* Load: 32 pass gates and 40 um of Metal1, about 40 fF, or 22 um of gate width.
* Stage ratio 2.0 to 2.1 on gate width over four stages (1.2 to 2.5 to 5.3 to 10.5
* to 22 um), the low end of the 2 to 2.5 range because each stage also drives its
* own drain. P/N 2.2 so that the word line rises as fast as it falls.
* In standby the word line is low, so XP1, XN2 and XP3 are off and leak. XP3 is
* longer than the minimum because it carries most of that leakage. XP1 and the
* predecoders' output PMOS at 0.15 um would save about 80 nA for about 30 ps
* more from WLEN to the word line, so they stay at the minimum, and so does XN2,
* since a longer lv NMOS leaks more.

.subckt wl_driver PL PH WL VDD VSS

* ---------------------------------------------------------------- row NAND2
XNa na PL VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ 2-stack at 2x unit
XNb sb PH na VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XPa sb PL VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ 1.2 um per pin
XPb sb PH VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* ---------------------------------------------------------------- inverter chain
XN1 s1 sb VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u    $ 2.5 um, 2.1x
XP1 s1 sb VDD VDD sg13_lv_pmos w=1.70u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.98u pd=3.98u
XN2 s2 s1 VSS VSS sg13_lv_nmos w=1.65u l=0.13u ng=1 as=0.479p ad=0.479p ps=3.88u pd=3.88u    $ 5.3 um, 2.1x
XP2 s2 s1 VDD VDD sg13_lv_pmos w=3.65u l=0.13u ng=1 as=1.059p ad=1.059p ps=7.88u pd=7.88u
XN3 WL s2 VSS VSS sg13_lv_nmos w=3.50u l=0.13u ng=1 as=1.015p ad=1.015p ps=7.58u pd=7.58u    $ 10.5 um, 2.0x, drives 22 um
XP3 WL s2 VDD VDD sg13_lv_pmos w=7.00u l=0.18u ng=1 as=2.030p ad=2.030p ps=14.58u pd=14.58u  $ off in standby, L 0.18 for a third of the leakage a um, W 7.0 keeps the rise within 20 ps
.ends wl_driver
