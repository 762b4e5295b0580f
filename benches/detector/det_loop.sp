DAPIX leak detector and comparator on the trim path, 32 MHz decisions
* ---------------------------------------------------------------------------
* det_loop.sp  detector gain, axis angles, offset, LO load and current
* ---------------------------------------------------------------------------
* Three runs of two decisions each (I axis, then Q axis): a DC of vstep on
* BBI, then on BBQ, then none. A decision is apply 2 clocks, auto-zero 2
* (CHOP low, AZ high), compare 2 (CHOP high) and decide 1 (LATCH high).
* Figures are referred to the baseband input in uV, with the carrier along
* the selected axis before the chopper doubles it. With cancel=1 (mismatch
* samples) a fourth run puts on BBI and BBQ the DC that cancels the path's
* own leak, so that the detector's offset is read with no carrier.

.param bbi = 0 bbq = 0
.param vstep  = 1e-4
.param cancel = 0
.param tclk   = 31.25e-9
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

* Parameters that the control section reads
vpar_step   par_step   0 {vstep}
vpar_tclk   par_tclk   0 {tclk}
vpar_cancel par_cancel 0 {cancel}

* ------------------------------ controls -----------------------------------
ven    en_src    0 pwl(0 {vdd})
vsel   sel_src   0 pwl(0 0 {t_end1-0.5n} 0 {t_end1+0.5n} {vdd})
vchop  chop_src  0 pwl(0 0 {t_cmp1-0.5n} 0 {t_cmp1+0.5n} {vdd} {t_end1-0.5n} {vdd} {t_end1+0.5n} 0
+                      {t_cmp2-0.5n} 0 {t_cmp2+0.5n} {vdd} {t_end2-0.5n} {vdd} {t_end2+0.5n} 0)
vaz    az_src    0 pwl(0 0 {t_az1-0.5n} 0 {t_az1+0.5n} {vdd} {t_cmp1-0.5n} {vdd} {t_cmp1+0.5n} 0
+                      {t_az2-0.5n} 0 {t_az2+0.5n} {vdd} {t_cmp2-0.5n} {vdd} {t_cmp2+0.5n} 0)
vlatch latch_src 0 pwl(0 0 {t_lat1-0.5n} 0 {t_lat1+0.5n} {vdd} {t_end1-0.5n} {vdd} {t_end1+0.5n} 0
+                      {t_lat2-0.5n} 0 {t_lat2+0.5n} {vdd} {t_end2-0.5n} {vdd} {t_end2+0.5n} 0)

* Sample instants, just before AZ falls and LATCH rises, and the phasor
* windows (98 LO periods during the apply step of each decision)
.param s_az1  = {t_cmp1-0.6n}
.param s_lat1 = {t_lat1-0.6n}
.param s_az2  = {t_cmp2-0.6n}
.param s_lat2 = {t_lat2-0.6n}
.param w1a    = {tstart+20n}
.param w1b    = {tstart+20n+98/flo}
.param w2a    = {t_end1+10n}
.param w2b    = {t_end1+10n+98/flo}

.control
set num_threads=1
let vdd_v  = @vsup[dc]
let bbcm_v = @vbip[dc]
let vs     = @vpar_step[dc]
let tc     = @vpar_tclk[dc]
let cancel_v = @vpar_cancel[dc]
let flo    = 2.44e9
let w      = 2*pi*flo
let span   = 98/flo
let t1     = 40e-9 + 20e-9
let t1e    = t1 + span
let t2     = 40e-9 + 7*tc + 10e-9
let t2e    = t2 + span
let saz1   = 40e-9 + 4*tc - 0.6e-9
let slat1  = 40e-9 + 6*tc - 0.6e-9
let saz2   = 40e-9 + 11*tc - 0.6e-9
let slat2  = 40e-9 + 13*tc - 0.6e-9
let sdec1  = 40e-9 + 7*tc - 1e-9
let sdec2  = 40e-9 + 14*tc - 1e-9
let sfrom  = 40e-9 + 2*tc
let tstop  = 40e-9 + 14*tc + 0.5e-9
let bbp    = bbcm_v + vs/2
let bbn    = bbcm_v - vs/2
save v(out_p) v(out_n) v(det_p) v(det_n) v(cmp) v(loi_p) v(loi_n) v(loq_p) v(loq_n)
+    i(vm_loi_p) i(vm_loi_n) i(vm_loq_p) i(vm_loq_n) i(vm_det) i(vm_cmp) i(vm_ibdet) i(vm_ibcmp)

* ============================== transient runs ==============================
let nrun = 3
if cancel_v gt 0
  let nrun = 4
