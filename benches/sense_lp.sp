sense_lp whole macro
* ============================================================================
* sense_lp.sp  low-power bitline split against sense-amp offsets
* ============================================================================
* Written by scripts/macro_deck.py; edit the script, not this deck.

* ---------------------------------------------------------------- circuits
* so_part 0 is the macro, 1 the offset sweep; so_common is the
* sweep's common mode, taken from the macro's run.
.param so_part = 0
.param so_common = 0
.param sense_supply = {vdd_lp}
.param sense_start = 2n
.include ../spice/wramlet.sp

.if (so_part == 0)
* ---------------------------------------------------------------- macro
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

* ---------------------------------------------------------------- pins
Vck ck_pin 0 pwl(0n 0 4n 0 4.08n {vdd_lp} 29n {vdd_lp} 29.08n 0 54n 0 54.08n {vdd_lp} 79n {vdd_lp} 79.08n 0 104n 0 104.08n {vdd_lp} 129n {vdd_lp} 129.08n 0 154n 0 154.08n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Rck ck_pin ck 100
Vcsn csn_pin 0 pwl(0n 0 1.2n 0 1.28n {vdd_lp} 29n {vdd_lp} 29.08n 0 129n 0 129.08n {vdd_lp})
Rcsn csn_pin csn 100
Vwen wen_pin 0 pwl(0n 0 1.2n 0 1.28n {vdd_lp} 29n {vdd_lp} 29.08n 0 79n 0 79.08n {vdd_lp})
Rwen wen_pin wen 100
Voen oen_pin 0 pwl(0n 0)
Roen oen_pin oen 100
Vspd spd_pin 0 pwl(0n 0)
Rspd spd_pin spd 100
Va0 a0_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 79n 0 79.08n {vdd_lp} 116.5n {vdd_lp} 116.58n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Ra0 a0_pin a0 100
Va1 a1_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 79n {vdd_lp} 79.08n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Ra1 a1_pin a1 100
Va2 a2_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 79n 0 79.08n {vdd_lp} 116.5n {vdd_lp} 116.58n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Ra2 a2_pin a2 100
Va3 a3_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 79n {vdd_lp} 79.08n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Ra3 a3_pin a3 100
Vd0 d0_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Rd0 d0_pin d0 100
Vd1 d1_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 79n {vdd_lp} 79.08n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Rd1 d1_pin d1 100
Vd2 d2_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Rd2 d2_pin d2 100
Vd3 d3_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 79n {vdd_lp} 79.08n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Rd3 d3_pin d3 100
Vd4 d4_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Rd4 d4_pin d4 100
Vd5 d5_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 79n {vdd_lp} 79.08n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Rd5 d5_pin d5 100
Vd6 d6_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Rd6 d6_pin d6 100
Vd7 d7_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 79n {vdd_lp} 79.08n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Rd7 d7_pin d7 100
Vd8 d8_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Rd8 d8_pin d8 100
Vd9 d9_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 79n {vdd_lp} 79.08n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Rd9 d9_pin d9 100
Vd10 d10_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Rd10 d10_pin d10 100
Vd11 d11_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 79n {vdd_lp} 79.08n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Rd11 d11_pin d11 100
Vd12 d12_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Rd12 d12_pin d12 100
Vd13 d13_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 79n {vdd_lp} 79.08n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Rd13 d13_pin d13 100
Vd14 d14_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 66.5n {vdd_lp} 66.58n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Rd14 d14_pin d14 100
Vd15 d15_pin 0 pwl(0n 0 16.5n 0 16.58n {vdd_lp} 29n {vdd_lp} 29.08n 0 66.5n 0 66.58n {vdd_lp} 79n {vdd_lp} 79.08n 0 116.5n 0 116.58n {vdd_lp} 129n {vdd_lp} 129.08n 0 166.5n 0 166.58n {vdd_lp} 179n {vdd_lp} 179.08n 0)
Rd15 d15_pin d15 100

* ---------------------------------------------------------------- common mode at sense enable
Bso_track so_track 0 V=(max(v(xdut.xcore.bl0), v(xdut.xcore.blb0)) + max(v(xdut.xcore.bl1), v(xdut.xcore.blb1)) + max(v(xdut.xcore.bl2), v(xdut.xcore.blb2)) + max(v(xdut.xcore.bl3), v(xdut.xcore.blb3)) + max(v(xdut.xcore.bl4), v(xdut.xcore.blb4)) + max(v(xdut.xcore.bl5), v(xdut.xcore.blb5)) + max(v(xdut.xcore.bl6), v(xdut.xcore.blb6)) + max(v(xdut.xcore.bl7), v(xdut.xcore.blb7)) + max(v(xdut.xcore.bl8), v(xdut.xcore.blb8)) + max(v(xdut.xcore.bl9), v(xdut.xcore.blb9)) + max(v(xdut.xcore.bl10), v(xdut.xcore.blb10)) + max(v(xdut.xcore.bl11), v(xdut.xcore.blb11)) + max(v(xdut.xcore.bl12), v(xdut.xcore.blb12)) + max(v(xdut.xcore.bl13), v(xdut.xcore.blb13)) + max(v(xdut.xcore.bl14), v(xdut.xcore.blb14)) + max(v(xdut.xcore.bl15), v(xdut.xcore.blb15)))/16 - 0.03
Bso_sae so_sae 0 V=v(xdut.xcore.xcol0.xsa_sae)
Dso_peak so_sae so_peak so_ideal
Cso_peak so_peak 0 1p
Bso_gate so_gate 0 V={vdd_lp/2} - v(so_peak)
Sso_hold so_track so_common so_gate 0 so_switch
Cso_common so_common 0 1p
.model so_ideal d(is=1e-12 n=0.1)
.model so_switch sw vt=0 vh=0.01 ron=100 roff=1e15

.save v(vdd)
.save v(xdut.xcore.wl5)
.save v(xdut.xcore.bl0) v(xdut.xcore.blb0) v(xdut.xcore.xcol0.xsa_sae)
.save v(xdut.xcore.bl1) v(xdut.xcore.blb1) v(xdut.xcore.xcol1.xsa_sae)
.save v(xdut.xcore.bl2) v(xdut.xcore.blb2) v(xdut.xcore.xcol2.xsa_sae)
.save v(xdut.xcore.bl3) v(xdut.xcore.blb3) v(xdut.xcore.xcol3.xsa_sae)
.save v(xdut.xcore.bl4) v(xdut.xcore.blb4) v(xdut.xcore.xcol4.xsa_sae)
.save v(xdut.xcore.bl5) v(xdut.xcore.blb5) v(xdut.xcore.xcol5.xsa_sae)
.save v(xdut.xcore.bl6) v(xdut.xcore.blb6) v(xdut.xcore.xcol6.xsa_sae)
.save v(xdut.xcore.bl7) v(xdut.xcore.blb7) v(xdut.xcore.xcol7.xsa_sae)
.save v(xdut.xcore.bl8) v(xdut.xcore.blb8) v(xdut.xcore.xcol8.xsa_sae)
.save v(xdut.xcore.bl9) v(xdut.xcore.blb9) v(xdut.xcore.xcol9.xsa_sae)
.save v(xdut.xcore.bl10) v(xdut.xcore.blb10) v(xdut.xcore.xcol10.xsa_sae)
.save v(xdut.xcore.bl11) v(xdut.xcore.blb11) v(xdut.xcore.xcol11.xsa_sae)
.save v(xdut.xcore.bl12) v(xdut.xcore.blb12) v(xdut.xcore.xcol12.xsa_sae)
.save v(xdut.xcore.bl13) v(xdut.xcore.blb13) v(xdut.xcore.xcol13.xsa_sae)
.save v(xdut.xcore.bl14) v(xdut.xcore.blb14) v(xdut.xcore.xcol14.xsa_sae)
.save v(xdut.xcore.bl15) v(xdut.xcore.blb15) v(xdut.xcore.xcol15.xsa_sae)
.save v(so_common)
.else
* ---------------------------------------------------------------- offset sweep
Vso_common so_common 0 {so_common}
.include sense_offsets.inc
.endif

* the configuration's tolerances, trapezoidal integration
.option klu rshunt=1e12 method=trap
.tran 20p 129n 0 0.5n uic

.control
run
meas tran supply find v(vdd) at=4n
let half = supply/2
meas tran common find v(so_common) at=108n
let common_mv = common*1e3
echo "common_mv = $&common_mv"
echo "* bitline splits at sense enable, volts" > splits.txt
meas tran t_wl when v(xdut.xcore.wl5)=$&half rise=1 td=104n
let least = supply
meas tran sae0 when v(xdut.xcore.xcol0.xsa_sae)=$&half rise=1 td=104n
let difference0 = v(xdut.xcore.bl0) - v(xdut.xcore.blb0)
meas tran split0 find difference0 at=$&sae0
let least = min(least, split0)
echo "split0 = $&split0" >> splits.txt
meas tran sae1 when v(xdut.xcore.xcol1.xsa_sae)=$&half rise=1 td=104n
let difference1 = v(xdut.xcore.blb1) - v(xdut.xcore.bl1)
meas tran split1 find difference1 at=$&sae1
let least = min(least, split1)
echo "split1 = $&split1" >> splits.txt
meas tran sae2 when v(xdut.xcore.xcol2.xsa_sae)=$&half rise=1 td=104n
let difference2 = v(xdut.xcore.bl2) - v(xdut.xcore.blb2)
meas tran split2 find difference2 at=$&sae2
let least = min(least, split2)
echo "split2 = $&split2" >> splits.txt
meas tran sae3 when v(xdut.xcore.xcol3.xsa_sae)=$&half rise=1 td=104n
let difference3 = v(xdut.xcore.blb3) - v(xdut.xcore.bl3)
meas tran split3 find difference3 at=$&sae3
let least = min(least, split3)
echo "split3 = $&split3" >> splits.txt
meas tran sae4 when v(xdut.xcore.xcol4.xsa_sae)=$&half rise=1 td=104n
let difference4 = v(xdut.xcore.bl4) - v(xdut.xcore.blb4)
meas tran split4 find difference4 at=$&sae4
let least = min(least, split4)
echo "split4 = $&split4" >> splits.txt
meas tran sae5 when v(xdut.xcore.xcol5.xsa_sae)=$&half rise=1 td=104n
let difference5 = v(xdut.xcore.blb5) - v(xdut.xcore.bl5)
meas tran split5 find difference5 at=$&sae5
let least = min(least, split5)
echo "split5 = $&split5" >> splits.txt
meas tran sae6 when v(xdut.xcore.xcol6.xsa_sae)=$&half rise=1 td=104n
let difference6 = v(xdut.xcore.bl6) - v(xdut.xcore.blb6)
meas tran split6 find difference6 at=$&sae6
let least = min(least, split6)
echo "split6 = $&split6" >> splits.txt
meas tran sae7 when v(xdut.xcore.xcol7.xsa_sae)=$&half rise=1 td=104n
let difference7 = v(xdut.xcore.blb7) - v(xdut.xcore.bl7)
meas tran split7 find difference7 at=$&sae7
let least = min(least, split7)
echo "split7 = $&split7" >> splits.txt
meas tran sae8 when v(xdut.xcore.xcol8.xsa_sae)=$&half rise=1 td=104n
let difference8 = v(xdut.xcore.bl8) - v(xdut.xcore.blb8)
meas tran split8 find difference8 at=$&sae8
let least = min(least, split8)
echo "split8 = $&split8" >> splits.txt
meas tran sae9 when v(xdut.xcore.xcol9.xsa_sae)=$&half rise=1 td=104n
let difference9 = v(xdut.xcore.blb9) - v(xdut.xcore.bl9)
meas tran split9 find difference9 at=$&sae9
let least = min(least, split9)
echo "split9 = $&split9" >> splits.txt
meas tran sae10 when v(xdut.xcore.xcol10.xsa_sae)=$&half rise=1 td=104n
let difference10 = v(xdut.xcore.bl10) - v(xdut.xcore.blb10)
meas tran split10 find difference10 at=$&sae10
let least = min(least, split10)
echo "split10 = $&split10" >> splits.txt
meas tran sae11 when v(xdut.xcore.xcol11.xsa_sae)=$&half rise=1 td=104n
let difference11 = v(xdut.xcore.blb11) - v(xdut.xcore.bl11)
meas tran split11 find difference11 at=$&sae11
let least = min(least, split11)
echo "split11 = $&split11" >> splits.txt
meas tran sae12 when v(xdut.xcore.xcol12.xsa_sae)=$&half rise=1 td=104n
let difference12 = v(xdut.xcore.bl12) - v(xdut.xcore.blb12)
meas tran split12 find difference12 at=$&sae12
let least = min(least, split12)
echo "split12 = $&split12" >> splits.txt
meas tran sae13 when v(xdut.xcore.xcol13.xsa_sae)=$&half rise=1 td=104n
let difference13 = v(xdut.xcore.blb13) - v(xdut.xcore.bl13)
meas tran split13 find difference13 at=$&sae13
let least = min(least, split13)
echo "split13 = $&split13" >> splits.txt
meas tran sae14 when v(xdut.xcore.xcol14.xsa_sae)=$&half rise=1 td=104n
let difference14 = v(xdut.xcore.bl14) - v(xdut.xcore.blb14)
meas tran split14 find difference14 at=$&sae14
let least = min(least, split14)
echo "split14 = $&split14" >> splits.txt
meas tran sae15 when v(xdut.xcore.xcol15.xsa_sae)=$&half rise=1 td=104n
let difference15 = v(xdut.xcore.blb15) - v(xdut.xcore.bl15)
meas tran split15 find difference15 at=$&sae15
let least = min(least, split15)
echo "split15 = $&split15" >> splits.txt
let wl_sae = (sae0 - t_wl)*1e9
let split_mv = least*1e3
echo "wl_sae_ns = $&wl_sae"
echo "split_mv = $&split_mv"
alterparam so_part = 1
alterparam so_common = $&common
reset
set so_start = 2e-09
tran 20p 32n 0 0.5n uic
.endc

.include sense_decisions.inc
.end
