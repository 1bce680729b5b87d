powerup whole macro
* ============================================================================
* powerup.sp  power-up with CK low and with CK high, then a deselected cycle
* ============================================================================
* Written by scripts/macro_deck.py; edit the script, not this deck.

* ---------------------------------------------------------------- macro
.include ../spice/wramlet.sp

* ---------------------------------------------------------------- CK low at power-up
Xlow low_ck low_csn low_wen low_oen low_spd low_a0 low_a1 low_a2 low_a3
+ low_d0 low_d1 low_d2 low_d3 low_d4 low_d5 low_d6 low_d7 low_d8 low_d9 low_d10 low_d11 low_d12 low_d13 low_d14 low_d15
+ low_dout0 low_dout1 low_dout2 low_dout3 low_dout4 low_dout5 low_dout6 low_dout7 low_dout8 low_dout9 low_dout10 low_dout11 low_dout12 low_dout13 low_dout14 low_dout15
+ low_vdd low_vdd 0 wramlet
Clow_load0 low_dout0 0 20f
Clow_load1 low_dout1 0 20f
Clow_load2 low_dout2 0 20f
Clow_load3 low_dout3 0 20f
Clow_load4 low_dout4 0 20f
Clow_load5 low_dout5 0 20f
Clow_load6 low_dout6 0 20f
Clow_load7 low_dout7 0 20f
Clow_load8 low_dout8 0 20f
Clow_load9 low_dout9 0 20f
Clow_load10 low_dout10 0 20f
Clow_load11 low_dout11 0 20f
Clow_load12 low_dout12 0 20f
Clow_load13 low_dout13 0 20f
Clow_load14 low_dout14 0 20f
Clow_load15 low_dout15 0 20f
Vlow_supply low_vdd 0 pwl(0 0 0.2n {vdd})
Vlow_ck low_ck_pin 0 pwl(0n 0 4n 0 4.08n {vdd} 9n {vdd} 9.08n 0)
Rlow_ck low_ck_pin low_ck 100
Vlow_csn low_csn_pin 0 pwl(0n 0 0.2n {vdd})
Rlow_csn low_csn_pin low_csn 100
Vlow_wen low_wen_pin 0 pwl(0n 0 0.2n {vdd})
Rlow_wen low_wen_pin low_wen 100
Vlow_oen low_oen_pin 0 pwl(0n 0)
Rlow_oen low_oen_pin low_oen 100
Vlow_spd low_spd_pin 0 pwl(0n 0 0.2n {vdd})
Rlow_spd low_spd_pin low_spd 100
Vlow_a0 low_a0_pin 0 pwl(0n 0)
Rlow_a0 low_a0_pin low_a0 100
Vlow_a1 low_a1_pin 0 pwl(0n 0)
Rlow_a1 low_a1_pin low_a1 100
Vlow_a2 low_a2_pin 0 pwl(0n 0)
Rlow_a2 low_a2_pin low_a2 100
Vlow_a3 low_a3_pin 0 pwl(0n 0)
Rlow_a3 low_a3_pin low_a3 100
Vlow_d0 low_d0_pin 0 pwl(0n 0)
Rlow_d0 low_d0_pin low_d0 100
Vlow_d1 low_d1_pin 0 pwl(0n 0)
Rlow_d1 low_d1_pin low_d1 100
Vlow_d2 low_d2_pin 0 pwl(0n 0)
Rlow_d2 low_d2_pin low_d2 100
Vlow_d3 low_d3_pin 0 pwl(0n 0)
Rlow_d3 low_d3_pin low_d3 100
Vlow_d4 low_d4_pin 0 pwl(0n 0)
Rlow_d4 low_d4_pin low_d4 100
Vlow_d5 low_d5_pin 0 pwl(0n 0)
Rlow_d5 low_d5_pin low_d5 100
Vlow_d6 low_d6_pin 0 pwl(0n 0)
Rlow_d6 low_d6_pin low_d6 100
Vlow_d7 low_d7_pin 0 pwl(0n 0)
Rlow_d7 low_d7_pin low_d7 100
Vlow_d8 low_d8_pin 0 pwl(0n 0)
Rlow_d8 low_d8_pin low_d8 100
Vlow_d9 low_d9_pin 0 pwl(0n 0)
Rlow_d9 low_d9_pin low_d9 100
Vlow_d10 low_d10_pin 0 pwl(0n 0)
Rlow_d10 low_d10_pin low_d10 100
Vlow_d11 low_d11_pin 0 pwl(0n 0)
Rlow_d11 low_d11_pin low_d11 100
Vlow_d12 low_d12_pin 0 pwl(0n 0)
Rlow_d12 low_d12_pin low_d12 100
Vlow_d13 low_d13_pin 0 pwl(0n 0)
Rlow_d13 low_d13_pin low_d13 100
Vlow_d14 low_d14_pin 0 pwl(0n 0)
Rlow_d14 low_d14_pin low_d14 100
Vlow_d15 low_d15_pin 0 pwl(0n 0)
Rlow_d15 low_d15_pin low_d15 100