end
let k = 1
while k le nrun
  if k eq 1
    alter vbip dc = $&bbp
    alter vbin dc = $&bbn
  end
  if k eq 2
    alter vbip dc = $&bbcm_v
    alter vbin dc = $&bbcm_v
    alter vbqp dc = $&bbp
    alter vbqn dc = $&bbn
  end
  if k eq 3
    alter vbqp dc = $&bbcm_v
    alter vbqn dc = $&bbcm_v
  end
  if k eq 4
    let bip4 = bbcm_v + bbi0/2
    let bin4 = bbcm_v - bbi0/2
    let bqp4 = bbcm_v + bbq0/2
    let bqn4 = bbcm_v - bbq0/2
    alter vbip dc = $&bip4
    alter vbin dc = $&bin4
    alter vbqp dc = $&bqp4
    alter vbqn dc = $&bqn4
  end
  tran 10p $&tstop 0 20p

  * tank carrier phasor
  let vt = v(out_p) - v(out_n)
  let ct = vt*cos(w*time)
  let st = vt*sin(w*time)
  meas tran tcos integ ct from=$&t1 to=$&t1e
  meas tran tsin integ st from=$&t1 to=$&t1e
  let ctank = (tcos - j(tsin))*2/span

  * chopped differences and decisions
  let vd = v(det_p) - v(det_n)
  meas tran vaz1  find vd at=$&saz1
  meas tran vlat1 find vd at=$&slat1
  meas tran vaz2  find vd at=$&saz2
  meas tran vlat2 find vd at=$&slat2
  meas tran cmp1  find v(cmp) at=$&sdec1
  meas tran cmp2  find v(cmp) at=$&sdec2
  let dec_i = vlat1 - vaz1
  let dec_q = vlat2 - vaz2
  let bit_i = cmp1 gt vdd_v/2
  let bit_q = cmp2 gt vdd_v/2
  echo "run $&k: I decision $&dec_i V, CMP $&bit_i; Q decision $&dec_q V, CMP $&bit_q"

  if k eq 1
    * LO phasors
    let vi = v(loi_p) - v(loi_n)
    let vq = v(loq_p) - v(loq_n)
    let cc = vi*cos(w*time)
    let ss = vi*sin(w*time)
    meas tran pc integ cc from=$&t1 to=$&t1e
    meas tran ps integ ss from=$&t1 to=$&t1e
    let ph_vi = pc - j(ps)
    let cc = vq*cos(w*time)
    let ss = vq*sin(w*time)
    meas tran pc integ cc from=$&t1 to=$&t1e
    meas tran ps integ ss from=$&t1 to=$&t1e
    let ph_vq = pc - j(ps)

    * load of each LO pin, I axis selected, then Q axis selected
    let cload = 0
    foreach nd loi_p loi_n loq_p loq_n
      let ic  = i(vm_$nd)*cos(w*time)
      let is  = i(vm_$nd)*sin(w*time)
      let vc  = v($nd)*cos(w*time)
      let vsn = v($nd)*sin(w*time)
      meas tran pic integ ic from=$&t1 to=$&t1e
      meas tran pis integ is from=$&t1 to=$&t1e
      meas tran pvc integ vc from=$&t1 to=$&t1e
      meas tran pvs integ vsn from=$&t1 to=$&t1e
      let yy = (pic - j(pis))/(pvc - j(pvs))
      let cpin1 = imag(yy)/w
      meas tran pic integ ic from=$&t2 to=$&t2e
      meas tran pis integ is from=$&t2 to=$&t2e
      meas tran pvc integ vc from=$&t2 to=$&t2e
      meas tran pvs integ vsn from=$&t2 to=$&t2e
      let yy = (pic - j(pis))/(pvc - j(pvs))
      let cpin2 = imag(yy)/w
      echo "LO pin $nd: $&cpin1 F with SEL_Q low, $&cpin2 F with SEL_Q high"
      if cpin1 gt cload
        let cload = cpin1
      end
      if cpin2 gt cload
        let cload = cpin2
      end
    end

    * supply currents of each block during the decisions, IB included
    meas tran idet avg i(vm_det) from=$&sfrom to=$&sdec2
    meas tran iibd avg i(vm_ibdet) from=$&sfrom to=$&sdec2
    meas tran icmp avg i(vm_cmp) from=$&sfrom to=$&sdec2
    meas tran iibc avg i(vm_ibcmp) from=$&sfrom to=$&sdec2
  end

  * after three runs, the DC on BBI and BBQ that cancels the leak
  if k eq 3
    let cI = (tran1.ctank - tran3.ctank)/vs
    let cQ = (tran2.ctank - tran3.ctank)/vs
    let c0 = tran3.ctank
    let dd = real(cI)*imag(cQ) - real(cQ)*imag(cI)
    let bbi0 = -(real(c0)*imag(cQ) - real(cQ)*imag(c0))/dd
    let bbq0 = -(real(cI)*imag(c0) - real(c0)*imag(cI))/dd
    setplot const
    let bbi0 = tran3.bbi0
    let bbq0 = tran3.bbq0
    echo "leak cancelled by BBI $&bbi0 V and BBQ $&bbq0 V"
  end
  setplot const
  let k = k + 1
