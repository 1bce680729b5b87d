* ============================================================================
* power_up_hold.sp  holds the cycle flag in reset while the supply comes up
* ============================================================================
* HOLD is high from the start of a supply ramp until PG has charged, and the
* sequencer clears its cycle flag while HOLD is high. A flag that powers up
* with its latch at mid-supply is then cleared before its own reset loop can
* act on it (doc/failures.rst, 4.25). After the ramp PG sits at VDD, no
* device conducts, and HOLD stays low. A ramp slower than the RC lets PG
* follow the supply, and HOLD then stays low: the flag powers up as the kit's
* flop does, and its own loop clears it at the first low phase.
.subckt power_up_hold HOLD VDD VSS

* ---------------------------------------------------------------- RC
* long PMOS, always on: charges PG in about 1 ns at tt, 1.2 V, so that HOLD
* ends well before the first clock edge a bench gives (4 ns) at ss, 0.95 V,
* and outlasts a 0.2 ns ramp at ff, 1.32 V
XMP   PG    VSS   VDD   VDD sg13_lv_pmos w=0.15u l=0.5u  ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* NMOS gate capacitor, 1 um by 1 um, about 15 fF once PG is past threshold
XMC   VSS   PG    VSS   VSS sg13_lv_nmos w=1u    l=1u    ng=1 as=0.29p   ad=0.29p   ps=2.58u pd=2.58u

* ---------------------------------------------------------------- buffer
* three inverters square PG's slow edge; the first is minimum so that it
* adds little to the capacitor, the last drives one gate input in ctrl
XMN1  N1    PG    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMP1  N1    PG    VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
XMN2  N2    N1    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMP2  N2    N1    VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
XMN3  HOLD  N2    VSS   VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
XMP3  HOLD  N2    VDD   VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
.ends power_up_hold