* ---------------------------------------------------------------- CK high at power-up
Xhigh high_ck high_csn high_wen high_oen high_spd high_a0 high_a1 high_a2 high_a3
+ high_d0 high_d1 high_d2 high_d3 high_d4 high_d5 high_d6 high_d7 high_d8 high_d9 high_d10 high_d11 high_d12 high_d13 high_d14 high_d15
+ high_dout0 high_dout1 high_dout2 high_dout3 high_dout4 high_dout5 high_dout6 high_dout7 high_dout8 high_dout9 high_dout10 high_dout11 high_dout12 high_dout13 high_dout14 high_dout15
+ high_vdd high_vdd 0 wramlet
Chigh_load0 high_dout0 0 20f
Chigh_load1 high_dout1 0 20f
Chigh_load2 high_dout2 0 20f
Chigh_load3 high_dout3 0 20f
Chigh_load4 high_dout4 0 20f
Chigh_load5 high_dout5 0 20f
Chigh_load6 high_dout6 0 20f
Chigh_load7 high_dout7 0 20f
Chigh_load8 high_dout8 0 20f
Chigh_load9 high_dout9 0 20f
Chigh_load10 high_dout10 0 20f
Chigh_load11 high_dout11 0 20f
Chigh_load12 high_dout12 0 20f
Chigh_load13 high_dout13 0 20f
Chigh_load14 high_dout14 0 20f
Chigh_load15 high_dout15 0 20f
Vhigh_supply high_vdd 0 pwl(0 0 0.2n {vdd})
Vhigh_ck high_ck_pin 0 pwl(0n 0 0.2n {vdd} 2n {vdd} 2.08n 0 4n 0 4.08n {vdd} 9n {vdd} 9.08n 0)
Rhigh_ck high_ck_pin high_ck 100
Vhigh_csn high_csn_pin 0 pwl(0n 0 0.2n {vdd})
Rhigh_csn high_csn_pin high_csn 100
Vhigh_wen high_wen_pin 0 pwl(0n 0 0.2n {vdd})
Rhigh_wen high_wen_pin high_wen 100
Vhigh_oen high_oen_pin 0 pwl(0n 0)
Rhigh_oen high_oen_pin high_oen 100
Vhigh_spd high_spd_pin 0 pwl(0n 0 0.2n {vdd})
Rhigh_spd high_spd_pin high_spd 100
Vhigh_a0 high_a0_pin 0 pwl(0n 0)
Rhigh_a0 high_a0_pin high_a0 100
Vhigh_a1 high_a1_pin 0 pwl(0n 0)
Rhigh_a1 high_a1_pin high_a1 100
Vhigh_a2 high_a2_pin 0 pwl(0n 0)
Rhigh_a2 high_a2_pin high_a2 100
Vhigh_a3 high_a3_pin 0 pwl(0n 0)
Rhigh_a3 high_a3_pin high_a3 100
Vhigh_d0 high_d0_pin 0 pwl(0n 0)
Rhigh_d0 high_d0_pin high_d0 100
Vhigh_d1 high_d1_pin 0 pwl(0n 0)
Rhigh_d1 high_d1_pin high_d1 100
Vhigh_d2 high_d2_pin 0 pwl(0n 0)
Rhigh_d2 high_d2_pin high_d2 100
Vhigh_d3 high_d3_pin 0 pwl(0n 0)
Rhigh_d3 high_d3_pin high_d3 100
Vhigh_d4 high_d4_pin 0 pwl(0n 0)
Rhigh_d4 high_d4_pin high_d4 100
Vhigh_d5 high_d5_pin 0 pwl(0n 0)
Rhigh_d5 high_d5_pin high_d5 100
Vhigh_d6 high_d6_pin 0 pwl(0n 0)
Rhigh_d6 high_d6_pin high_d6 100
Vhigh_d7 high_d7_pin 0 pwl(0n 0)
Rhigh_d7 high_d7_pin high_d7 100
Vhigh_d8 high_d8_pin 0 pwl(0n 0)
Rhigh_d8 high_d8_pin high_d8 100
Vhigh_d9 high_d9_pin 0 pwl(0n 0)
Rhigh_d9 high_d9_pin high_d9 100
Vhigh_d10 high_d10_pin 0 pwl(0n 0)
Rhigh_d10 high_d10_pin high_d10 100
Vhigh_d11 high_d11_pin 0 pwl(0n 0)
Rhigh_d11 high_d11_pin high_d11 100
Vhigh_d12 high_d12_pin 0 pwl(0n 0)
Rhigh_d12 high_d12_pin high_d12 100
Vhigh_d13 high_d13_pin 0 pwl(0n 0)
Rhigh_d13 high_d13_pin high_d13 100
Vhigh_d14 high_d14_pin 0 pwl(0n 0)
Rhigh_d14 high_d14_pin high_d14 100
Vhigh_d15 high_d15_pin 0 pwl(0n 0)
Rhigh_d15 high_d15_pin high_d15 100