end

* ============================== gain and axis angles ========================
setplot const
let cI = (tran1.ctank - tran3.ctank)/vs
let cQ = (tran2.ctank - tran3.ctank)/vs
let c0 = tran3.ctank
let dd = real(cI)*imag(cQ) - real(cQ)*imag(cI)

let yi1 = (tran1.dec_i - tran3.dec_i)/vs
let yi2 = (tran2.dec_i - tran3.dec_i)/vs
let ai  = ((yi1*imag(cQ) - yi2*imag(cI)) + j(real(cI)*yi2 - real(cQ)*yi1))/dd
let yq1 = (tran1.dec_q - tran3.dec_q)/vs
let yq2 = (tran2.dec_q - tran3.dec_q)/vs
let aq  = ((yq1*imag(cQ) - yq2*imag(cI)) + j(real(cI)*yq2 - real(cQ)*yq1))/dd

let det_gain_i = mag(ai)*mag(cI)
let det_gain_q = mag(aq)*mag(cQ)
let angi = ph(cI) - ph(ai)
let angi = angi - pi*floor(angi/pi + 0.5)
let angq = ph(cQ) - ph(aq)
let angq = angq - pi*floor(angq/pi + 0.5)
let axis_angle_i_deg = 180/pi*angi
let axis_angle_q_deg = 180/pi*angq
let tank_uv_per_uv   = mag(cI)
let iq_carrier_deg   = 180/pi*(ph(cQ) - ph(cI))

* response to a carrier in phase with LOI (LOQ) with CHOP high: sign of the
* OUT_P - OUT_N step from auto-zero to compare
let ui = tran1.ph_vi/mag(tran1.ph_vi)
let uq = tran1.ph_vq/mag(tran1.ph_vq)
let pri = real(ai)*real(ui) + imag(ai)*imag(ui)
let prq = real(aq)*real(uq) + imag(aq)*imag(uq)
let loi_polarity = (pri gt 0) - (pri lt 0)
let loq_polarity = (prq gt 0) - (prq lt 0)

* detector offset with no carrier at the tank
let cl = tran3.ctank
let oi = tran3.dec_i
let oq = tran3.dec_q
if cancel_v gt 0
  let cl = tran4.ctank
  let oi = tran4.dec_i
  let oq = tran4.dec_q
end
let odi = oi - (real(ai)*real(cl) + imag(ai)*imag(cl))
let odq = oq - (real(aq)*real(cl) + imag(aq)*imag(cl))
let det_offset_i_uv = 1e6*odi/det_gain_i
let det_offset_q_uv = 1e6*odq/det_gain_q
let leak_uv = 1e6*mag(c0)/mag(cI)
let residual_carrier_uv = 1e6*mag(cl)/mag(cI)

* ============================== figures =====================================
let det_gain = det_gain_i
if det_gain_q lt det_gain
  let det_gain = det_gain_q
end
let det_offset_uv = abs(det_offset_i_uv)
if abs(det_offset_q_uv) gt det_offset_uv
  let det_offset_uv = abs(det_offset_q_uv)
end
let lo_load_ff     = 1e15*tran1.cload
let det_current_ua = 1e6*(tran1.idet + tran1.iibd)
let cmp_current_ua = 1e6*(tran1.icmp + tran1.iibc)
let on_current_ua  = det_current_ua + cmp_current_ua
let ib_det_ua      = 1e6*tran1.iibd
let ib_cmp_ua      = 1e6*tran1.iibc
let ai_re          = real(ai)
let ai_im          = imag(ai)
let aq_re          = real(aq)
let aq_im          = imag(aq)
let cmp_i_run1     = tran1.bit_i
let cmp_q_run2     = tran2.bit_q

foreach fig det_gain det_gain_i det_gain_q axis_angle_i_deg axis_angle_q_deg tank_uv_per_uv iq_carrier_deg loi_polarity loq_polarity lo_load_ff det_current_ua cmp_current_ua on_current_ua ib_det_ua ib_cmp_ua det_offset_uv det_offset_i_uv det_offset_q_uv leak_uv residual_carrier_uv ai_re ai_im aq_re aq_im cmp_i_run1 cmp_q_run2
  let val = real($fig)
  echo "$fig = $&val"
end
.endc
.end
