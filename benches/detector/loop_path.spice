* ---------------------------------------------------------------------------
* loop_path.spice  analog path of the trim loop with detector and comparator
* ---------------------------------------------------------------------------
* The including deck sets bbi and bbq (DC differential on each baseband pair)
* and drives en, chop, sel_q, az and latch through the ctl_* sources. With
* quiet=1 the mixers get no bias current, so that the tank carries no leak.

.include ../../circuit/coil.spice
.include ../../circuit/bias.spice
.include ../../circuit/lo_core.spice
.include ../../circuit/mixer.spice
.include ../../circuit/tank.spice
.include ../../circuit/driver.spice
.include ../../circuit/leak_detector.spice
.include ../../circuit/comparator.spice
.include ../lo_source.spice

.param flo   = 2.44e9
.param bbcm  = 0.9
.param quiet = 0

* ------------------------------ supply and LO ------------------------------
vsup  vsupply 0  {vdd}
rsup  vsupply vdd 0.1
xlo   lo_p lo_n lo_source flo={flo}

* ------------------------------ baseband, 50 ohm per side ------------------
vbip  bip_src 0  {bbcm+bbi/2}
vbin  bin_src 0  {bbcm-bbi/2}
vbqp  bqp_src 0  {bbcm+bbq/2}
vbqn  bqn_src 0  {bbcm-bbq/2}
rbip  bip_src bbi_p 50
rbin  bin_src bbi_n 50
rbqp  bqp_src bbq_p 50
rbqn  bqn_src bbq_n 50

* ------------------------------ RF load ------------------------------------
rlp   rf_p 0 50
rln   rf_n 0 50

* ------------------------------ bias with the detector's two outputs -------
xbias     vdd 0 ib_lo ib_mxi ib_mxq ib_drv pg pg bias_open
xp_det    ib_det_src pg vdd vdd sky130_fd_pr__pfet_01v8 w=38.4 l=2 nf=8 ad=5.57 as=6.96 pd=40.7  ps=50.3
xp_cmp    ib_cmp_src pg vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 nf=2 ad=2.09 as=2.09 pd=15.3  ps=15.3
vm_ibdet  ib_det_src ib_det 0
vm_ibcmp  ib_cmp_src ib_cmp 0

* ------------------------------ up-converter -------------------------------
xlocore vdd 0 ib_lo lo_p lo_n lc_p lc_n trap_p trap_n loi_p loi_n loq_p loq_n lo_core
rcut_i  ib_mxi ib_mxi_pin {1m + quiet*1e12}
rcut_q  ib_mxq ib_mxq_pin {1m + quiet*1e12}
xmxi    vdd 0 ib_mxi_pin loi_p loi_n bbi_p bbi_n out_p out_n comi_p comi_n mixer
xmxq    vdd 0 ib_mxq_pin loq_p loq_n bbq_p bbq_n out_p out_n comq_p comq_n mixer
xtank   vdd 0 out_p out_n tank
xdrv    vdd 0 ib_drv out_p out_n d_p d_n rf_p rf_n driver
xlser_p  lo_p   lc_p  0 coil l=7n
xlser_n  lo_n   lc_n  0 coil l=7n
xltrap_p trap_p 0     0 coil l=1.16n
xltrap_n trap_n 0     0 coil l=1.16n
xltank_p vdd    out_p 0 coil l=2n
xltank_n vdd    out_n 0 coil l=2n
xlout_p  vdd    d_p   0 coil l=7n
xlout_n  vdd    d_n   0 coil l=7n
cw_loi_p loi_p 0 15f
cw_loi_n loi_n 0 15f
cw_loq_p loq_p 0 15f
cw_loq_n loq_n 0 15f
cw_out_p out_p 0 10f
cw_out_n out_n 0 10f
cw_ib_lo  ib_lo  0 30f
cw_ib_mxi ib_mxi 0 30f
cw_ib_mxq ib_mxq 0 30f
cw_ib_drv ib_drv 0 30f

* ------------------------------ controls, 50 ohm and 1 ns edges ------------
ren    en_src    en    50
rchop  chop_src  chop  50
rsel   sel_src   sel_q 50
raz    az_src    az    50
rlatch latch_src latch 50

* ------------------------------ detector and comparator --------------------
* Each has its own supply pin current probe and LO pin probes.
vm_det   vdd vdd_det 0
vm_cmp   vdd vdd_cmp 0
vm_loi_p loi_p det_loi_p 0
vm_loi_n loi_n det_loi_n 0
vm_loq_p loq_p det_loq_p 0
vm_loq_n loq_n det_loq_n 0
xdet  vdd_det 0 ib_det en out_p out_n det_loi_p det_loi_n det_loq_p det_loq_n
+     chop sel_q det_p det_n leak_detector
xcmp  vdd_cmp 0 ib_cmp en det_p det_n az latch cmp comparator
cw_ib_det ib_det 0 30f
cw_ib_cmp ib_cmp 0 30f
cw_det_p  det_p  0 10f
cw_det_n  det_n  0 10f
ccmp_load cmp    0 10f
