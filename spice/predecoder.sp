* ============================================================================
* predecoder.sp  2-to-4 predecoder, NAND3 with WLEN
* ============================================================================
* Sizes in um. Diffusion 0.29 um beside each gate. P/N 2.2 for equal edges.
* Stage ratio 2.2: NAND3 pin (1.1 um) to inverter (2.4 um) to four row NAND2 pins and wire.

.subckt predecoder A0 A0B A1 A1B WLEN P0 P1 P2 P3 VDD VSS

* ---------------------------------------------------------------- P0 = A1B A0B
XN0a n0a A1B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ 3-stack, 2x unit for speed
XN0b n0b A0B n0a VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN0c pb0 WLEN n0b VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ WLEN last, nearest output
XP0a pb0 A1B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ one PMOS pulls up, so small
XP0b pb0 A0B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XP0c pb0 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XN0i P0 pb0 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.218p ad=0.218p ps=2.08u pd=2.08u   $ 2.2x the NAND3 pin
XP0i P0 pb0 VDD VDD sg13_lv_pmos w=1.65u l=0.13u ng=1 as=0.479p ad=0.479p ps=3.88u pd=3.88u   $ P/N 2.2

* ---------------------------------------------------------------- P1 = A1B A0
XN1a n1a A1B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN1b n1b A0 n1a VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN1c pb1 WLEN n1b VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XP1a pb1 A1B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XP1b pb1 A0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XP1c pb1 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XN1i P1 pb1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.218p ad=0.218p ps=2.08u pd=2.08u
XP1i P1 pb1 VDD VDD sg13_lv_pmos w=1.65u l=0.13u ng=1 as=0.479p ad=0.479p ps=3.88u pd=3.88u

* ---------------------------------------------------------------- P2 = A1 A0B
XN2a n2a A1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN2b n2b A0B n2a VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN2c pb2 WLEN n2b VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XP2a pb2 A1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XP2b pb2 A0B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XP2c pb2 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XN2i P2 pb2 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.218p ad=0.218p ps=2.08u pd=2.08u
XP2i P2 pb2 VDD VDD sg13_lv_pmos w=1.65u l=0.13u ng=1 as=0.479p ad=0.479p ps=3.88u pd=3.88u

* ---------------------------------------------------------------- P3 = A1 A0
XN3a n3a A1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN3b n3b A0 n3a VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN3c pb3 WLEN n3b VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XP3a pb3 A1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XP3b pb3 A0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XP3c pb3 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XN3i P3 pb3 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.218p ad=0.218p ps=2.08u pd=2.08u
XP3i P3 pb3 VDD VDD sg13_lv_pmos w=1.65u l=0.13u ng=1 as=0.479p ad=0.479p ps=3.88u pd=3.88u
.ends predecoder
