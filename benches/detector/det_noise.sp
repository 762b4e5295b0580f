DAPIX leak detector decision noise and comparator offset, switches held
* ---------------------------------------------------------------------------
* det_noise.sp  noise of one decision (.noise estimate) and decision error
* ---------------------------------------------------------------------------
* Transients carry no device noise, so the noise of a decision is an
* estimate from .noise with the LO switches held. Everything after the
* down-mixers (loads, gain stage, comparator) is read at baseband with the
* limiters balanced, which cancels the noise of the stages ahead of the
* down-mixers at their outputs. Those stages (tap, transconductor, and the
* tank with the up-converter's own noise) are read at fLO with the limiters
* held, where they are down-converted. A decision is the difference of two
* samples 2 clocks apart at 40 MHz. The held comparator also runs two
* decisions on its steady input, which gives its residual offset.
*
* det_gain (chopped output per baseband volt along the axis), tank_gain
* (tank carrier per baseband volt) and det_offset_uv come from det_loop.sp
* at the same corner, for the decision error in baseband uV.

.param det_gain      = 30
.param tank_gain     = 0.6
.param det_offset_uv = 0
.param tclk          = 25e-9

.include ../../circuit/coil.spice
.include ../../circuit/bias.spice
.include ../../circuit/lo_core.spice
.include ../../circuit/mixer.spice
.include ../../circuit/tank.spice
.include ../../circuit/driver.spice
.include ../../circuit/leak_detector.spice
.include ../../circuit/comparator.spice
.include held_loop.spice

* ------------------------------ comparator controls ------------------------
* two decisions: track, auto-zero 2 clocks, compare 2, decide 1
.param a1 = {4*tclk}
.param c1 = {6*tclk}
.param l1 = {8*tclk}
.param e1 = {9*tclk}
.param a2 = {e1+2*tclk}
.param c2 = {a2+2*tclk}
.param l2 = {c2+2*tclk}
.param e2 = {l2+tclk}
vaz_h    az_src_h    0 pwl(0 0 {a1-0.5n} 0 {a1+0.5n} {vdd} {c1-0.5n} {vdd} {c1+0.5n} 0
+                          {a2-0.5n} 0 {a2+0.5n} {vdd} {c2-0.5n} {vdd} {c2+0.5n} 0)
vlatch_h latch_src_h 0 pwl(0 {vdd} 1n {vdd} 2n 0 {l1-0.5n} 0 {l1+0.5n} {vdd} {e1-0.5n} {vdd} {e1+0.5n} 0
+                          {l2-0.5n} 0 {l2+0.5n} {vdd} {e2-0.5n} {vdd} {e2+0.5n} 0)
raz_h    az_src_h    az_h    50
rlatch_h latch_src_h latch_h 50

* LATCH starts high, so that the operating point of .ac and .noise has the
* preamplifier's auto-zero switches open.

* Parameters that the control section reads
vpar_gain  par_gain  0 {det_gain}
vpar_tank  par_tank  0 {tank_gain}
vpar_off   par_off   0 {det_offset_uv}
vpar_tclk  par_tclk  0 {tclk}

.control
set num_threads=1
let vdd_v = @vsup_h[dc]
let g     = @vpar_gain[dc]
let ci    = @vpar_tank[dc]
let doff  = @vpar_off[dc]
let tc    = @vpar_tclk[dc]
let dt    = 2*tc
let tstop = 18*tc + 1e-9
let s2    = 17*tc - 0.6e-9

* Hold the detector's I switches as each conducts in its quarter: Q
* down-mixer off, loads made up to the current of the two-quadrant hold
op
let isw  = @m.xdet_h.xm_i1.msky130_fd_pr__nfet_01v8[id]
let vqp  = v(loq_p_h) - v(loq_n_h)
let vqn  = 0
set pn = "$curplot"
setplot const
let isw = {$pn}.isw
let vqp = {$pn}.vqp
let vqn = {$pn}.vqn
alter vqs_p_h dc = $&vqp
alter vqs_n_h dc = $&vqn
alter iup_ip_h dc = $&isw
alter iup_in_h dc = $&isw
alter idn_qp_h dc = $&isw
alter idn_qn_h dc = $&isw

* kT at the corner
noise v(kt_h) itank_h lin 2 1e6 2e6
setplot previous
let kt = onoise_spectrum[0]^2/4e3
set pn = "$curplot"
setplot const
let kt = {$pn}.kt

* Baseband transfers from the down-mixer inputs to the detector output and
* to the comparator preamplifier output
alter @icom_h[acmag] = 1
ac lin 2000 1e5 2e8
let vcom = v(xdet_h.com_p) - v(xdet_h.com_n)
let hd2  = mag((v(det_p_h) - v(det_n_h))/vcom)^2
let ha2  = mag((v(xcmp_h.amp2_p) - v(xcmp_h.amp2_n))/vcom)^2
let fr   = real(frequency)
set pn = "$curplot"
setplot const
let hd2 = {$pn}.hd2
let ha2 = {$pn}.ha2
let fr  = {$pn}.fr
alter @icom_h[acmag] = 0

* Noise at baseband at the detector output and at the preamplifier
* output. With the switches held, the noise of the stages ahead of the
* down-mixers (tap bias, transconductor, bleeds, tail, chopper and their
* bias) reaches the output at baseband, where it is not converted in
* operation, so their contributions are taken out by name.
noise v(det_p_h, det_n_h) itank_h lin 2000 1e5 2e8 1
setplot previous
let spre = 0*onoise_spectrum
foreach d xm_in_p xm_in_n xn_tail xn_pref xn_dio xn_ibsw xn_off xn_rep xn_gsw xm_ch1 xm_ch2 xm_ch3 xm_ch4
  let spre = spre + onoise.m.xdet_h.{$d}.msky130_fd_pr__nfet_01v8^2
end
foreach d xp_bl_p xp_bl_n xp_pdio xp_rep xp_gup
  let spre = spre + onoise.m.xdet_h.{$d}.msky130_fd_pr__pfet_01v8^2
end
foreach d xr_gp xr_gn xr_rep
  let spre = spre + onoise_r.xdet_h.{$d}.rbody^2 + onoise_r.xdet_h.{$d}.rhead^2
end
let sn = onoise_spectrum^2 - spre
set pn = "$curplot"
setplot const
let s_det = {$pn}.sn
destroy $pn
noise v(xcmp_h.amp2_p, xcmp_h.amp2_n) itank_h lin 2000 1e5 2e8 1
setplot previous
let spre = 0*onoise_spectrum
foreach d xm_in_p xm_in_n xn_tail xn_pref xn_dio xn_ibsw xn_off xn_rep xn_gsw xm_ch1 xm_ch2 xm_ch3 xm_ch4
  let spre = spre + onoise.m.xdet_h.{$d}.msky130_fd_pr__nfet_01v8^2
end
foreach d xp_bl_p xp_bl_n xp_pdio xp_rep xp_gup
  let spre = spre + onoise.m.xdet_h.{$d}.msky130_fd_pr__pfet_01v8^2
end
foreach d xr_gp xr_gn xr_rep
  let spre = spre + onoise_r.xdet_h.{$d}.rbody^2 + onoise_r.xdet_h.{$d}.rhead^2
end
let sn = onoise_spectrum^2 - spre
set pn = "$curplot"
setplot const
let s_pre = {$pn}.sn
destroy $pn
let sdet_f = s_det
let samp_f = s_pre

* Ahead of the down-mixers at fLO, where they are converted: the transfer
* from the tank to the I down-mixer output, the noise there and the tank's
* own noise
alter @itank_h[acmag] = 1
ac lin 2 2.44e9 2.441e9
let htm = mag((v(xdet_h.mix_ip) - v(xdet_h.mix_in))/(v(out_p_h) - v(out_n_h)))
set pn = "$curplot"
setplot const
let htm = {$pn}.htm
noise v(xdet_h.mix_ip, xdet_h.mix_in) itank_h lin 2 2.44e9 2.441e9
setplot previous
let sn = onoise_spectrum
set pn = "$curplot"
setplot const
let nmix = {$pn}.sn
noise v(out_p_h, out_n_h) itank_h lin 2 2.44e9 2.441e9
setplot previous
let sn = onoise_spectrum
set pn = "$curplot"
setplot const
let ntank = {$pn}.sn

* Comparator residual offset: two decisions on a steady input
save v(xcmp_h.amp2_p) v(xcmp_h.amp2_n)
tran 10p $&tstop 0 20p
let ah = v(xcmp_h.amp2_p) - v(xcmp_h.amp2_n)
meas tran held2 find ah at=$&s2
set pn = "$curplot"
setplot const
let held = {$pn}.held2

* ============================== decision error ==============================
setplot const
let fspan = fr[1999] - fr[0]
let acmp = sqrt(ha2[0]/hd2[0])
let hn2  = hd2/hd2[0]
let kpre = mean(hn2*cos(pi*fr*dt)^2)*fspan
let bn   = mean(hn2)*fspan
let w2   = 4*sin(pi*fr*dt)^2
let sdet = mean(sdet_f*w2)*fspan
let samp = mean(samp_f*w2)*fspan
let ntot = real(mean(nmix)/mean(htm))
let npth = real(mean(ntank))
* Ahead of the down-mixers the carrier noise along one axis has twice the
* tank's one-sided density, and the chopper adds the two samples. After
* them the two samples subtract. The auto-zero capacitor (180 fF at the low
* MIM corner) is sampled once.
let sig_pre  = sqrt(2*ntot^2/ci^2*kpre)
let sig_path = sqrt(2*npth^2/ci^2*kpre)
let sig_fe   = sqrt(sig_pre^2 - sig_path^2)
let sig_post = sqrt(real(sdet))/g
let sig_cmp  = sqrt(real(samp))/acmp/g
let sig_az   = sqrt(2*real(kt)/180e-15)/g
let sig_e    = sqrt(sig_fe^2 + sig_cmp^2 + sig_az^2)
let sig_all  = sqrt(sig_e^2 + sig_path^2)
let cmp_offset_uv = 1e6*abs(held)/acmp/g
let offset_uv = abs(doff) + cmp_offset_uv
let noise_rms_uv = 1e6*sig_e
let decision_error_uv = offset_uv + 3.5*noise_rms_uv
let decision_error_path_uv = offset_uv + 3.5e6*sig_all
let margin_quarter_lsb = 17.5/decision_error_uv

let noise_frontend_uv = 1e6*sig_fe
let noise_post_uv     = 1e6*sig_post
let noise_cmp_uv      = 1e6*sig_cmp
let noise_az_uv       = 1e6*sig_az
let noise_path_uv     = 1e6*sig_path
let noise_out_mv      = 1e3*sqrt(real(samp))/acmp
let tank_noise_nv     = 1e9*npth
let frontend_noise_nv = 1e9*sqrt(ntot^2 - npth^2)
let filter_bw_mhz     = 1e-6*bn
let cmp_gain          = acmp
let cmp_offset_mv     = 1e3*abs(held)/acmp

foreach fig decision_error_uv decision_error_path_uv offset_uv cmp_offset_uv noise_rms_uv noise_frontend_uv noise_post_uv noise_cmp_uv noise_az_uv noise_path_uv noise_out_mv tank_noise_nv frontend_noise_nv filter_bw_mhz cmp_gain cmp_offset_mv margin_quarter_lsb
  let val = real($fig)
  echo "$fig = $&val"
end
.endc
.end
