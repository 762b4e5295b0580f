DAPIX leak detector offset with no carrier, for mismatch samples
* ---------------------------------------------------------------------------
* det_offset.sp  chopped offset of the detector with a quiet tank
* ---------------------------------------------------------------------------
* The mixers get no bias current, so the tank carries no leak but keeps its
* loads and the LO keeps the mixers' switches on its pins. Two decisions
* (I axis, then Q axis) at 32 MHz read what the detector adds by itself:
* the decision voltage with no carrier. What little carrier the unbiased
* switches still feed through is read at the tank and taken out with the
* detector's response from det_loop.sp at tt (ai_* and aq_*, in volts of
* decision per volt of tank carrier, cosine and sine parts).

.param bbi = 0 bbq = 0
.param quiet    = 1
.param tclk     = 31.25e-9
.param det_gain = 30.87
.param tank_gain = 0.6024
.param ai_re = 0 ai_im = 0 aq_re = 0 aq_im = 0
.param tstart = 40e-9
.param t_az1  = {tstart + 2*tclk}
.param t_cmp1 = {t_az1 + 2*tclk}
.param t_lat1 = {t_cmp1 + 2*tclk}
.param t_end1 = {t_lat1 + tclk}
.param t_az2  = {t_end1 + 2*tclk}
.param t_cmp2 = {t_az2 + 2*tclk}
.param t_lat2 = {t_cmp2 + 2*tclk}
.param t_end2 = {t_lat2 + tclk}

.include loop_path.spice

ven    en_src    0 pwl(0 {vdd})
vsel   sel_src   0 pwl(0 0 {t_end1-0.5n} 0 {t_end1+0.5n} {vdd})
vchop  chop_src  0 pwl(0 0 {t_cmp1-0.5n} 0 {t_cmp1+0.5n} {vdd} {t_end1-0.5n} {vdd} {t_end1+0.5n} 0
+                      {t_cmp2-0.5n} 0 {t_cmp2+0.5n} {vdd} {t_end2-0.5n} {vdd} {t_end2+0.5n} 0)
vaz    az_src    0 pwl(0 0 {t_az1-0.5n} 0 {t_az1+0.5n} {vdd} {t_cmp1-0.5n} {vdd} {t_cmp1+0.5n} 0
+                      {t_az2-0.5n} 0 {t_az2+0.5n} {vdd} {t_cmp2-0.5n} {vdd} {t_cmp2+0.5n} 0)
vlatch latch_src 0 pwl(0 0 {t_lat1-0.5n} 0 {t_lat1+0.5n} {vdd} {t_end1-0.5n} {vdd} {t_end1+0.5n} 0
+                      {t_lat2-0.5n} 0 {t_lat2+0.5n} {vdd} {t_end2-0.5n} {vdd} {t_end2+0.5n} 0)

* Parameters that the control section reads
vpar_tclk  par_tclk  0 {tclk}
vpar_gain  par_gain  0 {det_gain}
vpar_tank  par_tank  0 {tank_gain}
vpar_aire  par_aire  0 {ai_re}
vpar_aiim  par_aiim  0 {ai_im}
vpar_aqre  par_aqre  0 {aq_re}
vpar_aqim  par_aqim  0 {aq_im}

.control
set num_threads=1
let tc    = @vpar_tclk[dc]
let g     = @vpar_gain[dc]
let ci    = @vpar_tank[dc]
let ai    = @vpar_aire[dc] + j(@vpar_aiim[dc])
let aq    = @vpar_aqre[dc] + j(@vpar_aqim[dc])
let flo   = 2.44e9
let w     = 2*pi*flo
let span  = 98/flo
let t1    = 60e-9
let t1e   = t1 + span
let saz1  = 40e-9 + 4*tc - 0.6e-9
let slat1 = 40e-9 + 6*tc - 0.6e-9
let saz2  = 40e-9 + 11*tc - 0.6e-9
let slat2 = 40e-9 + 13*tc - 0.6e-9
let tstop = 40e-9 + 14*tc + 0.5e-9
save v(out_p) v(out_n) v(det_p) v(det_n)
tran 10p $&tstop 0 20p

let vt = v(out_p) - v(out_n)
let ct = vt*cos(w*time)
let st = vt*sin(w*time)
meas tran tcos integ ct from=$&t1 to=$&t1e
meas tran tsin integ st from=$&t1 to=$&t1e
let cres = (tcos - j(tsin))*2/span
let vd = v(det_p) - v(det_n)
meas tran vaz1  find vd at=$&saz1
meas tran vlat1 find vd at=$&slat1
meas tran vaz2  find vd at=$&saz2
meas tran vlat2 find vd at=$&slat2
let di = vlat1 - vaz1
let dq = vlat2 - vaz2
let odi = di - (real(ai)*real(cres) + imag(ai)*imag(cres))
let odq = dq - (real(aq)*real(cres) + imag(aq)*imag(cres))
let det_offset_i_uv  = 1e6*odi/g
let det_offset_q_uv  = 1e6*odq/g
let det_raw_i_uv     = 1e6*di/g
let det_raw_q_uv     = 1e6*dq/g
let residual_carrier_uv = 1e6*mag(cres)/ci
let det_offset_uv = abs(det_offset_i_uv)
if abs(det_offset_q_uv) gt det_offset_uv
  let det_offset_uv = abs(det_offset_q_uv)
end
foreach fig det_offset_uv det_offset_i_uv det_offset_q_uv det_raw_i_uv det_raw_q_uv residual_carrier_uv
  let val = real($fig)
  echo "$fig = $&val"
end
.endc
.end
