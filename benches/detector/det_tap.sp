DAPIX leak detector loading of the tank and LO, enabled and disabled
* ---------------------------------------------------------------------------
* det_tap.sp  tap cost, LO disturbance, LO pin load and off current
* ---------------------------------------------------------------------------
* Three copies of the path run side by side from their own sources: one
* without the detector, one with the detector and comparator enabled and
* one with them disabled. A DC of 1 mV on BBI makes the carrier, whose
* amplitude at the tank and at RF gives the cost of the tap.

.param flo  = 2.44e9
.param bbcm = 0.9
.param vbbi = 1e-3

.include ../../circuit/coil.spice
.include ../../circuit/bias.spice
.include ../../circuit/lo_core.spice
.include ../../circuit/mixer.spice
.include ../../circuit/tank.spice
.include ../../circuit/driver.spice
.include ../../circuit/leak_detector.spice
.include ../../circuit/comparator.spice
.include ../lo_source.spice

* ============================== one copy of the path ========================
.subckt path_copy VDD LO_P LO_N BBI_P BBI_N BBQ_P BBQ_N OUT_P OUT_N RF_P RF_N
+ LOI_P LOI_N LOQ_P LOQ_N PG
xbias   VDD 0 ib_lo ib_mxi ib_mxq ib_drv PG PG bias_open
xlocore VDD 0 ib_lo LO_P LO_N lc_p lc_n trap_p trap_n LOI_P LOI_N LOQ_P LOQ_N lo_core
xmxi    VDD 0 ib_mxi LOI_P LOI_N BBI_P BBI_N OUT_P OUT_N comi_p comi_n mixer
xmxq    VDD 0 ib_mxq LOQ_P LOQ_N BBQ_P BBQ_N OUT_P OUT_N comq_p comq_n mixer
xtank   VDD 0 OUT_P OUT_N tank
xdrv    VDD 0 ib_drv OUT_P OUT_N d_p d_n RF_P RF_N driver
xlser_p  LO_P   lc_p  0 coil l=7n
xlser_n  LO_N   lc_n  0 coil l=7n
xltrap_p trap_p 0     0 coil l=1.16n
xltrap_n trap_n 0     0 coil l=1.16n
xltank_p VDD    OUT_P 0 coil l=2n
xltank_n VDD    OUT_N 0 coil l=2n
xlout_p  VDD    d_p   0 coil l=7n
xlout_n  VDD    d_n   0 coil l=7n
cw_loi_p LOI_P 0 15f
cw_loi_n LOI_N 0 15f
cw_loq_p LOQ_P 0 15f
cw_loq_n LOQ_N 0 15f
cw_out_p OUT_P 0 10f
cw_out_n OUT_N 0 10f
cw_ib_lo  ib_lo  0 30f
cw_ib_mxi ib_mxi 0 30f
cw_ib_mxq ib_mxq 0 30f
cw_ib_drv ib_drv 0 30f
.ends path_copy

* ============================== detector and comparator =====================
* VDDD is the detector's and comparator's supply, which the bench probes.
.subckt trim_sense VDD VDDD PG EN OUT_P OUT_N LOI_P LOI_N LOQ_P LOQ_N
xp_det  ib_det PG VDD VDD sky130_fd_pr__pfet_01v8 w=38.4 l=2 nf=8 ad=5.57 as=6.96 pd=40.7 ps=50.3
xp_cmp  ib_cmp PG VDD VDD sky130_fd_pr__pfet_01v8 w=9.6  l=2 nf=2 ad=2.09 as=2.09 pd=15.3 ps=15.3
vm_ib   ib_det ib_det_in 0
vm_ic   ib_cmp ib_cmp_in 0
xdet    VDDD 0 ib_det_in EN OUT_P OUT_N LOI_P LOI_N LOQ_P LOQ_N 0 0 det_p det_n leak_detector
xcmp    VDDD 0 ib_cmp_in EN det_p det_n 0 0 cmp comparator
cw_ib_det ib_det 0 30f
cw_ib_cmp ib_cmp 0 30f
cw_det_p  det_p  0 10f
cw_det_n  det_n  0 10f
ccmp_load cmp    0 10f
.ends trim_sense

