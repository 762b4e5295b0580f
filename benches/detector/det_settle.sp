DAPIX leak detector settling, ripple and decisions at 40 MHz
* ---------------------------------------------------------------------------
* det_settle.sp  largest code step, ripple, quarter-LSB decisions
* ---------------------------------------------------------------------------
* Five decisions on the I axis at the fastest clock. The first has the
* carrier of the largest code step (128 codes of the largest LSB) on BBI,
* which steps to zero at the start of the second. The third repeats the
* second with no carrier before it, and the settling error is the
* difference of their decision voltages. The last two carry +1/4 and -1/4
* of the nominal LSB, which give the gain along BBI and the sign of CMP.

.param bbi = 0 bbq = 0
.param tclk  = 25e-9
.param vbig  = 12.8e-3
.param vq    = 17.5e-6
.param t0    = 40e-9
.param dlen  = {7*tclk}

.include loop_path.spice

* ------------------------------ controls -----------------------------------
* Decision n starts at t0 + n*dlen: apply 2, auto-zero 2, compare 2, decide 1.
.param a0 = {t0+2*tclk}
.param c0 = {t0+4*tclk}
.param l0 = {t0+6*tclk}
.param e0 = {t0+7*tclk}
ven    en_src    0 pwl(0 {vdd})
vsel   sel_src   0 pwl(0 0)
vchop  chop_src  0 pwl(0 0
+ {c0-0.5n} 0 {c0+0.5n} {vdd} {e0-0.5n} {vdd} {e0+0.5n} 0
+ {c0+dlen-0.5n} 0 {c0+dlen+0.5n} {vdd} {e0+dlen-0.5n} {vdd} {e0+dlen+0.5n} 0
+ {c0+2*dlen-0.5n} 0 {c0+2*dlen+0.5n} {vdd} {e0+2*dlen-0.5n} {vdd} {e0+2*dlen+0.5n} 0
+ {c0+3*dlen-0.5n} 0 {c0+3*dlen+0.5n} {vdd} {e0+3*dlen-0.5n} {vdd} {e0+3*dlen+0.5n} 0
+ {c0+4*dlen-0.5n} 0 {c0+4*dlen+0.5n} {vdd} {e0+4*dlen-0.5n} {vdd} {e0+4*dlen+0.5n} 0)
vaz    az_src    0 pwl(0 0
+ {a0-0.5n} 0 {a0+0.5n} {vdd} {c0-0.5n} {vdd} {c0+0.5n} 0
+ {a0+dlen-0.5n} 0 {a0+dlen+0.5n} {vdd} {c0+dlen-0.5n} {vdd} {c0+dlen+0.5n} 0
+ {a0+2*dlen-0.5n} 0 {a0+2*dlen+0.5n} {vdd} {c0+2*dlen-0.5n} {vdd} {c0+2*dlen+0.5n} 0
+ {a0+3*dlen-0.5n} 0 {a0+3*dlen+0.5n} {vdd} {c0+3*dlen-0.5n} {vdd} {c0+3*dlen+0.5n} 0
+ {a0+4*dlen-0.5n} 0 {a0+4*dlen+0.5n} {vdd} {c0+4*dlen-0.5n} {vdd} {c0+4*dlen+0.5n} 0)
vlatch latch_src 0 pwl(0 0
+ {l0-0.5n} 0 {l0+0.5n} {vdd} {e0-0.5n} {vdd} {e0+0.5n} 0
+ {l0+dlen-0.5n} 0 {l0+dlen+0.5n} {vdd} {e0+dlen-0.5n} {vdd} {e0+dlen+0.5n} 0
+ {l0+2*dlen-0.5n} 0 {l0+2*dlen+0.5n} {vdd} {e0+2*dlen-0.5n} {vdd} {e0+2*dlen+0.5n} 0
+ {l0+3*dlen-0.5n} 0 {l0+3*dlen+0.5n} {vdd} {e0+3*dlen-0.5n} {vdd} {e0+3*dlen+0.5n} 0
+ {l0+4*dlen-0.5n} 0 {l0+4*dlen+0.5n} {vdd} {e0+4*dlen-0.5n} {vdd} {e0+4*dlen+0.5n} 0)

* ------------------------------ carrier steps on BBI -----------------------
* A differential current into the 50 ohm source resistors steps the DC on
* BBI as the DAC would move the carrier (100 ohm between the pins).
.param s1 = {t0+dlen}
.param s3 = {t0+3*dlen}
.param s4 = {t0+4*dlen}
istep bbi_n bbi_p pwl(0 {vbig/100} {s1-0.5n} {vbig/100} {s1+0.5n} 0
+                     {s3-0.5n} 0 {s3+0.5n} {vq/100} {s4-0.5n} {vq/100} {s4+0.5n} {-vq/100})

* Parameters that the control section reads
vpar_tclk par_tclk 0 {tclk}
vpar_vq   par_vq   0 {vq}

.control
set num_threads=1
let vdd_v = @vsup[dc]
let tc    = @vpar_tclk[dc]
let vq    = @vpar_vq[dc]
let dl    = 7*tc
let t0    = 40e-9
let tstop = t0 + 5*dl + 0.5e-9
save v(det_p) v(det_n) v(cmp)
tran 10p $&tstop 0 20p
let vd = v(det_p) - v(det_n)

* decision voltage of each decision, compare sample minus auto-zero sample
let n = 1
while n le 4
  let saz  = t0 + n*dl + 4*tc - 0.6e-9
  let slat = t0 + n*dl + 6*tc - 0.6e-9
  let sdec = t0 + n*dl + 7*tc - 1e-9
  meas tran vaz  find vd at=$&saz
  meas tran vlat find vd at=$&slat
  meas tran vcmp find v(cmp) at=$&sdec
  let dec$&n = vlat - vaz
  let bit$&n = vcmp gt vdd_v/2
  let n = n + 1
end

* gain along BBI, settling error and ripple
let gain_bbi = (dec3 - dec4)/(2*vq)
let settle_uv = 1e6*abs(dec1 - dec2)/abs(gain_bbi)
let r1 = t0 + 2*dl + 6*tc - 5.6e-9
let r2 = t0 + 2*dl + 6*tc - 0.6e-9
let r3 = t0 + 2*dl + 4*tc - 5.6e-9
let r4 = t0 + 2*dl + 4*tc - 0.6e-9
meas tran rmax max vd from=$&r1 to=$&r2
meas tran rmin min vd from=$&r1 to=$&r2
meas tran amax max vd from=$&r3 to=$&r4
meas tran amin min vd from=$&r3 to=$&r4
let ripple = rmax - rmin
if amax - amin gt ripple
  let ripple = amax - amin
end
let ripple_uv = 1e6*ripple/abs(gain_bbi)

* time from the last LATCH edge to CMP, which toggles there
let tl = t0 + 4*dl + 6*tc
let vhalf = vdd_v/2
meas tran tcross when v(cmp)=$&vhalf cross=last
let decide_ns = 1e9*(tcross - tl)
let cmp_plus  = bit3
let cmp_minus = bit4
let cmp_zero  = bit2
let det_gain_bbi = gain_bbi
let settle_lsb8 = settle_uv/8.75
let ripple_lsb8 = ripple_uv/8.75
foreach fig det_gain_bbi settle_uv ripple_uv settle_lsb8 ripple_lsb8 decide_ns cmp_plus cmp_minus cmp_zero
  let val = $fig
  echo "$fig = $&val"
end
.endc
.end
