standby whole macro
* ============================================================================
* standby.sp  standby current of the analog blocks
* ============================================================================
* Written by scripts/macro_deck.py; edit the script, not this deck.

* ---------------------------------------------------------------- macro
.include ../spice/wramlet.sp
Xdut ck csn wen oen spd a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_array vdd_logic 0 wramlet
Cload0 dout0 0 20f
Cload1 dout1 0 20f
Cload2 dout2 0 20f
Cload3 dout3 0 20f
Cload4 dout4 0 20f
Cload5 dout5 0 20f
Cload6 dout6 0 20f
Cload7 dout7 0 20f
Cload8 dout8 0 20f
Cload9 dout9 0 20f
Cload10 dout10 0 20f
Cload11 dout11 0 20f
Cload12 dout12 0 20f
Cload13 dout13 0 20f
Cload14 dout14 0 20f
Cload15 dout15 0 20f

* ---------------------------------------------------------------- supplies
* The analog blocks and the logic are fed through separate ammeters.
Vsupply vdd 0 pwl(0 0 0.2n {vdd_lp})
Varray vdd vdd_array 0
Vlogic vdd vdd_logic 0

* ---------------------------------------------------------------- cells in hold
* The array's cells sit on the column's supply, so their own standby current
* comes from this bank, scaled by the count of each kind. The low bitline of
* each cell is pulled to VSS through its own supply's source for the write.
Vcell_one vdd cell_one 0
Vcell_zero vdd cell_zero 0
Vcell_replica vdd cell_replica 0
Vwrite_one cell_one one_low pwl(0 0 0.5n 0 0.58n {vdd_lp} 2.5n {vdd_lp} 2.58n 0)
Vwrite_zero cell_zero zero_low pwl(0 0 0.5n 0 0.58n {vdd_lp} 2.5n {vdd_lp} 2.58n 0)
Vcell_wl cell_wl 0 pwl(0 0 1n 0 1.08n {vdd_lp} 2n {vdd_lp} 2.08n 0)
Xcell_one cell_one one_low cell_wl cell_one 0 bitcell
Xcell_zero zero_low cell_zero cell_wl cell_zero 0 bitcell
Xcell_replica cell_replica 0 cell_replica 0 replica_cell