* ============================== three copies ================================
* a: no detector, b: enabled, c: disabled
vsa  sa 0 {vdd}
vsb  sb 0 {vdd}
vsc  sc 0 {vdd}
rsa  sa vdd_a 0.1
rsb  sb vdd_b 0.1
rsc  sc vdd_c 0.1
vmb  vdd_b vddd_b 0
vmc  vdd_c vddd_c 0
xloa lo_pa lo_na lo_source flo={flo}
xlob lo_pb lo_nb lo_source flo={flo}
xloc lo_pc lo_nc lo_source flo={flo}

vbip  bip 0 {bbcm+vbbi/2}
vbin  bin 0 {bbcm-vbbi/2}
vbq   bq  0 {bbcm}
rbipa bip bbi_pa 50
rbina bin bbi_na 50
rbqpa bq  bbq_pa 50
rbqna bq  bbq_na 50
rbipb bip bbi_pb 50
rbinb bin bbi_nb 50
rbqpb bq  bbq_pb 50
rbqnb bq  bbq_nb 50
rbipc bip bbi_pc 50
rbinc bin bbi_nc 50
rbqpc bq  bbq_pc 50
rbqnc bq  bbq_nc 50

xpa vdd_a lo_pa lo_na bbi_pa bbi_na bbq_pa bbq_na out_pa out_na rf_pa rf_na loi_pa loi_na loq_pa loq_na pga path_copy
xpb vdd_b lo_pb lo_nb bbi_pb bbi_nb bbq_pb bbq_nb out_pb out_nb rf_pb rf_nb loi_pb loi_nb loq_pb loq_nb pgb path_copy
xpc vdd_c lo_pc lo_nc bbi_pc bbi_nc bbq_pc bbq_nc out_pc out_nc rf_pc rf_nc loi_pc loi_nc loq_pc loq_nc pgc path_copy
rlpa rf_pa 0 50
rlna rf_na 0 50
rlpb rf_pb 0 50
rlnb rf_nb 0 50
rlpc rf_pc 0 50
rlnc rf_nc 0 50

* The enables come through 50 ohm, as from the logic.
ven_b  en_sb 0 {vdd}
ren_b  en_sb en_b 50
ven_c  en_sc 0 0
ren_c  en_sc en_c 50
vmib_p loi_pb sloi_pb 0
vmib_n loi_nb sloi_nb 0
vmqb_p loq_pb sloq_pb 0
vmqb_n loq_nb sloq_nb 0
vmic_p loi_pc sloi_pc 0
vmic_n loi_nc sloi_nc 0
vmqc_p loq_pc sloq_pc 0
vmqc_n loq_nc sloq_nc 0
xsb vdd_b vddd_b pgb en_b out_pb out_nb sloi_pb sloi_nb sloq_pb sloq_nb trim_sense
xsc vdd_c vddd_c pgc en_c out_pc out_nc sloi_pc sloi_nc sloq_pc sloq_nc trim_sense

.control
set num_threads=1
let flo  = 2.44e9
let w    = 2*pi*flo
let span = 49/flo
let ta   = 40e-9
let tb   = ta + span
save v(out_pa) v(out_na) v(out_pb) v(out_nb) v(out_pc) v(out_nc) v(rf_pa) v(rf_na) v(rf_pb) v(rf_nb) v(rf_pc) v(rf_nc)
+    v(loi_pa) v(loi_na) v(loq_pa) v(loq_na) v(loi_pc) v(loi_nc) v(loq_pc) v(loq_nc) v(loi_pb) v(loi_nb) v(loq_pb) v(loq_nb)
+    i(vmc) i(vmb) i(v.xsc.vm_ib) i(v.xsc.vm_ic) i(vmic_p) i(vmic_n) i(vmqc_p) i(vmqc_n)
tran 10p $&tb 0 10p

* fundamental phasors over whole LO periods
foreach nd out_pa out_na out_pb out_nb out_pc out_nc rf_pa rf_na rf_pb rf_nb rf_pc rf_nc loi_pa loi_na loq_pa loq_na loi_pb loi_nb loq_pb loq_nb loi_pc loi_nc loq_pc loq_nc
  let cc = v($nd)*cos(w*time)
  let ss = v($nd)*sin(w*time)
  meas tran pc integ cc from=$&ta to=$&tb
  meas tran ps integ ss from=$&ta to=$&tb
  let z_$nd = (pc - j(ps))*2/span
