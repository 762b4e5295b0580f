chain bench: I and Q mixers, tank, driver and output match
* ---------------------------------------------------------------------------
* chain.sp  RF back end from baseband to the 50 ohm loads
* ---------------------------------------------------------------------------

.include ../circuit/coil.spice
.include ../circuit/mixer.spice
.include ../circuit/tank.spice
.include ../circuit/driver.spice

.param lotank = 2n
.param lomatch = 7n
.param tlo = {1/2.44e9}
.param edge = 40p

* ------------------------------- supply -----------------------------------

vsup vsup 0 {vdd}
rsup vsup vdd 0.1

* Stand-ins for the bias mirrors. The integrator replaces them with the
* real bias block.
ibmi vdd ibmi 50u
ibmq vdd ibmq 50u
ibdr vdd ibdr 50u

* --------------------------------- LO -------------------------------------

* Stand-in for the limiter-2 outputs of lo_core, which the integrator swaps
* in. Q leads I by a quarter period.
vlip lip 0 pulse({vdd-0.8} {vdd} {tlo/4}   {edge} {edge} {tlo/2-edge} {tlo})
vlin lin 0 pulse({vdd-0.8} {vdd} {3*tlo/4} {edge} {edge} {tlo/2-edge} {tlo})
vlqp lqp 0 pulse({vdd-0.8} {vdd} 0         {edge} {edge} {tlo/2-edge} {tlo})
vlqn lqn 0 pulse({vdd-0.8} {vdd} {tlo/2}   {edge} {edge} {tlo/2-edge} {tlo})
rlip lip loi_p 500
rlin lin loi_n 500
rlqp lqp loq_p 500
rlqn lqn loq_n 500

* ------------------------------- baseband ---------------------------------

vbip bip 0 sin(0.9 0.125 10meg 0 0 90)
vbin bin 0 sin(0.9 0.125 10meg 0 0 270)
vbqp bqp 0 sin(0.9 0.125 10meg 0 0 0)
vbqn bqn 0 sin(0.9 0.125 10meg 0 0 180)
rbip bip bbi_p 50
rbin bin bbi_n 50
rbqp bqp bbq_p 50
rbqn bqn bbq_n 50

* ------------------------------ RF back end --------------------------------

xmxi vdd 0 ibmi loi_p loi_n bbi_p bbi_n outp outn mixer
xmxq vdd 0 ibmq loq_p loq_n bbq_p bbq_n outp outn mixer
xtank vdd 0 outp outn tank
xltp vdd outp 0 coil l={lotank}
xltn vdd outn 0 coil l={lotank}
xdrv vdd 0 ibdr outp outn d_p d_n rf_p rf_n driver
xlmp vdd d_p 0 coil l={lomatch}
xlmn vdd d_n 0 coil l={lomatch}
rlp rf_p 0 50
rln rf_n 0 50

* Differential output probe for the measures, outside the circuit
eout vout 0 rf_p rf_n 1

.control
set num_threads=1
save vout vdd vsup#branch v(outp) v(d_p) v(rf_p) v(loi_p) v(loi_n)
+ v(xdrv.s_p) v(xdrv.m_p) v(xdrv.g_p) v(xmxi.com_p) v(xmxi.src_p)
+ @m.xdrv.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdrv.xm2.msky130_fd_pr__nfet_01v8[id]
+ @m.xmxi.xmtp.msky130_fd_pr__nfet_01v8[id] @m.xmxi.xmtn.msky130_fd_pr__nfet_01v8[id]

* 40 ns of settling, then three baseband periods
tran 2p 340n 0 2p

* ------------------------------- output -----------------------------------

meas tran voutmax max vout from=240n to=340n
meas tran voutmin min vout from=240n to=340n
meas tran vprevmax max vout from=140n to=240n
meas tran vprevmin min vout from=140n to=240n
let vpeak = (voutmax - voutmin)/2
let conversion_gain_db = 20*log10(vpeak/0.25)
let envelope_drift_db = 20*log10(vpeak/((vprevmax - vprevmin)/2))

* ------------------------------- currents ---------------------------------

meas tran isup avg vsup#branch from=240n to=340n
meas tran imxp avg @m.xmxi.xmtp.msky130_fd_pr__nfet_01v8[id] from=240n to=340n
meas tran imxn avg @m.xmxi.xmtn.msky130_fd_pr__nfet_01v8[id] from=240n to=340n
let supply_current_ma = -isup*1e3
let mixer_current_ma = (imxp + imxn)*1e3

* Driver drain current is the channel current of the input devices, saved
* with .save because ngspice keeps no device currents by default.
meas tran idpmax max @m.xdrv.xm1.msky130_fd_pr__nfet_01v8[id] from=240n to=340n
meas tran idpmin min @m.xdrv.xm1.msky130_fd_pr__nfet_01v8[id] from=240n to=340n
meas tran idpavg avg @m.xdrv.xm1.msky130_fd_pr__nfet_01v8[id] from=240n to=340n
meas tran idnmax max @m.xdrv.xm2.msky130_fd_pr__nfet_01v8[id] from=240n to=340n
meas tran idnmin min @m.xdrv.xm2.msky130_fd_pr__nfet_01v8[id] from=240n to=340n
meas tran idnavg avg @m.xdrv.xm2.msky130_fd_pr__nfet_01v8[id] from=240n to=340n
let driver_current_ma = (idpavg + idnavg)*1e3
let halftail = (idpavg + idnavg)/2
let swingp = max(idpmax - idpavg, idpavg - idpmin)
let swingn = max(idnmax - idnavg, idnavg - idnmin)
let drain_swing_share = max(swingp, swingn)/halftail

* ---------------------------- device voltages -----------------------------

* Worst voltage across any two terminals of the devices that see the drain
* and tank swings above VDD (the P side stands for both).
let vcasds  = v(d_p) - v(xdrv.s_p)
let vcasdg  = v(d_p) - v(vdd)
let vcstop  = abs(v(d_p) - v(xdrv.m_p))
let vcsbot  = abs(v(xdrv.m_p) - v(rf_p))
let vcin    = abs(v(outp) - v(xdrv.g_p))
let vswds   = v(outp) - v(xmxi.com_p)
let vswdg   = max(v(outp) - v(loi_p), v(outp) - v(loi_n))
meas tran s1 max vcasds from=40n to=340n
meas tran s2 max vcasdg from=40n to=340n
meas tran s3 max vcstop from=40n to=340n
meas tran s4 max vcsbot from=40n to=340n
meas tran s5 max vcin   from=40n to=340n
meas tran s6 max vswds  from=40n to=340n
meas tran s7 max vswdg  from=40n to=340n
let max_stress_v = max(max(max(s1, s2), max(s3, s4)), max(max(s5, s6), s7))
meas tran dpeak max v(d_p) from=40n to=340n
meas tran tailmin min v(xmxi.src_p) from=40n to=340n
let drain_peak_v = dpeak
let mixer_tail_vmin = tailmin

echo "conversion_gain_db = $&conversion_gain_db"
echo "supply_current_ma = $&supply_current_ma"
echo "drain_swing_share = $&drain_swing_share"
echo "mixer_current_ma = $&mixer_current_ma"
echo "driver_current_ma = $&driver_current_ma"
echo "envelope_drift_db = $&envelope_drift_db"
echo "max_stress_v = $&max_stress_v"
echo "drain_peak_v = $&drain_peak_v"
echo "mixer_tail_vmin = $&mixer_tail_vmin"
wrdata wave.txt vout v(outp) v(d_p) @m.xdrv.xm1.msky130_fd_pr__nfet_01v8[id]
.endc
.end
