access whole macro
* ============================================================================
* access.sp  fast-mode read access and its stages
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
Vck ck_pin 0 pwl(0n 0 4n 0 4.08n {vdd} 9n {vdd} 9.08n 0 14n 0 14.08n {vdd} 19n {vdd} 19.08n 0 24n 0 24.08n {vdd} 29n {vdd} 29.08n 0 34n 0 34.08n {vdd} 39n {vdd} 39.08n 0 44n 0 44.08n {vdd} 49n {vdd} 49.08n 0 54n 0 54.08n {vdd} 59n {vdd} 59.08n 0 64n 0 64.08n {vdd} 69n {vdd} 69.08n 0 74n 0 74.08n {vdd} 79n {vdd} 79.08n 0)
Rck ck_pin ck 100
Vcsn csn_pin 0 pwl(0n 0 1.2n 0 1.28n {vdd} 9n {vdd} 9.08n 0 69n 0 69.08n {vdd})
Rcsn csn_pin csn 100
Vwen wen_pin 0 pwl(0n 0 1.2n 0 1.28n {vdd} 9n {vdd} 9.08n 0 29n 0 29.08n {vdd})
Rwen wen_pin wen 100
Voen oen_pin 0 pwl(0n 0)
Roen oen_pin oen 100
Vspd spd_pin 0 pwl(0n 0 0.2n 0 0.28n {vdd})
Rspd spd_pin spd 100
Va0 a0_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 46.5n {vdd} 46.58n 0 56.5n 0 56.58n {vdd} 66.5n {vdd} 66.58n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Ra0 a0_pin a0 100
Va1 a1_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 46.5n {vdd} 46.58n 0 56.5n 0 56.58n {vdd} 66.5n {vdd} 66.58n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Ra1 a1_pin a1 100
Va2 a2_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 46.5n {vdd} 46.58n 0 56.5n 0 56.58n {vdd} 66.5n {vdd} 66.58n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Ra2 a2_pin a2 100
Va3 a3_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 46.5n {vdd} 46.58n 0 56.5n 0 56.58n {vdd} 66.5n {vdd} 66.58n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Ra3 a3_pin a3 100
Vd0 d0_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Rd0 d0_pin d0 100
Vd1 d1_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Rd1 d1_pin d1 100
Vd2 d2_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Rd2 d2_pin d2 100
Vd3 d3_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Rd3 d3_pin d3 100
Vd4 d4_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Rd4 d4_pin d4 100
Vd5 d5_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Rd5 d5_pin d5 100
Vd6 d6_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Rd6 d6_pin d6 100
Vd7 d7_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Rd7 d7_pin d7 100
Vd8 d8_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Rd8 d8_pin d8 100
Vd9 d9_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Rd9 d9_pin d9 100
Vd10 d10_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Rd10 d10_pin d10 100
Vd11 d11_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Rd11 d11_pin d11 100
Vd12 d12_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Rd12 d12_pin d12 100
Vd13 d13_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Rd13 d13_pin d13 100
Vd14 d14_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Rd14 d14_pin d14 100
Vd15 d15_pin 0 pwl(0n 0 6.5n 0 6.58n {vdd} 9n {vdd} 9.08n 0 16.5n 0 16.58n {vdd} 26.5n {vdd} 26.58n 0 36.5n 0 36.58n {vdd} 39n {vdd} 39.08n 0 46.5n 0 46.58n {vdd} 49n {vdd} 49.08n 0 56.5n 0 56.58n {vdd} 59n {vdd} 59.08n 0 66.5n 0 66.58n {vdd} 69n {vdd} 69.08n 0 76.5n 0 76.58n {vdd} 79n {vdd} 79.08n 0)
Rd15 d15_pin d15 100

* the configuration's tolerances, trapezoidal integration
.option klu rshunt=1e12 method=trap
.tran 20p 74n 0 0.5n uic