* ---------------------------------------------------------------- pins
Vck ck_pin 0 pwl(0n 0 4n 0 4.08n {vdd_lp} 29n {vdd_lp} 29.08n 0 54n 0 54.08n {vdd_lp} 79n {vdd_lp} 79.08n 0 104n 0 104.08n {vdd_lp} 129n {vdd_lp} 129.08n 0 154n 0 154.08n {vdd_lp} 179n {vdd_lp} 179.08n 0 204n 0 204.08n {vdd_lp} 229n {vdd_lp} 229.08n 0 254n 0 254.08n {vdd_lp} 279n {vdd_lp} 279.08n 0 304n 0 304.08n {vdd_lp} 329n {vdd_lp} 329.08n 0 354n 0 354.08n {vdd_lp} 379n {vdd_lp} 379.08n 0 404n 0 404.08n {vdd_lp} 429n {vdd_lp} 429.08n 0 454n 0 454.08n {vdd_lp} 479n {vdd_lp} 479.08n 0 504n 0 504.08n {vdd_lp} 529n {vdd_lp} 529.08n 0 554n 0 554.08n {vdd_lp} 579n {vdd_lp} 579.08n 0 604n 0 604.08n {vdd_lp} 629n {vdd_lp} 629.08n 0 654n 0 654.08n {vdd_lp} 679n {vdd_lp} 679.08n 0 704n 0 704.08n {vdd_lp} 729n {vdd_lp} 729.08n 0 754n 0 754.08n {vdd_lp} 779n {vdd_lp} 779.08n 0 804n 0 804.08n {vdd_lp} 829n {vdd_lp} 829.08n 0 854n 0 854.08n {vdd_lp} 879n {vdd_lp} 879.08n 0 904n 0 904.08n {vdd_lp} 929n {vdd_lp} 929.08n 0)
Rck ck_pin ck 100
Vcsn csn_pin 0 pwl(0n 0 1.2n 0 1.28n {vdd_lp} 29n {vdd_lp} 29.08n 0 879n 0 879.08n {vdd_lp})
Rcsn csn_pin csn 100
Vwen wen_pin 0 pwl(0n 0 1.2n 0 1.28n {vdd_lp} 29n {vdd_lp} 29.08n 0 829n 0 829.08n {vdd_lp})
Rwen wen_pin wen 100
Voen oen_pin 0 pwl(0n 0)
Roen oen_pin oen 100
Vspd spd_pin 0 pwl(0n 0)
Rspd spd_pin spd 100
Va0 a0_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 116.5n {vdd_lp} 116.58n 0 166.5n 0 166.58n {vdd_lp} 216.5n {vdd_lp} 216.58n 0 266.5n 0 266.58n {vdd_lp} 316.5n {vdd_lp} 316.58n 0 366.5n 0 366.58n {vdd_lp} 416.5n {vdd_lp} 416.58n 0 466.5n 0 466.58n {vdd_lp} 516.5n {vdd_lp} 516.58n 0 566.5n 0 566.58n {vdd_lp} 616.5n {vdd_lp} 616.58n 0 666.5n 0 666.58n {vdd_lp} 716.5n {vdd_lp} 716.58n 0 766.5n 0 766.58n {vdd_lp} 816.5n {vdd_lp} 816.58n 0 829n 0 829.08n {vdd_lp} 866.5n {vdd_lp} 866.58n 0)
Ra0 a0_pin a0 100
Va1 a1_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 79n {vdd_lp} 79.08n 0 116.5n 0 116.58n {vdd_lp} 166.5n {vdd_lp} 166.58n 0 179n 0 179.08n {vdd_lp} 216.5n {vdd_lp} 216.58n 0 266.5n 0 266.58n {vdd_lp} 279n {vdd_lp} 279.08n 0 316.5n 0 316.58n {vdd_lp} 366.5n {vdd_lp} 366.58n 0 379n 0 379.08n {vdd_lp} 416.5n {vdd_lp} 416.58n 0 466.5n 0 466.58n {vdd_lp} 479n {vdd_lp} 479.08n 0 516.5n 0 516.58n {vdd_lp} 566.5n {vdd_lp} 566.58n 0 579n 0 579.08n {vdd_lp} 616.5n {vdd_lp} 616.58n 0 666.5n 0 666.58n {vdd_lp} 679n {vdd_lp} 679.08n 0 716.5n 0 716.58n {vdd_lp} 766.5n {vdd_lp} 766.58n 0 779n 0 779.08n {vdd_lp} 816.5n {vdd_lp} 816.58n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Ra1 a1_pin a1 100
Va2 a2_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 79n {vdd_lp} 79.08n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0 216.5n 0 216.58n {vdd_lp} 266.5n {vdd_lp} 266.58n 0 279n 0 279.08n {vdd_lp} 316.5n {vdd_lp} 316.58n 0 329n 0 329.08n {vdd_lp} 366.5n {vdd_lp} 366.58n 0 379n 0 379.08n {vdd_lp} 416.5n {vdd_lp} 416.58n 0 466.5n 0 466.58n {vdd_lp} 479n {vdd_lp} 479.08n 0 516.5n 0 516.58n {vdd_lp} 529n {vdd_lp} 529.08n 0 566.5n 0 566.58n {vdd_lp} 579n {vdd_lp} 579.08n 0 616.5n 0 616.58n {vdd_lp} 666.5n {vdd_lp} 666.58n 0 679n 0 679.08n {vdd_lp} 716.5n {vdd_lp} 716.58n 0 729n 0 729.08n {vdd_lp} 766.5n {vdd_lp} 766.58n 0 779n 0 779.08n {vdd_lp} 816.5n {vdd_lp} 816.58n 0 829n 0 829.08n {vdd_lp} 866.5n {vdd_lp} 866.58n 0)
Ra2 a2_pin a2 100
Va3 a3_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 79n {vdd_lp} 79.08n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0 216.5n 0 216.58n {vdd_lp} 229n {vdd_lp} 229.08n 0 266.5n 0 266.58n {vdd_lp} 279n {vdd_lp} 279.08n 0 316.5n 0 316.58n {vdd_lp} 329n {vdd_lp} 329.08n 0 366.5n 0 366.58n {vdd_lp} 379n {vdd_lp} 379.08n 0 416.5n 0 416.58n {vdd_lp} 466.5n {vdd_lp} 466.58n 0 479n 0 479.08n {vdd_lp} 516.5n {vdd_lp} 516.58n 0 529n 0 529.08n {vdd_lp} 566.5n {vdd_lp} 566.58n 0 579n 0 579.08n {vdd_lp} 616.5n {vdd_lp} 616.58n 0 629n 0 629.08n {vdd_lp} 666.5n {vdd_lp} 666.58n 0 679n 0 679.08n {vdd_lp} 716.5n {vdd_lp} 716.58n 0 729n 0 729.08n {vdd_lp} 766.5n {vdd_lp} 766.58n 0 779n 0 779.08n {vdd_lp} 816.5n {vdd_lp} 816.58n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Ra3 a3_pin a3 100
Vd0 d0_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 116.5n {vdd_lp} 116.58n 0 166.5n 0 166.58n {vdd_lp} 216.5n {vdd_lp} 216.58n 0 266.5n 0 266.58n {vdd_lp} 316.5n {vdd_lp} 316.58n 0 366.5n 0 366.58n {vdd_lp} 416.5n {vdd_lp} 416.58n 0 466.5n 0 466.58n {vdd_lp} 516.5n {vdd_lp} 516.58n 0 566.5n 0 566.58n {vdd_lp} 616.5n {vdd_lp} 616.58n 0 666.5n 0 666.58n {vdd_lp} 716.5n {vdd_lp} 716.58n 0 766.5n 0 766.58n {vdd_lp} 816.5n {vdd_lp} 816.58n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Rd0 d0_pin d0 100
Vd1 d1_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 116.5n 0 116.58n {vdd_lp} 166.5n {vdd_lp} 166.58n 0 216.5n 0 216.58n {vdd_lp} 266.5n {vdd_lp} 266.58n 0 316.5n 0 316.58n {vdd_lp} 366.5n {vdd_lp} 366.58n 0 416.5n 0 416.58n {vdd_lp} 466.5n {vdd_lp} 466.58n 0 516.5n 0 516.58n {vdd_lp} 566.5n {vdd_lp} 566.58n 0 616.5n 0 616.58n {vdd_lp} 666.5n {vdd_lp} 666.58n 0 716.5n 0 716.58n {vdd_lp} 766.5n {vdd_lp} 766.58n 0 816.5n 0 816.58n {vdd_lp} 829n {vdd_lp} 829.08n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Rd1 d1_pin d1 100
Vd2 d2_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 116.5n {vdd_lp} 116.58n 0 166.5n 0 166.58n {vdd_lp} 216.5n {vdd_lp} 216.58n 0 266.5n 0 266.58n {vdd_lp} 316.5n {vdd_lp} 316.58n 0 366.5n 0 366.58n {vdd_lp} 416.5n {vdd_lp} 416.58n 0 466.5n 0 466.58n {vdd_lp} 516.5n {vdd_lp} 516.58n 0 566.5n 0 566.58n {vdd_lp} 616.5n {vdd_lp} 616.58n 0 666.5n 0 666.58n {vdd_lp} 716.5n {vdd_lp} 716.58n 0 766.5n 0 766.58n {vdd_lp} 816.5n {vdd_lp} 816.58n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Rd2 d2_pin d2 100
Vd3 d3_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 116.5n 0 116.58n {vdd_lp} 166.5n {vdd_lp} 166.58n 0 216.5n 0 216.58n {vdd_lp} 266.5n {vdd_lp} 266.58n 0 316.5n 0 316.58n {vdd_lp} 366.5n {vdd_lp} 366.58n 0 416.5n 0 416.58n {vdd_lp} 466.5n {vdd_lp} 466.58n 0 516.5n 0 516.58n {vdd_lp} 566.5n {vdd_lp} 566.58n 0 616.5n 0 616.58n {vdd_lp} 666.5n {vdd_lp} 666.58n 0 716.5n 0 716.58n {vdd_lp} 766.5n {vdd_lp} 766.58n 0 816.5n 0 816.58n {vdd_lp} 829n {vdd_lp} 829.08n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Rd3 d3_pin d3 100
Vd4 d4_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 116.5n {vdd_lp} 116.58n 0 166.5n 0 166.58n {vdd_lp} 216.5n {vdd_lp} 216.58n 0 266.5n 0 266.58n {vdd_lp} 316.5n {vdd_lp} 316.58n 0 366.5n 0 366.58n {vdd_lp} 416.5n {vdd_lp} 416.58n 0 466.5n 0 466.58n {vdd_lp} 516.5n {vdd_lp} 516.58n 0 566.5n 0 566.58n {vdd_lp} 616.5n {vdd_lp} 616.58n 0 666.5n 0 666.58n {vdd_lp} 716.5n {vdd_lp} 716.58n 0 766.5n 0 766.58n {vdd_lp} 816.5n {vdd_lp} 816.58n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Rd4 d4_pin d4 100
Vd5 d5_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 116.5n 0 116.58n {vdd_lp} 166.5n {vdd_lp} 166.58n 0 216.5n 0 216.58n {vdd_lp} 266.5n {vdd_lp} 266.58n 0 316.5n 0 316.58n {vdd_lp} 366.5n {vdd_lp} 366.58n 0 416.5n 0 416.58n {vdd_lp} 466.5n {vdd_lp} 466.58n 0 516.5n 0 516.58n {vdd_lp} 566.5n {vdd_lp} 566.58n 0 616.5n 0 616.58n {vdd_lp} 666.5n {vdd_lp} 666.58n 0 716.5n 0 716.58n {vdd_lp} 766.5n {vdd_lp} 766.58n 0 816.5n 0 816.58n {vdd_lp} 829n {vdd_lp} 829.08n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Rd5 d5_pin d5 100
Vd6 d6_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 116.5n {vdd_lp} 116.58n 0 166.5n 0 166.58n {vdd_lp} 216.5n {vdd_lp} 216.58n 0 266.5n 0 266.58n {vdd_lp} 316.5n {vdd_lp} 316.58n 0 366.5n 0 366.58n {vdd_lp} 416.5n {vdd_lp} 416.58n 0 466.5n 0 466.58n {vdd_lp} 516.5n {vdd_lp} 516.58n 0 566.5n 0 566.58n {vdd_lp} 616.5n {vdd_lp} 616.58n 0 666.5n 0 666.58n {vdd_lp} 716.5n {vdd_lp} 716.58n 0 766.5n 0 766.58n {vdd_lp} 816.5n {vdd_lp} 816.58n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Rd6 d6_pin d6 100
Vd7 d7_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 116.5n 0 116.58n {vdd_lp} 166.5n {vdd_lp} 166.58n 0 216.5n 0 216.58n {vdd_lp} 266.5n {vdd_lp} 266.58n 0 316.5n 0 316.58n {vdd_lp} 366.5n {vdd_lp} 366.58n 0 416.5n 0 416.58n {vdd_lp} 466.5n {vdd_lp} 466.58n 0 516.5n 0 516.58n {vdd_lp} 566.5n {vdd_lp} 566.58n 0 616.5n 0 616.58n {vdd_lp} 666.5n {vdd_lp} 666.58n 0 716.5n 0 716.58n {vdd_lp} 766.5n {vdd_lp} 766.58n 0 816.5n 0 816.58n {vdd_lp} 829n {vdd_lp} 829.08n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Rd7 d7_pin d7 100
Vd8 d8_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 116.5n {vdd_lp} 116.58n 0 166.5n 0 166.58n {vdd_lp} 216.5n {vdd_lp} 216.58n 0 266.5n 0 266.58n {vdd_lp} 316.5n {vdd_lp} 316.58n 0 366.5n 0 366.58n {vdd_lp} 416.5n {vdd_lp} 416.58n 0 466.5n 0 466.58n {vdd_lp} 516.5n {vdd_lp} 516.58n 0 566.5n 0 566.58n {vdd_lp} 616.5n {vdd_lp} 616.58n 0 666.5n 0 666.58n {vdd_lp} 716.5n {vdd_lp} 716.58n 0 766.5n 0 766.58n {vdd_lp} 816.5n {vdd_lp} 816.58n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Rd8 d8_pin d8 100
Vd9 d9_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 116.5n 0 116.58n {vdd_lp} 166.5n {vdd_lp} 166.58n 0 216.5n 0 216.58n {vdd_lp} 266.5n {vdd_lp} 266.58n 0 316.5n 0 316.58n {vdd_lp} 366.5n {vdd_lp} 366.58n 0 416.5n 0 416.58n {vdd_lp} 466.5n {vdd_lp} 466.58n 0 516.5n 0 516.58n {vdd_lp} 566.5n {vdd_lp} 566.58n 0 616.5n 0 616.58n {vdd_lp} 666.5n {vdd_lp} 666.58n 0 716.5n 0 716.58n {vdd_lp} 766.5n {vdd_lp} 766.58n 0 816.5n 0 816.58n {vdd_lp} 829n {vdd_lp} 829.08n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Rd9 d9_pin d9 100
Vd10 d10_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 116.5n {vdd_lp} 116.58n 0 166.5n 0 166.58n {vdd_lp} 216.5n {vdd_lp} 216.58n 0 266.5n 0 266.58n {vdd_lp} 316.5n {vdd_lp} 316.58n 0 366.5n 0 366.58n {vdd_lp} 416.5n {vdd_lp} 416.58n 0 466.5n 0 466.58n {vdd_lp} 516.5n {vdd_lp} 516.58n 0 566.5n 0 566.58n {vdd_lp} 616.5n {vdd_lp} 616.58n 0 666.5n 0 666.58n {vdd_lp} 716.5n {vdd_lp} 716.58n 0 766.5n 0 766.58n {vdd_lp} 816.5n {vdd_lp} 816.58n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Rd10 d10_pin d10 100
Vd11 d11_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 116.5n 0 116.58n {vdd_lp} 166.5n {vdd_lp} 166.58n 0 216.5n 0 216.58n {vdd_lp} 266.5n {vdd_lp} 266.58n 0 316.5n 0 316.58n {vdd_lp} 366.5n {vdd_lp} 366.58n 0 416.5n 0 416.58n {vdd_lp} 466.5n {vdd_lp} 466.58n 0 516.5n 0 516.58n {vdd_lp} 566.5n {vdd_lp} 566.58n 0 616.5n 0 616.58n {vdd_lp} 666.5n {vdd_lp} 666.58n 0 716.5n 0 716.58n {vdd_lp} 766.5n {vdd_lp} 766.58n 0 816.5n 0 816.58n {vdd_lp} 829n {vdd_lp} 829.08n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Rd11 d11_pin d11 100
Vd12 d12_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 116.5n {vdd_lp} 116.58n 0 166.5n 0 166.58n {vdd_lp} 216.5n {vdd_lp} 216.58n 0 266.5n 0 266.58n {vdd_lp} 316.5n {vdd_lp} 316.58n 0 366.5n 0 366.58n {vdd_lp} 416.5n {vdd_lp} 416.58n 0 466.5n 0 466.58n {vdd_lp} 516.5n {vdd_lp} 516.58n 0 566.5n 0 566.58n {vdd_lp} 616.5n {vdd_lp} 616.58n 0 666.5n 0 666.58n {vdd_lp} 716.5n {vdd_lp} 716.58n 0 766.5n 0 766.58n {vdd_lp} 816.5n {vdd_lp} 816.58n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Rd12 d12_pin d12 100
Vd13 d13_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 116.5n 0 116.58n {vdd_lp} 166.5n {vdd_lp} 166.58n 0 216.5n 0 216.58n {vdd_lp} 266.5n {vdd_lp} 266.58n 0 316.5n 0 316.58n {vdd_lp} 366.5n {vdd_lp} 366.58n 0 416.5n 0 416.58n {vdd_lp} 466.5n {vdd_lp} 466.58n 0 516.5n 0 516.58n {vdd_lp} 566.5n {vdd_lp} 566.58n 0 616.5n 0 616.58n {vdd_lp} 666.5n {vdd_lp} 666.58n 0 716.5n 0 716.58n {vdd_lp} 766.5n {vdd_lp} 766.58n 0 816.5n 0 816.58n {vdd_lp} 829n {vdd_lp} 829.08n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Rd13 d13_pin d13 100
Vd14 d14_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 116.5n {vdd_lp} 116.58n 0 166.5n 0 166.58n {vdd_lp} 216.5n {vdd_lp} 216.58n 0 266.5n 0 266.58n {vdd_lp} 316.5n {vdd_lp} 316.58n 0 366.5n 0 366.58n {vdd_lp} 416.5n {vdd_lp} 416.58n 0 466.5n 0 466.58n {vdd_lp} 516.5n {vdd_lp} 516.58n 0 566.5n 0 566.58n {vdd_lp} 616.5n {vdd_lp} 616.58n 0 666.5n 0 666.58n {vdd_lp} 716.5n {vdd_lp} 716.58n 0 766.5n 0 766.58n {vdd_lp} 816.5n {vdd_lp} 816.58n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Rd14 d14_pin d14 100
Vd15 d15_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 116.5n 0 116.58n {vdd_lp} 166.5n {vdd_lp} 166.58n 0 216.5n 0 216.58n {vdd_lp} 266.5n {vdd_lp} 266.58n 0 316.5n 0 316.58n {vdd_lp} 366.5n {vdd_lp} 366.58n 0 416.5n 0 416.58n {vdd_lp} 466.5n {vdd_lp} 466.58n 0 516.5n 0 516.58n {vdd_lp} 566.5n {vdd_lp} 566.58n 0 616.5n 0 616.58n {vdd_lp} 666.5n {vdd_lp} 666.58n 0 716.5n 0 716.58n {vdd_lp} 766.5n {vdd_lp} 766.58n 0 816.5n 0 816.58n {vdd_lp} 829n {vdd_lp} 829.08n 0 866.5n 0 866.58n {vdd_lp} 879n {vdd_lp} 879.08n 0)
Rd15 d15_pin d15 100

