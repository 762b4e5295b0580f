* ---------------------------------------------------------------------------
* held_path.spice  the path with both stage-2 limiters held by DC
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so noise is an estimate taken
* with the mixer switches static. The path is built from its blocks with
* both stage-2 limiters held hard to one side by a DC input, so every mixer
* has one switch of each pair on. Their real output levels, impedance and
* noise drive the switches. The LO input network and stage 1, which sit
* behind the held stage 2, are left out.

.include ../circuit/coil.spice
.include ../circuit/bias.spice
.include ../circuit/lo_core.spice
.include ../circuit/mixer.spice
.include ../circuit/tank.spice
.include ../circuit/driver.spice
.include ../circuit/trim_dac.spice
.include ../circuit/leak_detector_load.spice
.include held_pins.spice

* Supply
vsup  vsupply 0  {vdd}
rsup  vsupply vdd 0.1

* Bias and the stage-2 limiters, held
xbias   vdd 0 ib_lo ib_mxi ib_mxq ib_drv ib_daci ib_dacq ib_det ib_cmp bias
xlodio  ib_lo ib_lo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vholdp  holdp 0 {0.76*vdd + 0.3}
vholdn  holdn 0 {0.76*vdd - 0.3}
xlim_i  vdd 0 holdp holdn loi_p loi_n ib_lo limiter wpair=20 nfpair=5 ntail=40 lload=3.4 nbleed=1
xlim_q  vdd 0 holdp holdn loq_p loq_n ib_lo limiter wpair=20 nfpair=5 ntail=40 lload=3.4 nbleed=1

* Baseband at its common mode through 50 ohm per side
vbip  bip_src 0  dc 0.9 ac 1
vbin  bin_src 0  dc 0.9
vbqp  bqp_src 0  dc 0.9
vbqn  bqn_src 0  dc 0.9
rbip  bip_src bbi_p 50
rbin  bin_src bbi_n 50
rbqp  bqp_src bbq_p 50
rbqn  bqn_src bbq_n 50

* Mixers, tank, driver and coils as at the top level
xmxi  vdd 0 ib_mxi loi_p loi_n bbi_p bbi_n out_p out_n comi_p comi_n mixer
xmxq  vdd 0 ib_mxq loq_p loq_n bbq_p bbq_n out_p out_n comq_p comq_n mixer
xtank vdd 0 out_p out_n tank
xdrv  vdd 0 ib_drv out_p out_n d_p d_n rf_p rf_n driver
xltank_p vdd out_p 0 coil l=2n
xltank_n vdd out_n 0 coil l=2n
xlout_p  vdd d_p   0 coil l=7n
xlout_n  vdd d_n   0 coil l=7n

* Trim DACs at mid-scale and the detector's load with the detector off, as
* in dapix_idle
xdaci vdd 0 ib_daci comi_p comi_n code_i7 code_i6 code_i5 code_i4 code_i3 code_i2 code_i1 code_i0
+     trim_dac
xdacq vdd 0 ib_dacq comq_p comq_n code_q7 code_q6 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0
+     trim_dac
xdet  vdd 0 out_p out_n loi_p loi_n loq_p loq_n leak_detector_load

* Load, noiseless so that the figure is the up-converter's own noise
rlp   rf_p 0 50 noisy=0
rln   rf_n 0 50 noisy=0
