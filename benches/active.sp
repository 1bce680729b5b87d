active whole macro
* ============================================================================
* active.sp  active power, alternating read and write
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
Vsupply vdd 0 pwl(0 0 0.2n {vdd})
Varray vdd vdd_array 0
Vlogic vdd vdd_logic 0

* ---------------------------------------------------------------- pins
Vck ck_pin 0 pwl(0n 0 4n 0 4.08n {vdd} 9n {vdd} 9.08n 0 14n 0 14.08n {vdd} 19n {vdd} 19.08n 0 24n 0 24.08n {vdd} 29n {vdd} 29.08n 0 34n 0 34.08n {vdd} 39n {vdd} 39.08n 0 44n 0 44.08n {vdd} 49n {vdd} 49.08n 0 54n 0 54.08n {vdd} 59n {vdd} 59.08n 0 64n 0 64.08n {vdd} 69n {vdd} 69.08n 0 74n 0 74.08n {vdd} 79n {vdd} 79.08n 0 84n 0 84.08n {vdd} 89n {vdd} 89.08n 0 94n 0 94.08n {vdd} 99n {vdd} 99.08n 0 104n 0 104.08n {vdd} 109n {vdd} 109.08n 0 114n 0 114.08n {vdd} 119n {vdd} 119.08n 0 124n 0 124.08n {vdd} 129n {vdd} 129.08n 0 134n 0 134.08n {vdd} 139n {vdd} 139.08n 0)
Rck ck_pin ck 100
Vcsn csn_pin 0 pwl(0n 0 1.2n 0 1.28n {vdd} 9n {vdd} 9.08n 0 129n 0 129.08n {vdd})
Rcsn csn_pin csn 100
Vwen wen_pin 0 pwl(0n 0 1.2n 0 1.28n {vdd} 9n {vdd} 9.08n 0 29n 0 29.08n {vdd} 39n {vdd} 39.08n 0 49n 0 49.08n {vdd} 59n {vdd} 59.08n 0 69n 0 69.08n {vdd} 79n {vdd} 79.08n 0 89n 0 89.08n {vdd} 99n {vdd} 99.08n 0 109n 0 109.08n {vdd} 119n {vdd} 119.08n 0 129n 0 129.08n {vdd})
Rwen wen_pin wen 100
Voen oen_pin 0 pwl(0n 0)
Roen oen_pin oen 100
Vspd spd_pin 0 pwl(0n 0 0.2n 0 0.28n {vdd})
Rspd spd_pin spd 100
Va0 a0_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 56.5n {vdd} 56.58n 0 59n 0 59.08n {vdd} 66.5n {vdd} 66.58n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0 86.5n 0 86.58n {vdd} 96.5n {vdd} 96.58n 0 99n 0 99.08n {vdd} 106.5n {vdd} 106.58n 0 116.5n 0 116.58n {vdd} 119n {vdd} 119.08n 0 126.5n 0 126.58n {vdd} 129n {vdd} 129.08n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Ra0 a0_pin a0 100
Va1 a1_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 19n {vdd} 19.08n 0 26.5n 0 26.58n {vdd} 29n {vdd} 29.08n 0 36.5n 0 36.58n {vdd} 46.5n {vdd} 46.58n 0 56.5n 0 56.58n {vdd} 66.5n {vdd} 66.58n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0 86.5n 0 86.58n {vdd} 89n {vdd} 89.08n 0 96.5n 0 96.58n {vdd} 99n {vdd} 99.08n 0 106.5n 0 106.58n {vdd} 109n {vdd} 109.08n 0 116.5n 0 116.58n {vdd} 126.5n {vdd} 126.58n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Ra1 a1_pin a1 100
Va2 a2_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 19n {vdd} 19.08n 0 26.5n 0 26.58n {vdd} 29n {vdd} 29.08n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 86.5n {vdd} 86.58n 0 96.5n 0 96.58n {vdd} 106.5n {vdd} 106.58n 0 116.5n 0 116.58n {vdd} 126.5n {vdd} 126.58n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Ra2 a2_pin a2 100
Va3 a3_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 19n {vdd} 19.08n 0 26.5n 0 26.58n {vdd} 29n {vdd} 29.08n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0 86.5n 0 86.58n {vdd} 89n {vdd} 89.08n 0 96.5n 0 96.58n {vdd} 99n {vdd} 99.08n 0 106.5n 0 106.58n {vdd} 109n {vdd} 109.08n 0 116.5n 0 116.58n {vdd} 119n {vdd} 119.08n 0 126.5n 0 126.58n {vdd} 129n {vdd} 129.08n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Ra3 a3_pin a3 100
Vd0 d0_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 46.5n {vdd} 46.58n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 86.5n {vdd} 86.58n 0 96.5n 0 96.58n {vdd} 99n {vdd} 99.08n 0 106.5n 0 106.58n {vdd} 109n {vdd} 109.08n 0 116.5n 0 116.58n {vdd} 126.5n {vdd} 126.58n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Rd0 d0_pin d0 100
Vd1 d1_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 16.5n {vdd} 16.58n 0 26.5n 0 26.58n {vdd} 29n {vdd} 29.08n 0 36.5n 0 36.58n {vdd} 46.5n {vdd} 46.58n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 86.5n {vdd} 86.58n 0 96.5n 0 96.58n {vdd} 99n {vdd} 99.08n 0 106.5n 0 106.58n {vdd} 109n {vdd} 109.08n 0 116.5n 0 116.58n {vdd} 126.5n {vdd} 126.58n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Rd1 d1_pin d1 100
Vd2 d2_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 46.5n {vdd} 46.58n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 86.5n {vdd} 86.58n 0 96.5n 0 96.58n {vdd} 99n {vdd} 99.08n 0 106.5n 0 106.58n {vdd} 109n {vdd} 109.08n 0 116.5n 0 116.58n {vdd} 126.5n {vdd} 126.58n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Rd2 d2_pin d2 100
Vd3 d3_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 16.5n {vdd} 16.58n 0 26.5n 0 26.58n {vdd} 29n {vdd} 29.08n 0 36.5n 0 36.58n {vdd} 46.5n {vdd} 46.58n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 86.5n {vdd} 86.58n 0 96.5n 0 96.58n {vdd} 99n {vdd} 99.08n 0 106.5n 0 106.58n {vdd} 109n {vdd} 109.08n 0 116.5n 0 116.58n {vdd} 126.5n {vdd} 126.58n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Rd3 d3_pin d3 100
Vd4 d4_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 66.5n {vdd} 66.58n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0 86.5n 0 86.58n {vdd} 89n {vdd} 89.08n 0 96.5n 0 96.58n {vdd} 106.5n {vdd} 106.58n 0 116.5n 0 116.58n {vdd} 119n {vdd} 119.08n 0 126.5n 0 126.58n {vdd} 129n {vdd} 129.08n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Rd4 d4_pin d4 100
Vd5 d5_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 16.5n {vdd} 16.58n 0 26.5n 0 26.58n {vdd} 29n {vdd} 29.08n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 66.5n {vdd} 66.58n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0 86.5n 0 86.58n {vdd} 89n {vdd} 89.08n 0 96.5n 0 96.58n {vdd} 106.5n {vdd} 106.58n 0 116.5n 0 116.58n {vdd} 119n {vdd} 119.08n 0 126.5n 0 126.58n {vdd} 129n {vdd} 129.08n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Rd5 d5_pin d5 100
Vd6 d6_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 66.5n {vdd} 66.58n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0 86.5n 0 86.58n {vdd} 89n {vdd} 89.08n 0 96.5n 0 96.58n {vdd} 106.5n {vdd} 106.58n 0 116.5n 0 116.58n {vdd} 119n {vdd} 119.08n 0 126.5n 0 126.58n {vdd} 129n {vdd} 129.08n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Rd6 d6_pin d6 100
Vd7 d7_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 16.5n {vdd} 16.58n 0 26.5n 0 26.58n {vdd} 29n {vdd} 29.08n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 66.5n {vdd} 66.58n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0 86.5n 0 86.58n {vdd} 89n {vdd} 89.08n 0 96.5n 0 96.58n {vdd} 106.5n {vdd} 106.58n 0 116.5n 0 116.58n {vdd} 119n {vdd} 119.08n 0 126.5n 0 126.58n {vdd} 129n {vdd} 129.08n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Rd7 d7_pin d7 100
Vd8 d8_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 46.5n {vdd} 46.58n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 86.5n {vdd} 86.58n 0 96.5n 0 96.58n {vdd} 99n {vdd} 99.08n 0 106.5n 0 106.58n {vdd} 109n {vdd} 109.08n 0 116.5n 0 116.58n {vdd} 126.5n {vdd} 126.58n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Rd8 d8_pin d8 100
Vd9 d9_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 16.5n {vdd} 16.58n 0 26.5n 0 26.58n {vdd} 29n {vdd} 29.08n 0 36.5n 0 36.58n {vdd} 46.5n {vdd} 46.58n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 86.5n {vdd} 86.58n 0 96.5n 0 96.58n {vdd} 99n {vdd} 99.08n 0 106.5n 0 106.58n {vdd} 109n {vdd} 109.08n 0 116.5n 0 116.58n {vdd} 126.5n {vdd} 126.58n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Rd9 d9_pin d9 100
Vd10 d10_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 46.5n {vdd} 46.58n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 86.5n {vdd} 86.58n 0 96.5n 0 96.58n {vdd} 99n {vdd} 99.08n 0 106.5n 0 106.58n {vdd} 109n {vdd} 109.08n 0 116.5n 0 116.58n {vdd} 126.5n {vdd} 126.58n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Rd10 d10_pin d10 100
Vd11 d11_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 16.5n {vdd} 16.58n 0 26.5n 0 26.58n {vdd} 29n {vdd} 29.08n 0 36.5n 0 36.58n {vdd} 46.5n {vdd} 46.58n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 86.5n {vdd} 86.58n 0 96.5n 0 96.58n {vdd} 99n {vdd} 99.08n 0 106.5n 0 106.58n {vdd} 109n {vdd} 109.08n 0 116.5n 0 116.58n {vdd} 126.5n {vdd} 126.58n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Rd11 d11_pin d11 100
Vd12 d12_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 66.5n {vdd} 66.58n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0 86.5n 0 86.58n {vdd} 89n {vdd} 89.08n 0 96.5n 0 96.58n {vdd} 106.5n {vdd} 106.58n 0 116.5n 0 116.58n {vdd} 119n {vdd} 119.08n 0 126.5n 0 126.58n {vdd} 129n {vdd} 129.08n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Rd12 d12_pin d12 100
Vd13 d13_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 16.5n {vdd} 16.58n 0 26.5n 0 26.58n {vdd} 29n {vdd} 29.08n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 66.5n {vdd} 66.58n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0 86.5n 0 86.58n {vdd} 89n {vdd} 89.08n 0 96.5n 0 96.58n {vdd} 106.5n {vdd} 106.58n 0 116.5n 0 116.58n {vdd} 119n {vdd} 119.08n 0 126.5n 0 126.58n {vdd} 129n {vdd} 129.08n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Rd13 d13_pin d13 100
Vd14 d14_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 66.5n {vdd} 66.58n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0 86.5n 0 86.58n {vdd} 89n {vdd} 89.08n 0 96.5n 0 96.58n {vdd} 106.5n {vdd} 106.58n 0 116.5n 0 116.58n {vdd} 119n {vdd} 119.08n 0 126.5n 0 126.58n {vdd} 129n {vdd} 129.08n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Rd14 d14_pin d14 100
Vd15 d15_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 16.5n {vdd} 16.58n 0 26.5n 0 26.58n {vdd} 29n {vdd} 29.08n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 66.5n {vdd} 66.58n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0 86.5n 0 86.58n {vdd} 89n {vdd} 89.08n 0 96.5n 0 96.58n {vdd} 106.5n {vdd} 106.58n 0 116.5n 0 116.58n {vdd} 119n {vdd} 119.08n 0 126.5n 0 126.58n {vdd} 129n {vdd} 129.08n 0 136.5n 0 136.58n {vdd} 139n {vdd} 139.08n 0)
Rd15 d15_pin d15 100

