core bench: lo_core with the bench LO and mixer switch-quad loads
* ---------------------------------------------------------------------------
* core.sp  LO core quadrature, amplitude and current
* ---------------------------------------------------------------------------
.include ../circuit/lo_core.spice
.include ../circuit/coil.spice

* ------------------------------ timing -------------------------------------
* The step is 1/400 of the LO period so that the record holds whole cycles on
* an exact grid and the single-bin DFT below has no leakage.
.param flo    = 2.44e9
.param tlo    = {1/flo}
.param tedge  = 75p
.param lser   = 8n
.param ltrap  = 1.18n

* ------------------------------ supplies -----------------------------------
vsupply vsup 0    {vdd}
rsup    vsup vdd  0.1
vmix    vmix 0    {vdd}

* Stand-in for the bias block: the integrator replaces it with the IB_LO
* output of circuit/bias.spice.
iib   vdd    ib   50u

* ------------------------------ LO source ----------------------------------
* 75 ps 0-100 % edges are 60 ps 10-90 %. Each period starts at the middle of
* a rising edge so that the operating point sees 0 V. A pulse source would hold
* its first level there, and the AC coupling would then settle a 0.3 V step.
vlop  srcp 0 pwl(0 0 {tedge/2} 0.3 {tlo/2-tedge/2} 0.3 {tlo/2+tedge/2} -0.3
+                {tlo-tedge/2} -0.3 {tlo} 0) r=0
vlon  srcn 0 pwl(0 0 {tedge/2} -0.3 {tlo/2-tedge/2} -0.3 {tlo/2+tedge/2} 0.3
+                {tlo-tedge/2} 0.3 {tlo} 0) r=0
rsp   srcp lop 50
rsn   srcn lon 50

* ------------------------------ LO coils -----------------------------------
xser_p  lop lcp 0 coil l={lser}
xser_n  lon lcn 0 coil l={lser}
xtrap_p trp 0   0 coil l={ltrap}
xtrap_n trn 0   0 coil l={ltrap}

* ------------------------------ device under test --------------------------
xdut vdd 0 ib lop lon lcp lcn trp trn loip loin loqp loqn lo_core

* ------------------------------ mixer switch-quad stand-ins ----------------
* The integrator replaces these with the real mixers. Each pair's sources sit
* near 0.75 V, fed through a resistor from a divider.
xrdiv_top vmix sref 0 sky130_fd_pr__res_high_po w=5.73 l=8
xrdiv_bot sref 0    0 sky130_fd_pr__res_high_po w=5.73 l=6
xrsrc_ia  sia  sref 0 sky130_fd_pr__res_high_po w=2.85 l=4
xrsrc_ib  sib  sref 0 sky130_fd_pr__res_high_po w=2.85 l=4
xrsrc_qa  sqa  sref 0 sky130_fd_pr__res_high_po w=2.85 l=4
xrsrc_qb  sqb  sref 0 sky130_fd_pr__res_high_po w=2.85 l=4

xsw_i1 vmix loip sia 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.45 as=1.45 pd=12.25 ps=12.25
xsw_i2 vmix loin sia 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.45 as=1.45 pd=12.25 ps=12.25
xsw_i3 vmix loin sib 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.45 as=1.45 pd=12.25 ps=12.25
xsw_i4 vmix loip sib 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.45 as=1.45 pd=12.25 ps=12.25
xsw_q1 vmix loqp sqa 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.45 as=1.45 pd=12.25 ps=12.25
xsw_q2 vmix loqn sqa 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.45 as=1.45 pd=12.25 ps=12.25
xsw_q3 vmix loqn sqb 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.45 as=1.45 pd=12.25 ps=12.25
xsw_q4 vmix loqp sqb 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.45 as=1.45 pd=12.25 ps=12.25

.control
set num_threads=1
save vdd loip loin loqp loqn sia vsupply#branch

* ------------------------------ run ----------------------------------------
* 20 cycles of settling, then 20 cycles of record
let tlo     = 1/2.44e9
let nsettle = 20
let nrecord = 20
let tstep   = tlo/400
let tstart  = nsettle*tlo
let tstop   = (nsettle+nrecord)*tlo
tran $&tstep $&tstop $&tstart $&tstep

* ------------------------------ single-bin fundamentals --------------------
linearize
let npts   = length(time) - 1
let last   = npts - 1
let phase  = 2*pi*2.44e9*(time[0,last] - time[0])
let vi     = v(loip)[0,last] - v(loin)[0,last]
let vq     = v(loqp)[0,last] - v(loqn)[0,last]
let ai     = 2*mean(vi*cos(phase))
let bi     = 2*mean(vi*sin(phase))
let aq     = 2*mean(vq*cos(phase))
let bq     = 2*mean(vq*sin(phase))
let loi_amp_v = sqrt(ai^2 + bi^2)
let loq_amp_v = sqrt(aq^2 + bq^2)
let iq_ratio_db = 20*log10(loq_amp_v/loi_amp_v)

* phase of a*cos + b*sin is the angle of a - jb
let phase_i = ph(ai - j(bi))
let phase_q = ph(aq - j(bq))
let quad_error_deg = (phase_q - phase_i)*180/pi - 90
if quad_error_deg > 180
  let quad_error_deg = quad_error_deg - 360
end
if quad_error_deg < -180
  let quad_error_deg = quad_error_deg + 360
end

let core_current_ma = mean(i(vsupply)[0,last])*(-1e3)
let sim_cm_v = mean(v(loip)[0,last] + v(loin)[0,last])/2

echo "quad_error_deg = $&quad_error_deg"
echo "iq_ratio_db = $&iq_ratio_db"
echo "loi_amp_v = $&loi_amp_v"
echo "loq_amp_v = $&loq_amp_v"
echo "core_current_ma = $&core_current_ma"
echo "lo_cm_v = $&sim_cm_v"
wrdata wave.txt vi vq v(sia)
.endc
.end
