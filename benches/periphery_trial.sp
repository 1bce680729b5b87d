column periphery trial: write, precharge, read and output
* ============================================================================
* periphery_trial.sp  column periphery timing and idle leakage
* ============================================================================

* ---------------------------------------------------------------- load cell
* A stand-in 6T cell so the write driver fights a real pull-up.
* Its ratios follow the specification (1.5 and 1.5), not the final bitcell.
.subckt trial_cell BL BLB WL VDD VSS
XMPU  CELL   CELLB VDD   VDD sg13_lv_pmos w=0.20u l=0.15u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u
XMPD  CELL   CELLB VSS   VSS sg13_lv_nmos w=0.45u l=0.15u ng=1 as=0.13p  ad=0.13p  ps=1.48u pd=1.48u
XMPG  BL     WL    CELL  VSS sg13_lv_nmos w=0.30u l=0.15u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPUB CELLB  CELL  VDD   VDD sg13_lv_pmos w=0.20u l=0.15u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u
XMPDB CELLB  CELL  VSS   VSS sg13_lv_nmos w=0.45u l=0.15u ng=1 as=0.13p  ad=0.13p  ps=1.48u pd=1.48u
XMPGB BLB    WL    CELLB VSS sg13_lv_nmos w=0.30u l=0.15u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends trial_cell

* ---------------------------------------------------------------- supplies
VDD   VDD  0 {vdd}
VSS   VSS  0 0

* ---------------------------------------------------------------- controls
* Every control comes through 500 ohm with 80 ps edges.
* write 0 at 2 ns, read at 7 ns, write 1 at 12 ns, read at 17 ns, write 0 at 22 ns
.param tr=80p
.param high={vdd}
VPCHB PCHB_S 0 PWL(0 0  2n 0  {2n+tr} {high}  5n {high}  {5n+tr} 0  7n 0  {7n+tr} {high}  10n {high}  {10n+tr} 0
+                  12n 0  {12n+tr} {high}  15n {high}  {15n+tr} 0  17n 0  {17n+tr} {high}  20n {high}  {20n+tr} 0
+                  22n 0  {22n+tr} {high}  25n {high}  {25n+tr} 0)
VWL   WL_S   0 PWL(0 0  2.2n 0  {2.2n+tr} {high}  4.5n {high}  {4.5n+tr} 0  7.1n 0  {7.1n+tr} {high}  7.6n {high}  {7.6n+tr} 0
+                  12.2n 0  {12.2n+tr} {high}  14.5n {high}  {14.5n+tr} 0  17.1n 0  {17.1n+tr} {high}  17.6n {high}  {17.6n+tr} 0
+                  22.2n 0  {22.2n+tr} {high}  24.5n {high}  {24.5n+tr} 0)
VWREN WREN_S 0 PWL(0 0  2.2n 0  {2.2n+tr} {high}  4.7n {high}  {4.7n+tr} 0
+                  12.2n 0  {12.2n+tr} {high}  14.7n {high}  {14.7n+tr} 0
+                  22.2n 0  {22.2n+tr} {high}  24.7n {high}  {24.7n+tr} 0)
VRD   RD_S   0 PWL(0 0  11n 0  {11n+tr} {high}  16n {high}  {16n+tr} 0)
VSENS SENSE_S 0 PWL(0 0  7.1n 0  {7.1n+tr} {high}  9.6n {high}  {9.6n+tr} 0  17.1n 0  {17.1n+tr} {high}  19.6n {high}  {19.6n+tr} 0)
VDONE DONE_S 0 PWL(0 0  7.6n 0  {7.6n+tr} {high}  9.8n {high}  {9.8n+tr} 0  17.6n 0  {17.6n+tr} {high}  19.8n {high}  {19.8n+tr} 0)
VLE   LE_S   0 PWL(0 0  8.0n 0  {8.0n+tr} {high}  9.4n {high}  {9.4n+tr} 0  18.0n 0  {18.0n+tr} {high}  19.4n {high}  {19.4n+tr} 0)
VOEN  OEN_S  0 0
RPCHB PCHB_S PCHB  500
RWL   WL_S   WL    500
RWREN WREN_S WREN  500
RRD   RD_S   RD    500
RSENS SENSE_S SENSE 500
RDONE DONE_S DONE  500
RLE   LE_S   LE    500
ROEN  OEN_S  OEN   500