* reltol=1e-3 with the default abstol, vntol and trtol, KLU
.option klu reltol=1e-3 rshunt=1e12 itl4=200
.tran 20p 135n 0 2n uic

.control
save v(vdd) i(varray) i(vlogic)
run
meas tran supply find v(vdd) at=4n
meas tran array_charge integ i(varray) from=34n to=134n
meas tran logic_charge integ i(vlogic) from=34n to=134n
let array_amps = array_charge/1e-07
let logic_amps = logic_charge/1e-07
let power_uw = array_amps*supply*1e6
let logic_uw = logic_amps*supply*1e6
echo "power_uw = $&power_uw"
echo "logic_uw = $&logic_uw"
let read_charge = 0
meas tran q3 integ i(varray) from=34n to=44n
let read_charge = read_charge + q3
meas tran q5 integ i(varray) from=54n to=64n
let read_charge = read_charge + q5
meas tran q7 integ i(varray) from=74n to=84n
let read_charge = read_charge + q7
meas tran q9 integ i(varray) from=94n to=104n
let read_charge = read_charge + q9
meas tran q11 integ i(varray) from=114n to=124n
let read_charge = read_charge + q11
let read_pj = read_charge*supply*1e12/5
echo "read_pj = $&read_pj"
let write_charge = 0
meas tran q4 integ i(varray) from=44n to=54n
let write_charge = write_charge + q4
meas tran q6 integ i(varray) from=64n to=74n
let write_charge = write_charge + q6
meas tran q8 integ i(varray) from=84n to=94n
let write_charge = write_charge + q8
meas tran q10 integ i(varray) from=104n to=114n
let write_charge = write_charge + q10
meas tran q12 integ i(varray) from=124n to=134n
let write_charge = write_charge + q12
let write_pj = write_charge*supply*1e12/5
echo "write_pj = $&write_pj"
.endc
.end
