* ============================================================================
* sense_amp.sp  cross-coupled latch sense amplifier
* ============================================================================
.subckt sense_amp BL BLB SENSE DONE WREN Q QB VDD VSS

* ---------------------------------------------------------------- sense enable
* SAE is made here from SENSE and DONE, one gate after the replica.
* NAND2 sized for the SAE inverter and the isolation gate, small because
* DONE drives 16 of them
* DONE comes last, so it takes the device next to the output
XMNSA1 SAEB   DONE   SAEMID VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
XMNSA2 SAEMID SENSE  VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
XMPSA1 SAEB   SENSE  VDD    VDD sg13_lv_pmos w=0.4u  l=0.13u ng=1 as=0.116p  ad=0.116p  ps=1.38u pd=1.38u
XMPSA2 SAEB   DONE   VDD    VDD sg13_lv_pmos w=0.4u  l=0.13u ng=1 as=0.116p  ad=0.116p  ps=1.38u pd=1.38u

* SAE inverter, drives the tail and the isolation gate
XMNSAE SAE    SAEB   VSS    VSS sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.116p  ad=0.116p  ps=1.38u pd=1.38u
XMPSAE SAE    SAEB   VDD    VDD sg13_lv_pmos w=0.8u  l=0.13u ng=1 as=0.232p  ad=0.232p  ps=2.18u pd=2.18u

* ---------------------------------------------------------------- isolation
* ISO is SAE or WREN, so a write never reaches the latch.
* WREN inverter, minimum
XMNWRI WRENB  WREN   VSS    VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMPWRI WRENB  WREN   VDD    VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.087p  ad=0.087p  ps=1.18u pd=1.18u

* NAND2 of SAEB and WRENB, in step with the SAE inverter
* 0.18 um PMOS, a third of the idle leakage of 0.13 um
XMNIS1 ISO    SAEB   ISOMID VSS sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.116p  ad=0.116p  ps=1.38u pd=1.38u
XMNIS2 ISOMID WRENB  VSS    VSS sg13_lv_nmos w=0.4u  l=0.13u ng=1 as=0.116p  ad=0.116p  ps=1.38u pd=1.38u
XMPIS1 ISO    SAEB   VDD    VDD sg13_lv_pmos w=0.4u  l=0.18u ng=1 as=0.116p  ad=0.116p  ps=1.38u pd=1.38u
XMPIS2 ISO    WRENB  VDD    VDD sg13_lv_pmos w=0.4u  l=0.18u ng=1 as=0.116p  ad=0.116p  ps=1.38u pd=1.38u

* isolation PMOS, pass a bitline near VDD to the latch
* 0.5 um, the latch node is charged through them in every read
XMPIBL LATCH   ISO   BL     VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.145p  ad=0.145p  ps=1.58u pd=1.58u
XMPIBB LATCHB  ISO   BLB    VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.145p  ad=0.145p  ps=1.58u pd=1.58u

* ---------------------------------------------------------------- latch
* 1.0 x 0.25 um NMOS, 0.25 um2. The split at SAE is 0.5 V or more, so the
* largest offset of 128 can grow to about 50 mV, and the smaller latch
* nodes save about a fifth of the active power.
XMNLBL LATCH   LATCHB TAIL  VSS sg13_lv_nmos w=1.0u  l=0.25u ng=1 as=0.29p   ad=0.29p   ps=2.58u pd=2.58u
XMNLBB LATCHB  LATCH  TAIL  VSS sg13_lv_nmos w=1.0u  l=0.25u ng=1 as=0.29p   ad=0.29p   ps=2.58u pd=2.58u

* 0.8 x 0.25 um PMOS, 0.2 um2, restore the winning side
XMPLBL LATCH   LATCHB VDD   VDD sg13_lv_pmos w=0.8u  l=0.25u ng=1 as=0.232p  ad=0.232p  ps=2.18u pd=2.18u
XMPLBB LATCHB  LATCH  VDD   VDD sg13_lv_pmos w=0.8u  l=0.25u ng=1 as=0.232p  ad=0.232p  ps=2.18u pd=2.18u

* tail, 1.0 um, scaled with the latch
XMNTL  TAIL    SAE    VSS   VSS sg13_lv_nmos w=1.0u  l=0.13u ng=1 as=0.29p   ad=0.29p   ps=2.58u pd=2.58u

* ---------------------------------------------------------------- outputs
* Both outputs stay low until the latch separates.
* The inverters are skewed to a low threshold so that the
* latch's common-mode dip during resolution does not raise both.
* Their 0.18 um PMOS leak a third as much when idle.
XMNQ   Q       LATCHB VSS   VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
XMPQ   Q       LATCHB VDD   VDD sg13_lv_pmos w=0.3u  l=0.18u ng=1 as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
XMNQB  QB      LATCH  VSS   VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
XMPQB  QB      LATCH  VDD   VDD sg13_lv_pmos w=0.3u  l=0.18u ng=1 as=0.087p  ad=0.087p  ps=1.18u pd=1.18u

.ends sense_amp