end
foreach c a b c
  let tank_$c = z_out_p$c - z_out_n$c
  let rf_$c   = z_rf_p$c - z_rf_n$c
  let loi_$c  = z_loi_p$c - z_loi_n$c
  let loq_$c  = z_loq_p$c - z_loq_n$c
end

* cost of the tap, enabled and disabled, against no detector
let tap_gain_cost_db     = real(20*log10(mag(rf_a)/mag(rf_b)))
let tap_gain_cost_off_db = real(20*log10(mag(rf_a)/mag(rf_c)))
let tank_cost_db         = real(20*log10(mag(tank_a)/mag(tank_b)))
let tank_cost_off_db     = real(20*log10(mag(tank_a)/mag(tank_c)))
let tank_shift_deg       = real(180/pi*(ph(tank_b/tank_a)))
let tank_shift_off_deg   = real(180/pi*(ph(tank_c/tank_a)))

* LO at the mixer ports: amplitude and quadrature against no detector
let loi_change_db      = real(20*log10(mag(loi_c)/mag(loi_a)))
let loq_change_db      = real(20*log10(mag(loq_c)/mag(loq_a)))
let lo_quad_change_deg = real(180/pi*(ph(loq_c/loi_c) - ph(loq_a/loi_a)))
let loi_change_on_db   = real(20*log10(mag(loi_b)/mag(loi_a)))
let lo_quad_change_on_deg = real(180/pi*(ph(loq_b/loi_b) - ph(loq_a/loi_a)))

* load of each LO pin with the detector disabled
let ic = i(vmic_p)*cos(w*time)
let is = i(vmic_p)*sin(w*time)
meas tran qc integ ic from=$&ta to=$&tb
meas tran qs integ is from=$&ta to=$&tb
let c1 = real(imag((qc - j(qs))*2/span/z_loi_pc)/w)
let ic = i(vmic_n)*cos(w*time)
let is = i(vmic_n)*sin(w*time)
meas tran qc integ ic from=$&ta to=$&tb
meas tran qs integ is from=$&ta to=$&tb
let c2 = real(imag((qc - j(qs))*2/span/z_loi_nc)/w)
let ic = i(vmqc_p)*cos(w*time)
let is = i(vmqc_p)*sin(w*time)
meas tran qc integ ic from=$&ta to=$&tb
meas tran qs integ is from=$&ta to=$&tb
let c3 = real(imag((qc - j(qs))*2/span/z_loq_pc)/w)
let ic = i(vmqc_n)*cos(w*time)
let is = i(vmqc_n)*sin(w*time)
meas tran qc integ ic from=$&ta to=$&tb
meas tran qs integ is from=$&ta to=$&tb
let c4 = real(imag((qc - j(qs))*2/span/z_loq_nc)/w)
echo "LO pin load with the detector off: $&c1 $&c2 $&c3 $&c4 F"
let lo_load_off_ff = 1e15*c1
if c2 gt c1
  let lo_load_off_ff = 1e15*c2
end
if 1e15*c3 gt lo_load_off_ff
  let lo_load_off_ff = 1e15*c3
end
if 1e15*c4 gt lo_load_off_ff
  let lo_load_off_ff = 1e15*c4
end

* current of the disabled detector and comparator, IB included
meas tran ioff avg i(vmc) from=$&ta to=$&tb
meas tran ioffa avg i(v.xsc.vm_ib) from=$&ta to=$&tb
meas tran ioffb avg i(v.xsc.vm_ic) from=$&ta to=$&tb
let off_current_ua = -1e6*(ioff + ioffa + ioffb)

foreach fig tap_gain_cost_db tap_gain_cost_off_db tank_cost_db tank_cost_off_db tank_shift_deg tank_shift_off_deg loi_change_db loq_change_db lo_quad_change_deg loi_change_on_db lo_quad_change_on_deg lo_load_off_ff off_current_ua
  let val = $fig
  echo "$fig = $&val"
end
.endc
.end