.control
save v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(ck) v(xdut.wlen_l) v(xdut.xcore.wlen) v(xdut.xcore.wl0) v(xdut.xcore.wl15) v(xdut.done) v(xdut.xcore.xcol0.xsa_sae) v(xdut.le_l) v(xdut.xcore.xout0.holdb) v(xdut.xcore.rbl)
run
meas tran supply find v(vdd) at=4n
let half = supply/2
let tcq = 0
meas tran ck4 when v(ck)=$&half rise=1 td=43n
meas tran q4b0 when v(dout0)=$&half cross=1 td=44n
let tcq = max(tcq, q4b0 - ck4)
meas tran q4b1 when v(dout1)=$&half cross=1 td=44n
let tcq = max(tcq, q4b1 - ck4)
meas tran q4b2 when v(dout2)=$&half cross=1 td=44n
let tcq = max(tcq, q4b2 - ck4)
meas tran q4b3 when v(dout3)=$&half cross=1 td=44n
let tcq = max(tcq, q4b3 - ck4)
meas tran q4b4 when v(dout4)=$&half cross=1 td=44n
let tcq = max(tcq, q4b4 - ck4)
meas tran q4b5 when v(dout5)=$&half cross=1 td=44n
let tcq = max(tcq, q4b5 - ck4)
meas tran q4b6 when v(dout6)=$&half cross=1 td=44n
let tcq = max(tcq, q4b6 - ck4)
meas tran q4b7 when v(dout7)=$&half cross=1 td=44n
let tcq = max(tcq, q4b7 - ck4)
meas tran q4b8 when v(dout8)=$&half cross=1 td=44n
let tcq = max(tcq, q4b8 - ck4)
meas tran q4b9 when v(dout9)=$&half cross=1 td=44n
let tcq = max(tcq, q4b9 - ck4)
meas tran q4b10 when v(dout10)=$&half cross=1 td=44n
let tcq = max(tcq, q4b10 - ck4)
meas tran q4b11 when v(dout11)=$&half cross=1 td=44n
let tcq = max(tcq, q4b11 - ck4)
meas tran q4b12 when v(dout12)=$&half cross=1 td=44n
let tcq = max(tcq, q4b12 - ck4)
meas tran q4b13 when v(dout13)=$&half cross=1 td=44n
let tcq = max(tcq, q4b13 - ck4)
meas tran q4b14 when v(dout14)=$&half cross=1 td=44n
let tcq = max(tcq, q4b14 - ck4)
meas tran q4b15 when v(dout15)=$&half cross=1 td=44n
let tcq = max(tcq, q4b15 - ck4)
meas tran ck5 when v(ck)=$&half rise=1 td=53n
meas tran q5b0 when v(dout0)=$&half cross=1 td=54n
let tcq = max(tcq, q5b0 - ck5)
meas tran q5b1 when v(dout1)=$&half cross=1 td=54n
let tcq = max(tcq, q5b1 - ck5)
meas tran q5b2 when v(dout2)=$&half cross=1 td=54n
let tcq = max(tcq, q5b2 - ck5)
meas tran q5b3 when v(dout3)=$&half cross=1 td=54n
let tcq = max(tcq, q5b3 - ck5)
meas tran q5b4 when v(dout4)=$&half cross=1 td=54n
let tcq = max(tcq, q5b4 - ck5)
meas tran q5b5 when v(dout5)=$&half cross=1 td=54n
let tcq = max(tcq, q5b5 - ck5)
meas tran q5b6 when v(dout6)=$&half cross=1 td=54n
let tcq = max(tcq, q5b6 - ck5)
meas tran q5b7 when v(dout7)=$&half cross=1 td=54n
let tcq = max(tcq, q5b7 - ck5)
meas tran q5b8 when v(dout8)=$&half cross=1 td=54n
let tcq = max(tcq, q5b8 - ck5)
meas tran q5b9 when v(dout9)=$&half cross=1 td=54n
let tcq = max(tcq, q5b9 - ck5)
meas tran q5b10 when v(dout10)=$&half cross=1 td=54n
let tcq = max(tcq, q5b10 - ck5)
meas tran q5b11 when v(dout11)=$&half cross=1 td=54n
let tcq = max(tcq, q5b11 - ck5)
meas tran q5b12 when v(dout12)=$&half cross=1 td=54n
let tcq = max(tcq, q5b12 - ck5)
meas tran q5b13 when v(dout13)=$&half cross=1 td=54n
let tcq = max(tcq, q5b13 - ck5)
meas tran q5b14 when v(dout14)=$&half cross=1 td=54n
let tcq = max(tcq, q5b14 - ck5)
meas tran q5b15 when v(dout15)=$&half cross=1 td=54n
let tcq = max(tcq, q5b15 - ck5)
meas tran ck6 when v(ck)=$&half rise=1 td=63n
meas tran q6b0 when v(dout0)=$&half cross=1 td=64n
let tcq = max(tcq, q6b0 - ck6)
meas tran q6b1 when v(dout1)=$&half cross=1 td=64n
let tcq = max(tcq, q6b1 - ck6)
meas tran q6b2 when v(dout2)=$&half cross=1 td=64n
let tcq = max(tcq, q6b2 - ck6)
meas tran q6b3 when v(dout3)=$&half cross=1 td=64n
let tcq = max(tcq, q6b3 - ck6)
meas tran q6b4 when v(dout4)=$&half cross=1 td=64n
let tcq = max(tcq, q6b4 - ck6)
meas tran q6b5 when v(dout5)=$&half cross=1 td=64n
let tcq = max(tcq, q6b5 - ck6)
meas tran q6b6 when v(dout6)=$&half cross=1 td=64n
let tcq = max(tcq, q6b6 - ck6)
meas tran q6b7 when v(dout7)=$&half cross=1 td=64n
let tcq = max(tcq, q6b7 - ck6)
meas tran q6b8 when v(dout8)=$&half cross=1 td=64n
let tcq = max(tcq, q6b8 - ck6)
meas tran q6b9 when v(dout9)=$&half cross=1 td=64n
let tcq = max(tcq, q6b9 - ck6)
meas tran q6b10 when v(dout10)=$&half cross=1 td=64n
let tcq = max(tcq, q6b10 - ck6)
meas tran q6b11 when v(dout11)=$&half cross=1 td=64n
let tcq = max(tcq, q6b11 - ck6)
meas tran q6b12 when v(dout12)=$&half cross=1 td=64n
let tcq = max(tcq, q6b12 - ck6)
meas tran q6b13 when v(dout13)=$&half cross=1 td=64n
let tcq = max(tcq, q6b13 - ck6)
meas tran q6b14 when v(dout14)=$&half cross=1 td=64n
let tcq = max(tcq, q6b14 - ck6)
meas tran q6b15 when v(dout15)=$&half cross=1 td=64n
let tcq = max(tcq, q6b15 - ck6)
meas tran t_wlen when v(xdut.xcore.wlen)=$&half rise=1 td=64n
meas tran t_wl when v(xdut.xcore.wl15)=$&half rise=1 td=64n
meas tran t_done when v(xdut.done)=$&half rise=1 td=64n
meas tran t_sae when v(xdut.xcore.xcol0.xsa_sae)=$&half rise=1 td=64n
meas tran t_latch when v(xdut.xcore.xout0.holdb)=$&half cross=1 td=64n
let ck_wlen = (t_wlen - ck6)*1e9
let wlen_wl = (t_wl - t_wlen)*1e9
let wl_done = (t_done - t_wl)*1e9
let done_sae = (t_sae - t_done)*1e9
let sae_latch = (t_latch - t_sae)*1e9
let latch_dout = (q6b0 - t_latch)*1e9
let tcq_ns = tcq*1e9
let wl_sae = (t_sae - t_wl)*1e9
echo "tcq_ns = $&tcq_ns"
echo "wl_sae_ns = $&wl_sae"
echo "ck_wlen_ns = $&ck_wlen"
echo "ck_wlen_budget_ns = 0.85"
echo "wlen_wl_ns = $&wlen_wl"
echo "wlen_wl_budget_ns = 0.5"
echo "wl_done_ns = $&wl_done"
echo "wl_done_budget_ns = 0.4"
echo "done_sae_ns = $&done_sae"
echo "done_sae_budget_ns = 0.1"
echo "sae_latch_ns = $&sae_latch"
echo "sae_latch_budget_ns = 0.4"
echo "latch_dout_ns = $&latch_dout"
echo "latch_dout_budget_ns = 0.5"
set wr_singlescale
set wr_vecnames
wrdata read_wave.dat v(dout0) v(ck) v(xdut.wlen_l) v(xdut.xcore.wlen) v(xdut.xcore.wl0) v(xdut.xcore.wl15) v(xdut.done) v(xdut.xcore.xcol0.xsa_sae) v(xdut.le_l) v(xdut.xcore.xout0.holdb) v(xdut.xcore.rbl)
.endc
.end
