* ============================================================================
* wramlet.sp  16x16 SRAM macro, top level
* ============================================================================
* VDDL feeds the control logic alone. It is tied to VDD outside the macro and
* is a pin of its own only so that benches can measure the analog blocks apart.

.include core.sp

.subckt wramlet CK CSN WEN OEN SPD A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VDDL VSS

* ---------------------------------------------------------------- control
* The power-up hold clears the sequencer's cycle flag while the supply comes
* up (power_up_hold.sp). It runs from the logic's supply, as ctrl does.
Xhold power_hold VDDL VSS power_up_hold
Xctrl CK CSN WEN SPD A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DONE le_grant end_grant power_hold
+ RA0 RA1 RA2 RA3 RAB0 RAB1 RAB2 RAB3
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ RSPD RREAD pchb_l wlen_l wren_l sense_l le_l le_request end_request VDDL VSS ctrl

* ---------------------------------------------------------------- analog core
Xcore RA0 RA1 RA2 RA3 RAB0 RAB1 RAB2 RAB3
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ RSPD RREAD pchb_l wlen_l wren_l sense_l le_l le_request end_request le_grant end_grant DONE OEN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VSS core
.ends wramlet
