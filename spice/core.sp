* ============================================================================
* core.sp  decoder, array, replica and column periphery
* ============================================================================

.include replica_column.sp
.include replica_wl_driver.sp

* ---------------------------------------------------------------- bitline wire
* The bit columns are the extracted slice, which carries its own bitline
* wiring. RBL takes the same extracted BL wiring (bitline_load.sp), so the
* replica keeps pace with the columns.
.include bitline_load.sp

.subckt core RA0 RA1 RA2 RA3 RAB0 RAB1 RAB2 RAB3
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ RSPD RREAD pchb_l wlen_l wren_l sense_l le_l le_request end_request le_grant end_grant DONE OEN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VSS

* ---------------------------------------------------------------- control line drivers
* Each line crosses 16 columns, so the sequencer's outputs are buffered on
* the array supply. Kit buffer ports are X A VDD VSS. The fourfold buffers
* meet the access budget, and eightfold ones cost about 5 uW of active power.
Xbpch PCHB  pchb_l  VDD VSS sg13g2_buf_4
Xbwre WREN  wren_l  VDD VSS sg13g2_buf_4
Xbsen SENSE sense_l VDD VSS sg13g2_buf_4
Xble  LE    le_l    VDD VSS sg13g2_buf_4

* ---------------------------------------------------------------- read end arbiter
* A DONE that comes with the CK fall gets either a whole LE or none. The
* kit has no mutual-exclusion cell, so the pair is hand-drawn (mutex.sp).
Xmtx le_request end_request le_grant end_grant VDD VSS mutex
Xcmrl le_request  VSS cparasitic c=2f     $ 10 um each way to the sequencer
Xcmre end_request VSS cparasitic c=2f
Xcmgl le_grant    VSS cparasitic c=2f
Xcmge end_grant   VSS cparasitic c=2f

* ---------------------------------------------------------------- word-line stop
* A read's word lines end here at DONE rather than through the sequencer,
* which saves about two gates of bitline swing. RREAD masks DONE in a write,
* where the word line must stay on until the write drivers have won.
Xwst1 wstop DONE   RREAD VDD VSS sg13g2_nand2_1
Xwst2 wlenb wlen_l wstop VDD VSS sg13g2_nand2_2
Xwst3 WLEN  wlenb  VDD VSS sg13g2_inv_4

Xcpch PCHB  VSS cparasitic c=12f       $ 60 um of Metal3 across the columns
Xcwle WLEN  VSS cparasitic c=6f        $ 30 um to the four predecoders
Xcwre WREN  VSS cparasitic c=12f
Xcsen SENSE VSS cparasitic c=12f
Xcdon DONE  VSS cparasitic c=14f       $ 60 um across the columns and 10 um to the sequencer
Xcle  LE    VSS cparasitic c=12f

* ---------------------------------------------------------------- row decoder
Xprl RA0 RAB0 RA1 RAB1 WLEN PL0 PL1 PL2 PL3 VDD VSS predecoder
Xprh RA2 RAB2 RA3 RAB3 WLEN PH0 PH1 PH2 PH3 VDD VSS predecoder
Xcpl0 PL0 VSS cparasitic c=8f        $ 40 um of Metal2 along the rows
Xcpl1 PL1 VSS cparasitic c=8f
Xcpl2 PL2 VSS cparasitic c=8f
Xcpl3 PL3 VSS cparasitic c=8f
Xcph0 PH0 VSS cparasitic c=8f
Xcph1 PH1 VSS cparasitic c=8f
Xcph2 PH2 VSS cparasitic c=8f
Xcph3 PH3 VSS cparasitic c=8f
Xwl0  PL0 PH0 WL0  VDD VSS wl_driver
Xwl1  PL1 PH0 WL1  VDD VSS wl_driver
Xwl2  PL2 PH0 WL2  VDD VSS wl_driver
Xwl3  PL3 PH0 WL3  VDD VSS wl_driver
Xwl4  PL0 PH1 WL4  VDD VSS wl_driver
Xwl5  PL1 PH1 WL5  VDD VSS wl_driver
Xwl6  PL2 PH1 WL6  VDD VSS wl_driver
Xwl7  PL3 PH1 WL7  VDD VSS wl_driver
Xwl8  PL0 PH2 WL8  VDD VSS wl_driver
Xwl9  PL1 PH2 WL9  VDD VSS wl_driver
Xwl10 PL2 PH2 WL10 VDD VSS wl_driver
Xwl11 PL3 PH2 WL11 VDD VSS wl_driver
Xwl12 PL0 PH3 WL12 VDD VSS wl_driver
Xwl13 PL1 PH3 WL13 VDD VSS wl_driver
Xwl14 PL2 PH3 WL14 VDD VSS wl_driver
Xwl15 PL3 PH3 WL15 VDD VSS wl_driver
Xcwl0  WL0  VSS cparasitic c=8f        $ 40 um of Metal1 across 16 cells
Xcwl1  WL1  VSS cparasitic c=8f
Xcwl2  WL2  VSS cparasitic c=8f
Xcwl3  WL3  VSS cparasitic c=8f
Xcwl4  WL4  VSS cparasitic c=8f
Xcwl5  WL5  VSS cparasitic c=8f
Xcwl6  WL6  VSS cparasitic c=8f
Xcwl7  WL7  VSS cparasitic c=8f
Xcwl8  WL8  VSS cparasitic c=8f
Xcwl9  WL9  VSS cparasitic c=8f
Xcwl10 WL10 VSS cparasitic c=8f
Xcwl11 WL11 VSS cparasitic c=8f
Xcwl12 WL12 VSS cparasitic c=8f
Xcwl13 WL13 VSS cparasitic c=8f
Xcwl14 WL14 VSS cparasitic c=8f
Xcwl15 WL15 VSS cparasitic c=8f