* reltol=1e-3 with the default abstol, vntol and trtol, KLU
.option klu reltol=1e-3 rshunt=1e12 itl4=200
.tran 20p 1455n 0 2n uic

.control
save v(vdd) i(varray) i(vlogic) i(vcell_one) i(vcell_zero) i(vcell_replica)
run
meas tran supply find v(vdd) at=4n
meas tran array_charge integ i(varray) from=1254n to=1454n
meas tran logic_charge integ i(vlogic) from=1254n to=1454n
let array_amps = array_charge/2e-07
let logic_amps = logic_charge/2e-07
meas tran one_charge integ i(vcell_one) from=1254n to=1454n
meas tran zero_charge integ i(vcell_zero) from=1254n to=1454n
meas tran replica_charge integ i(vcell_replica) from=1254n to=1454n
let one_amps = one_charge/2e-07
let zero_amps = zero_charge/2e-07
let replica_amps = replica_charge/2e-07
let leakage_ua = array_amps*1e6
let logic_ua = logic_amps*1e6
let cells_ua = (128*one_amps + 128*zero_amps + 16*replica_amps)*1e6
let periphery_ua = leakage_ua - cells_ua
echo "leakage_ua = $&leakage_ua"
echo "logic_ua = $&logic_ua"
echo "cells_ua = $&cells_ua"
echo "periphery_ua = $&periphery_ua"
.endc
.end