* ---------------------------------------------------------------- column
* 30 fF a bitline on top of the periphery's own junctions
XCBL  BL  0 cparasitic c=30f
XCBLB BLB 0 cparasitic c=30f
XPRE  BL BLB PCHB VDD                    precharge
XWRI  BL BLB RD WREN VDD VSS             write_driver
XSEN  BL BLB SENSE DONE WREN Q QB VDD VSS sense_amp
XOUT  Q QB LE OEN DOUT VDD VSS           output_driver
XCELL BL BLB WL VDD VSS                  trial_cell
XCOUT DOUT 0 cparasitic c=20f
BDIFF  VDIFF  0 V=v(bl)-v(blb)
BSPLIT VSPLIT 0 V=v(blb)-v(bl)
.ic v(xcell.cell)={vdd} v(xcell.cellb)=0 v(xout.hold)={vdd} v(xout.holdb)=0

* ---------------------------------------------------------------- idle leakage
* Own supplies at vdd_lp, states set by one load pulse, then idle.
VLK_OUT0 VLO0 0 {vdd_lp}
VLK_OUT1 VLO1 0 {vdd_lp}
VLK_SEN  VLS  0 {vdd_lp}
VLK_COL  VLC  0 {vdd_lp}
VLK_LE   LKLE_S 0 PWL(0 0  0.5n 0  {0.5n+tr} {vdd_lp}  1.5n {vdd_lp}  {1.5n+tr} 0)
VLK_HI   LKHI_S 0 {vdd_lp}
RLK_LE   LKLE_S LKLE 500
RLK_HI   LKHI_S LKHI 500
XLKO0 LKHI 0 LKLE 0    LKD0 VLO0 VSS output_driver
XLKO1 LKHI 0 LKLE LKHI LKD1 VLO1 VSS output_driver
XLKC0 LKD0 0 cparasitic c=20f
XLKC1 LKD1 0 cparasitic c=20f
XLKS  LKBL LKBLB 0 0 0 LKQ LKQB VLS VSS sense_amp
XLKP  LKBL LKBLB 0 VLC                    precharge
XLKW  LKBL LKBLB 0 0 VLC VSS              write_driver

* ---------------------------------------------------------------- figures
* idle currents, nA a block
.meas tran leak_out_on_na  avg par('-i(vlk_out0)*1e9') from=20n to=26n
.meas tran leak_out_off_na avg par('-i(vlk_out1)*1e9') from=20n to=26n
.meas tran leak_sense_na   avg par('-i(vlk_sen)*1e9')  from=20n to=26n
.meas tran leak_column_na  avg par('-i(vlk_col)*1e9')  from=20n to=26n

* DOUT through the final write must stay high
.meas tran dout_write_min_v min v(dout) from=21n to=26n
.meas tran cell_after_v     find v(xcell.cell) at=25.9n

.control
tran 5p 26n
let half   = v(vdd)[0] / 2
let full95 = v(vdd)[0] * 0.95

* write 0, BL below 0.1 V
meas tran t_write        trig v(wren) val=$&half rise=1 targ v(bl) val=0.1 fall=1
* restore, BL to 95% and pair residue 1.5 ns after PCHB
meas tran t_precharge    trig v(pchb) val=$&half fall=1 targ v(bl) val=$&full95 rise=1 td=5n
meas tran residue        find vdiff at=6.58n
* read 0, DONE to SAE, SAE to QB, LE to DOUT
meas tran t_sae          trig v(done) val=$&half rise=1 targ v(xsen.sae) val=$&half rise=1
meas tran t_resolve      trig v(xsen.sae) val=$&half rise=1 targ v(qb) val=$&half rise=1
meas tran t_dout_fall    trig v(le) val=$&half rise=1 targ v(dout) val=$&half fall=1
meas tran t_dout_rise    trig v(le) val=$&half rise=2 targ v(dout) val=$&half rise=1
meas tran split          find vsplit when v(xsen.sae)=$&half rise=1

let value = t_write * 1e9
echo "t_write_ns = $&value"
let value = t_precharge * 1e9
echo "t_precharge_ns = $&value"
let value = t_sae * 1e9
echo "t_sae_ns = $&value"
let value = t_resolve * 1e9
echo "t_resolve_ns = $&value"
let value = t_dout_fall * 1e9
echo "t_dout_fall_ns = $&value"
let value = t_dout_rise * 1e9
echo "t_dout_rise_ns = $&value"
let value = abs(residue) * 1000
echo "pre_residue_mv = $&value"
let value = split * 1000
echo "split_mv = $&value"
.endc
.end
