startup.sp  bias start-up from a 1 us supply ramp
* ---------------------------------------------------------------------------
* startup.sp  bias start-up from a 1 us supply ramp
* ---------------------------------------------------------------------------

.include ../circuit/bias.spice

* ===========================================================================
* Bias under test, ramped supply
* ===========================================================================

* tramp is the supply ramp. Crossing runs move it to 10 ns and 1 ms, and the
* record and its step scale with it.
.param tramp = 1u
.csparam tstop = {tramp + 9u}
.csparam tmax  = {max(2n, tramp/5000)}
vramp    ramp    0       pwl(0 0 {tramp} {vdd})
rramp    ramp    vdd_ut  0.1
xut      vdd_ut  0       ut_lo ut_mxi ut_mxq ut_drv ut_daci ut_dacq ut_det ut_cmp bias

* sense and input diodes
vsut     ut_lo   ut_d1   0
xut_l1   ut_d1   ut_d1   0 0  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xut_l2   ut_mxi  ut_mxi  0 0  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xut_l3   ut_mxq  ut_mxq  0 0  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xut_l4   ut_drv  ut_drv  0 0  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* DAC references, 0.5 um fingers as in the DAC (the 0.42 um bin of L = 20 um
* leaves the operating point singular at ss)
xut_l5   ut_daci ut_daci 0 0  sky130_fd_pr__nfet_01v8 w=21 l=20 nf=42 ad=3.05 as=3.05 pd=44.9 ps=44.9
xut_l6   ut_dacq ut_dacq 0 0  sky130_fd_pr__nfet_01v8 w=21 l=20 nf=42 ad=3.05 as=3.05 pd=44.9 ps=44.9

* ===========================================================================
* Held bias, steady supply
* ===========================================================================

vsteady  steady  0       {vdd}
rsteady  steady  vdd_h   0.1
xh       vdd_h   0       h_lo h_mxi h_mxq h_drv h_daci h_dacq h_det h_cmp bias

* sense and input diodes
vsh      h_lo    h_d1    0
xh_l1    h_d1    h_d1    0 0  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xh_l2    h_mxi   h_mxi   0 0  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xh_l3    h_mxq   h_mxq   0 0  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xh_l4    h_drv   h_drv   0 0  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* DAC references
xh_l5    h_daci  h_daci  0 0  sky130_fd_pr__nfet_01v8 w=21 l=20 nf=42 ad=3.05 as=3.05 pd=44.9 ps=44.9
xh_l6    h_dacq  h_dacq  0 0  sky130_fd_pr__nfet_01v8 w=21 l=20 nf=42 ad=3.05 as=3.05 pd=44.9 ps=44.9

* The held bias is forced into its running state rather than left to its own
* start-up, so that a start-up fault still leaves a design current to judge by.
.nodeset v(xh.pg)=0.6 v(xh.xcore.ng)=0.7 v(xh.xcore.su)=0

* Gear integration avoids the point-to-point ringing that trapezoidal leaves
* on the settled currents.
.option method=gear

.control
set num_threads=1
save vsut#branch vsh#branch
tran $&tmax $&tstop 0 $&tmax

* design current and record for dapix.startup
let iunder = i(vsut)
let iheld  = i(vsh)
let ib_ua  = iheld[length(iheld) - 1]*1e6
echo "ib_ua = $&ib_ua"

set wr_singlescale
set wr_vecnames
set numdgt=9
wrdata startup.txt iunder iheld
.endc
.end