* reltol=1e-3 with a relaxed abstol and vntol, trtol at its default
.option klu reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e12
.tran 20p 12.5n 0 2n uic

.control
save v(low_vdd) v(low_ck) v(xlow.pchb_l) v(xlow.wlen_l) v(xlow.wren_l) v(xlow.sense_l) v(xlow.le_l) v(low_dout0) v(low_dout1) v(low_dout2) v(low_dout3) v(low_dout4) v(low_dout5) v(low_dout6) v(low_dout7) v(low_dout8) v(low_dout9) v(low_dout10) v(low_dout11) v(low_dout12) v(low_dout13) v(low_dout14) v(low_dout15) v(xlow.xctrl.act) v(xlow.xctrl.act_late) v(xlow.xctrl.reset_n) v(xlow.done) v(high_vdd) v(high_ck) v(xhigh.pchb_l) v(xhigh.wlen_l) v(xhigh.wren_l) v(xhigh.sense_l) v(xhigh.le_l) v(high_dout0) v(high_dout1) v(high_dout2) v(high_dout3) v(high_dout4) v(high_dout5) v(high_dout6) v(high_dout7) v(high_dout8) v(high_dout9) v(high_dout10) v(high_dout11) v(high_dout12) v(high_dout13) v(high_dout14) v(high_dout15) v(xhigh.xctrl.act) v(xhigh.xctrl.act_late) v(xhigh.xctrl.reset_n) v(xhigh.done)
run
let not_at_rail = 0
let low_not_at_rail = 0
meas tran low_rise_supply find v(low_vdd) at=6.5n
let low_rise = 0
meas tran low_rise_0 find v(xlow.pchb_l) at=6.5n
let low_rise = low_rise + (low_rise_0 gt 0.1*low_rise_supply)*(low_rise_0 lt 0.9*low_rise_supply)
meas tran low_rise_1 find v(xlow.wlen_l) at=6.5n
let low_rise = low_rise + (low_rise_1 gt 0.1*low_rise_supply)*(low_rise_1 lt 0.9*low_rise_supply)
meas tran low_rise_2 find v(xlow.wren_l) at=6.5n
let low_rise = low_rise + (low_rise_2 gt 0.1*low_rise_supply)*(low_rise_2 lt 0.9*low_rise_supply)
meas tran low_rise_3 find v(xlow.sense_l) at=6.5n
let low_rise = low_rise + (low_rise_3 gt 0.1*low_rise_supply)*(low_rise_3 lt 0.9*low_rise_supply)
meas tran low_rise_4 find v(xlow.le_l) at=6.5n
let low_rise = low_rise + (low_rise_4 gt 0.1*low_rise_supply)*(low_rise_4 lt 0.9*low_rise_supply)
meas tran low_rise_5 find v(low_dout0) at=6.5n
let low_rise = low_rise + (low_rise_5 gt 0.1*low_rise_supply)*(low_rise_5 lt 0.9*low_rise_supply)
meas tran low_rise_6 find v(low_dout1) at=6.5n
let low_rise = low_rise + (low_rise_6 gt 0.1*low_rise_supply)*(low_rise_6 lt 0.9*low_rise_supply)
meas tran low_rise_7 find v(low_dout2) at=6.5n
let low_rise = low_rise + (low_rise_7 gt 0.1*low_rise_supply)*(low_rise_7 lt 0.9*low_rise_supply)
meas tran low_rise_8 find v(low_dout3) at=6.5n
let low_rise = low_rise + (low_rise_8 gt 0.1*low_rise_supply)*(low_rise_8 lt 0.9*low_rise_supply)
meas tran low_rise_9 find v(low_dout4) at=6.5n
let low_rise = low_rise + (low_rise_9 gt 0.1*low_rise_supply)*(low_rise_9 lt 0.9*low_rise_supply)
meas tran low_rise_10 find v(low_dout5) at=6.5n
let low_rise = low_rise + (low_rise_10 gt 0.1*low_rise_supply)*(low_rise_10 lt 0.9*low_rise_supply)
meas tran low_rise_11 find v(low_dout6) at=6.5n
let low_rise = low_rise + (low_rise_11 gt 0.1*low_rise_supply)*(low_rise_11 lt 0.9*low_rise_supply)
meas tran low_rise_12 find v(low_dout7) at=6.5n
let low_rise = low_rise + (low_rise_12 gt 0.1*low_rise_supply)*(low_rise_12 lt 0.9*low_rise_supply)
meas tran low_rise_13 find v(low_dout8) at=6.5n
let low_rise = low_rise + (low_rise_13 gt 0.1*low_rise_supply)*(low_rise_13 lt 0.9*low_rise_supply)
meas tran low_rise_14 find v(low_dout9) at=6.5n
let low_rise = low_rise + (low_rise_14 gt 0.1*low_rise_supply)*(low_rise_14 lt 0.9*low_rise_supply)
meas tran low_rise_15 find v(low_dout10) at=6.5n
let low_rise = low_rise + (low_rise_15 gt 0.1*low_rise_supply)*(low_rise_15 lt 0.9*low_rise_supply)
meas tran low_rise_16 find v(low_dout11) at=6.5n
let low_rise = low_rise + (low_rise_16 gt 0.1*low_rise_supply)*(low_rise_16 lt 0.9*low_rise_supply)
meas tran low_rise_17 find v(low_dout12) at=6.5n
let low_rise = low_rise + (low_rise_17 gt 0.1*low_rise_supply)*(low_rise_17 lt 0.9*low_rise_supply)
meas tran low_rise_18 find v(low_dout13) at=6.5n
let low_rise = low_rise + (low_rise_18 gt 0.1*low_rise_supply)*(low_rise_18 lt 0.9*low_rise_supply)
meas tran low_rise_19 find v(low_dout14) at=6.5n
let low_rise = low_rise + (low_rise_19 gt 0.1*low_rise_supply)*(low_rise_19 lt 0.9*low_rise_supply)
meas tran low_rise_20 find v(low_dout15) at=6.5n
let low_rise = low_rise + (low_rise_20 gt 0.1*low_rise_supply)*(low_rise_20 lt 0.9*low_rise_supply)
let low_not_at_rail = low_not_at_rail + low_rise
echo "low_rise_not_at_rail = $&low_rise"
meas tran low_fall_supply find v(low_vdd) at=11.5n
let low_fall = 0
meas tran low_fall_0 find v(xlow.pchb_l) at=11.5n
let low_fall = low_fall + (low_fall_0 gt 0.1*low_fall_supply)*(low_fall_0 lt 0.9*low_fall_supply)
meas tran low_fall_1 find v(xlow.wlen_l) at=11.5n
let low_fall = low_fall + (low_fall_1 gt 0.1*low_fall_supply)*(low_fall_1 lt 0.9*low_fall_supply)
meas tran low_fall_2 find v(xlow.wren_l) at=11.5n
let low_fall = low_fall + (low_fall_2 gt 0.1*low_fall_supply)*(low_fall_2 lt 0.9*low_fall_supply)
meas tran low_fall_3 find v(xlow.sense_l) at=11.5n
let low_fall = low_fall + (low_fall_3 gt 0.1*low_fall_supply)*(low_fall_3 lt 0.9*low_fall_supply)
meas tran low_fall_4 find v(xlow.le_l) at=11.5n
let low_fall = low_fall + (low_fall_4 gt 0.1*low_fall_supply)*(low_fall_4 lt 0.9*low_fall_supply)
meas tran low_fall_5 find v(low_dout0) at=11.5n
let low_fall = low_fall + (low_fall_5 gt 0.1*low_fall_supply)*(low_fall_5 lt 0.9*low_fall_supply)
meas tran low_fall_6 find v(low_dout1) at=11.5n
let low_fall = low_fall + (low_fall_6 gt 0.1*low_fall_supply)*(low_fall_6 lt 0.9*low_fall_supply)
meas tran low_fall_7 find v(low_dout2) at=11.5n
let low_fall = low_fall + (low_fall_7 gt 0.1*low_fall_supply)*(low_fall_7 lt 0.9*low_fall_supply)
meas tran low_fall_8 find v(low_dout3) at=11.5n
let low_fall = low_fall + (low_fall_8 gt 0.1*low_fall_supply)*(low_fall_8 lt 0.9*low_fall_supply)
meas tran low_fall_9 find v(low_dout4) at=11.5n
let low_fall = low_fall + (low_fall_9 gt 0.1*low_fall_supply)*(low_fall_9 lt 0.9*low_fall_supply)
meas tran low_fall_10 find v(low_dout5) at=11.5n
let low_fall = low_fall + (low_fall_10 gt 0.1*low_fall_supply)*(low_fall_10 lt 0.9*low_fall_supply)
meas tran low_fall_11 find v(low_dout6) at=11.5n
let low_fall = low_fall + (low_fall_11 gt 0.1*low_fall_supply)*(low_fall_11 lt 0.9*low_fall_supply)
meas tran low_fall_12 find v(low_dout7) at=11.5n
let low_fall = low_fall + (low_fall_12 gt 0.1*low_fall_supply)*(low_fall_12 lt 0.9*low_fall_supply)
meas tran low_fall_13 find v(low_dout8) at=11.5n
let low_fall = low_fall + (low_fall_13 gt 0.1*low_fall_supply)*(low_fall_13 lt 0.9*low_fall_supply)
meas tran low_fall_14 find v(low_dout9) at=11.5n
let low_fall = low_fall + (low_fall_14 gt 0.1*low_fall_supply)*(low_fall_14 lt 0.9*low_fall_supply)
meas tran low_fall_15 find v(low_dout10) at=11.5n
let low_fall = low_fall + (low_fall_15 gt 0.1*low_fall_supply)*(low_fall_15 lt 0.9*low_fall_supply)
meas tran low_fall_16 find v(low_dout11) at=11.5n
let low_fall = low_fall + (low_fall_16 gt 0.1*low_fall_supply)*(low_fall_16 lt 0.9*low_fall_supply)
meas tran low_fall_17 find v(low_dout12) at=11.5n
let low_fall = low_fall + (low_fall_17 gt 0.1*low_fall_supply)*(low_fall_17 lt 0.9*low_fall_supply)
meas tran low_fall_18 find v(low_dout13) at=11.5n
let low_fall = low_fall + (low_fall_18 gt 0.1*low_fall_supply)*(low_fall_18 lt 0.9*low_fall_supply)
meas tran low_fall_19 find v(low_dout14) at=11.5n
let low_fall = low_fall + (low_fall_19 gt 0.1*low_fall_supply)*(low_fall_19 lt 0.9*low_fall_supply)
meas tran low_fall_20 find v(low_dout15) at=11.5n
let low_fall = low_fall + (low_fall_20 gt 0.1*low_fall_supply)*(low_fall_20 lt 0.9*low_fall_supply)
let low_not_at_rail = low_not_at_rail + low_fall
echo "low_fall_not_at_rail = $&low_fall"
let not_at_rail = not_at_rail + low_not_at_rail
echo "ck_low_not_at_rail = $&low_not_at_rail"
let high_not_at_rail = 0
meas tran high_rise_supply find v(high_vdd) at=6.5n
let high_rise = 0
meas tran high_rise_0 find v(xhigh.pchb_l) at=6.5n
let high_rise = high_rise + (high_rise_0 gt 0.1*high_rise_supply)*(high_rise_0 lt 0.9*high_rise_supply)
meas tran high_rise_1 find v(xhigh.wlen_l) at=6.5n
let high_rise = high_rise + (high_rise_1 gt 0.1*high_rise_supply)*(high_rise_1 lt 0.9*high_rise_supply)
meas tran high_rise_2 find v(xhigh.wren_l) at=6.5n
let high_rise = high_rise + (high_rise_2 gt 0.1*high_rise_supply)*(high_rise_2 lt 0.9*high_rise_supply)
meas tran high_rise_3 find v(xhigh.sense_l) at=6.5n
let high_rise = high_rise + (high_rise_3 gt 0.1*high_rise_supply)*(high_rise_3 lt 0.9*high_rise_supply)
meas tran high_rise_4 find v(xhigh.le_l) at=6.5n
let high_rise = high_rise + (high_rise_4 gt 0.1*high_rise_supply)*(high_rise_4 lt 0.9*high_rise_supply)
meas tran high_rise_5 find v(high_dout0) at=6.5n
let high_rise = high_rise + (high_rise_5 gt 0.1*high_rise_supply)*(high_rise_5 lt 0.9*high_rise_supply)
meas tran high_rise_6 find v(high_dout1) at=6.5n
let high_rise = high_rise + (high_rise_6 gt 0.1*high_rise_supply)*(high_rise_6 lt 0.9*high_rise_supply)
meas tran high_rise_7 find v(high_dout2) at=6.5n
let high_rise = high_rise + (high_rise_7 gt 0.1*high_rise_supply)*(high_rise_7 lt 0.9*high_rise_supply)
meas tran high_rise_8 find v(high_dout3) at=6.5n
let high_rise = high_rise + (high_rise_8 gt 0.1*high_rise_supply)*(high_rise_8 lt 0.9*high_rise_supply)
meas tran high_rise_9 find v(high_dout4) at=6.5n
let high_rise = high_rise + (high_rise_9 gt 0.1*high_rise_supply)*(high_rise_9 lt 0.9*high_rise_supply)
meas tran high_rise_10 find v(high_dout5) at=6.5n
let high_rise = high_rise + (high_rise_10 gt 0.1*high_rise_supply)*(high_rise_10 lt 0.9*high_rise_supply)
meas tran high_rise_11 find v(high_dout6) at=6.5n
let high_rise = high_rise + (high_rise_11 gt 0.1*high_rise_supply)*(high_rise_11 lt 0.9*high_rise_supply)
meas tran high_rise_12 find v(high_dout7) at=6.5n
let high_rise = high_rise + (high_rise_12 gt 0.1*high_rise_supply)*(high_rise_12 lt 0.9*high_rise_supply)
meas tran high_rise_13 find v(high_dout8) at=6.5n
let high_rise = high_rise + (high_rise_13 gt 0.1*high_rise_supply)*(high_rise_13 lt 0.9*high_rise_supply)
meas tran high_rise_14 find v(high_dout9) at=6.5n
let high_rise = high_rise + (high_rise_14 gt 0.1*high_rise_supply)*(high_rise_14 lt 0.9*high_rise_supply)
meas tran high_rise_15 find v(high_dout10) at=6.5n
let high_rise = high_rise + (high_rise_15 gt 0.1*high_rise_supply)*(high_rise_15 lt 0.9*high_rise_supply)
meas tran high_rise_16 find v(high_dout11) at=6.5n
let high_rise = high_rise + (high_rise_16 gt 0.1*high_rise_supply)*(high_rise_16 lt 0.9*high_rise_supply)
meas tran high_rise_17 find v(high_dout12) at=6.5n
let high_rise = high_rise + (high_rise_17 gt 0.1*high_rise_supply)*(high_rise_17 lt 0.9*high_rise_supply)
meas tran high_rise_18 find v(high_dout13) at=6.5n
let high_rise = high_rise + (high_rise_18 gt 0.1*high_rise_supply)*(high_rise_18 lt 0.9*high_rise_supply)
meas tran high_rise_19 find v(high_dout14) at=6.5n
let high_rise = high_rise + (high_rise_19 gt 0.1*high_rise_supply)*(high_rise_19 lt 0.9*high_rise_supply)
meas tran high_rise_20 find v(high_dout15) at=6.5n
let high_rise = high_rise + (high_rise_20 gt 0.1*high_rise_supply)*(high_rise_20 lt 0.9*high_rise_supply)
let high_not_at_rail = high_not_at_rail + high_rise
echo "high_rise_not_at_rail = $&high_rise"
meas tran high_fall_supply find v(high_vdd) at=11.5n
let high_fall = 0
meas tran high_fall_0 find v(xhigh.pchb_l) at=11.5n
let high_fall = high_fall + (high_fall_0 gt 0.1*high_fall_supply)*(high_fall_0 lt 0.9*high_fall_supply)
meas tran high_fall_1 find v(xhigh.wlen_l) at=11.5n
let high_fall = high_fall + (high_fall_1 gt 0.1*high_fall_supply)*(high_fall_1 lt 0.9*high_fall_supply)
meas tran high_fall_2 find v(xhigh.wren_l) at=11.5n
let high_fall = high_fall + (high_fall_2 gt 0.1*high_fall_supply)*(high_fall_2 lt 0.9*high_fall_supply)
meas tran high_fall_3 find v(xhigh.sense_l) at=11.5n
let high_fall = high_fall + (high_fall_3 gt 0.1*high_fall_supply)*(high_fall_3 lt 0.9*high_fall_supply)
meas tran high_fall_4 find v(xhigh.le_l) at=11.5n
let high_fall = high_fall + (high_fall_4 gt 0.1*high_fall_supply)*(high_fall_4 lt 0.9*high_fall_supply)
meas tran high_fall_5 find v(high_dout0) at=11.5n
let high_fall = high_fall + (high_fall_5 gt 0.1*high_fall_supply)*(high_fall_5 lt 0.9*high_fall_supply)
meas tran high_fall_6 find v(high_dout1) at=11.5n
let high_fall = high_fall + (high_fall_6 gt 0.1*high_fall_supply)*(high_fall_6 lt 0.9*high_fall_supply)
meas tran high_fall_7 find v(high_dout2) at=11.5n
let high_fall = high_fall + (high_fall_7 gt 0.1*high_fall_supply)*(high_fall_7 lt 0.9*high_fall_supply)
meas tran high_fall_8 find v(high_dout3) at=11.5n
let high_fall = high_fall + (high_fall_8 gt 0.1*high_fall_supply)*(high_fall_8 lt 0.9*high_fall_supply)
meas tran high_fall_9 find v(high_dout4) at=11.5n
let high_fall = high_fall + (high_fall_9 gt 0.1*high_fall_supply)*(high_fall_9 lt 0.9*high_fall_supply)
meas tran high_fall_10 find v(high_dout5) at=11.5n
let high_fall = high_fall + (high_fall_10 gt 0.1*high_fall_supply)*(high_fall_10 lt 0.9*high_fall_supply)
meas tran high_fall_11 find v(high_dout6) at=11.5n
let high_fall = high_fall + (high_fall_11 gt 0.1*high_fall_supply)*(high_fall_11 lt 0.9*high_fall_supply)
meas tran high_fall_12 find v(high_dout7) at=11.5n
let high_fall = high_fall + (high_fall_12 gt 0.1*high_fall_supply)*(high_fall_12 lt 0.9*high_fall_supply)
meas tran high_fall_13 find v(high_dout8) at=11.5n
let high_fall = high_fall + (high_fall_13 gt 0.1*high_fall_supply)*(high_fall_13 lt 0.9*high_fall_supply)
meas tran high_fall_14 find v(high_dout9) at=11.5n
let high_fall = high_fall + (high_fall_14 gt 0.1*high_fall_supply)*(high_fall_14 lt 0.9*high_fall_supply)
meas tran high_fall_15 find v(high_dout10) at=11.5n
let high_fall = high_fall + (high_fall_15 gt 0.1*high_fall_supply)*(high_fall_15 lt 0.9*high_fall_supply)
meas tran high_fall_16 find v(high_dout11) at=11.5n
let high_fall = high_fall + (high_fall_16 gt 0.1*high_fall_supply)*(high_fall_16 lt 0.9*high_fall_supply)
meas tran high_fall_17 find v(high_dout12) at=11.5n
let high_fall = high_fall + (high_fall_17 gt 0.1*high_fall_supply)*(high_fall_17 lt 0.9*high_fall_supply)
meas tran high_fall_18 find v(high_dout13) at=11.5n
let high_fall = high_fall + (high_fall_18 gt 0.1*high_fall_supply)*(high_fall_18 lt 0.9*high_fall_supply)
meas tran high_fall_19 find v(high_dout14) at=11.5n
let high_fall = high_fall + (high_fall_19 gt 0.1*high_fall_supply)*(high_fall_19 lt 0.9*high_fall_supply)
meas tran high_fall_20 find v(high_dout15) at=11.5n
let high_fall = high_fall + (high_fall_20 gt 0.1*high_fall_supply)*(high_fall_20 lt 0.9*high_fall_supply)
let high_not_at_rail = high_not_at_rail + high_fall
echo "high_fall_not_at_rail = $&high_fall"
let not_at_rail = not_at_rail + high_not_at_rail
echo "ck_high_not_at_rail = $&high_not_at_rail"
echo "not_at_rail = $&not_at_rail"
* waveforms in the run's folder, for a failing corner
set wr_singlescale
set wr_vecnames
wrdata powerup_wave.dat v(low_vdd) v(low_ck) v(xlow.pchb_l) v(xlow.wlen_l) v(xlow.wren_l) v(xlow.sense_l) v(xlow.le_l) v(low_dout0) v(low_dout1) v(low_dout2) v(low_dout3) v(low_dout4) v(low_dout5) v(low_dout6) v(low_dout7) v(low_dout8) v(low_dout9) v(low_dout10) v(low_dout11) v(low_dout12) v(low_dout13) v(low_dout14) v(low_dout15) v(xlow.xctrl.act) v(xlow.xctrl.act_late) v(xlow.xctrl.reset_n) v(xlow.done) v(high_vdd) v(high_ck) v(xhigh.pchb_l) v(xhigh.wlen_l) v(xhigh.wren_l) v(xhigh.sense_l) v(xhigh.le_l) v(high_dout0) v(high_dout1) v(high_dout2) v(high_dout3) v(high_dout4) v(high_dout5) v(high_dout6) v(high_dout7) v(high_dout8) v(high_dout9) v(high_dout10) v(high_dout11) v(high_dout12) v(high_dout13) v(high_dout14) v(high_dout15) v(xhigh.xctrl.act) v(xhigh.xctrl.act_late) v(xhigh.xctrl.reset_n) v(xhigh.done)
.endc
.end
