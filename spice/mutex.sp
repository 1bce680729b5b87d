* ============================================================================
* mutex.sp  mutual-exclusion element with metastability filter
* ============================================================================
.subckt mutex REQA REQB GRANTA GRANTB VDD VSS

* ---------------------------------------------------------------- NAND pair
* NA is low once REQA has won, NB once REQB has won. Each request drives
* the device next to VSS and the cross-coupled input the device next to the
* output, so the regenerative loop sees the smaller internal node.
* 0.6 um NMOS stacks, each as strong as a 0.3 um single device, pull the
* node down about 0.1 ns after its request at ss, 1.08 V
XMNA1  NA    NB    NAMID VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
XMNA2  NAMID REQA  VSS   VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
XMNB1  NB    NA    NBMID VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
XMNB2  NBMID REQB  VSS   VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u

* 0.4 um PMOS, each alone restores its node, and the pair stays light so
* that the loop's time constant is short
XMPA1  NA    NB    VDD   VDD sg13_lv_pmos w=0.4u  l=0.13u ng=1 as=0.116p  ad=0.116p  ps=1.38u pd=1.38u
XMPA2  NA    REQA  VDD   VDD sg13_lv_pmos w=0.4u  l=0.13u ng=1 as=0.116p  ad=0.116p  ps=1.38u pd=1.38u
XMPB1  NB    NA    VDD   VDD sg13_lv_pmos w=0.4u  l=0.13u ng=1 as=0.116p  ad=0.116p  ps=1.38u pd=1.38u
XMPB2  NB    REQB  VDD   VDD sg13_lv_pmos w=0.4u  l=0.13u ng=1 as=0.116p  ad=0.116p  ps=1.38u pd=1.38u

* ---------------------------------------------------------------- metastability filter
* FA rises only once NB stands a PMOS threshold above NA, so while the pair
* is metastable (NA and NB together near mid-supply) neither side passes.
* The PMOS takes its current from the other NAND's output.
* 0.3 um PMOS, small to keep the load on the other node light
XMPFA  FA    NA    NB    VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
XMPFB  FB    NB    NA    VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u pd=1.18u

* minimum NMOS, holds the filter output low while its own side is high or
* undecided
XMNFA  FA    NA    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMNFB  FB    NB    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* ---------------------------------------------------------------- grant buffers
* two inverters square the filter's slow edge before the line to the
* sequencer; the first is minimum so that it barely loads the filter
XMNIA  FAB   FA    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMPIA  FAB   FA    VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
XMNIB  FBB   FB    VSS   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMPIB  FBB   FB    VDD   VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u pd=1.18u

* 0.5 / 1.0 um, a stage ratio of about 3, drive 10 um of wire and one
* kit gate input; the two inverters take about 0.1 ns at ss, 1.08 V
XMNGA  GRANTA FAB  VSS   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.145p  ad=0.145p  ps=1.58u pd=1.58u
XMPGA  GRANTA FAB  VDD   VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u pd=2.58u
XMNGB  GRANTB FBB  VSS   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.145p  ad=0.145p  ps=1.58u pd=1.58u
XMPGB  GRANTB FBB  VDD   VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u pd=2.58u

.ends mutex