* ---------------------------------------------------------------- replica timing
Xrwl WLEN RSPD RREAD RWLF RWLL VDD VSS replica_wl_driver
Xrep RBL PCHB RWLF RWLL DONE VDD VSS replica_column

* ---------------------------------------------------------------- bit columns
Xcol0  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WREN RD0 SENSE DONE Q0 QB0 BL0 BLB0 VDD VSS column
Xcol1  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WREN RD1 SENSE DONE Q1 QB1 BL1 BLB1 VDD VSS column
Xcol2  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WREN RD2 SENSE DONE Q2 QB2 BL2 BLB2 VDD VSS column
Xcol3  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WREN RD3 SENSE DONE Q3 QB3 BL3 BLB3 VDD VSS column
Xcol4  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WREN RD4 SENSE DONE Q4 QB4 BL4 BLB4 VDD VSS column
Xcol5  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WREN RD5 SENSE DONE Q5 QB5 BL5 BLB5 VDD VSS column
Xcol6  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WREN RD6 SENSE DONE Q6 QB6 BL6 BLB6 VDD VSS column
Xcol7  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WREN RD7 SENSE DONE Q7 QB7 BL7 BLB7 VDD VSS column
Xcol8  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WREN RD8 SENSE DONE Q8 QB8 BL8 BLB8 VDD VSS column
Xcol9  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WREN RD9 SENSE DONE Q9 QB9 BL9 BLB9 VDD VSS column
Xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WREN RD10 SENSE DONE Q10 QB10 BL10 BLB10 VDD VSS column
Xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WREN RD11 SENSE DONE Q11 QB11 BL11 BLB11 VDD VSS column
Xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WREN RD12 SENSE DONE Q12 QB12 BL12 BLB12 VDD VSS column
Xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WREN RD13 SENSE DONE Q13 QB13 BL13 BLB13 VDD VSS column
Xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WREN RD14 SENSE DONE Q14 QB14 BL14 BLB14 VDD VSS column
Xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WREN RD15 SENSE DONE Q15 QB15 BL15 BLB15 VDD VSS column

* ---------------------------------------------------------------- output drivers
Xout0  Q0 QB0 LE OEN DOUT0 VDD VSS output_driver
Xout1  Q1 QB1 LE OEN DOUT1 VDD VSS output_driver
Xout2  Q2 QB2 LE OEN DOUT2 VDD VSS output_driver
Xout3  Q3 QB3 LE OEN DOUT3 VDD VSS output_driver
Xout4  Q4 QB4 LE OEN DOUT4 VDD VSS output_driver
Xout5  Q5 QB5 LE OEN DOUT5 VDD VSS output_driver
Xout6  Q6 QB6 LE OEN DOUT6 VDD VSS output_driver
Xout7  Q7 QB7 LE OEN DOUT7 VDD VSS output_driver
Xout8  Q8 QB8 LE OEN DOUT8 VDD VSS output_driver
Xout9  Q9 QB9 LE OEN DOUT9 VDD VSS output_driver
Xout10 Q10 QB10 LE OEN DOUT10 VDD VSS output_driver
Xout11 Q11 QB11 LE OEN DOUT11 VDD VSS output_driver
Xout12 Q12 QB12 LE OEN DOUT12 VDD VSS output_driver
Xout13 Q13 QB13 LE OEN DOUT13 VDD VSS output_driver
Xout14 Q14 QB14 LE OEN DOUT14 VDD VSS output_driver
Xout15 Q15 QB15 LE OEN DOUT15 VDD VSS output_driver
.ends core
