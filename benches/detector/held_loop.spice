* ---------------------------------------------------------------------------
* held_loop.spice  trim path with both stage-2 limiters held by DC
* ---------------------------------------------------------------------------
* The path for .noise and .ac, with the detector and comparator. The
* including deck brings in the cells and drives az_h and latch_h. The hold
* sources set the limiter-2 inputs, so the switches of every mixer are
* static.

.param hold = 0.3

* ------------------------------ supply and bias ----------------------------
vsup_h    vsupply_h 0 {vdd}
rsup_h    vsupply_h vdd_h 0.1
xbias_h   vdd_h 0 ib_lo_h ib_mxi_h ib_mxq_h ib_drv_h pg_h pg_h bias_open
xp_det_h  ib_det_h pg_h vdd_h vdd_h sky130_fd_pr__pfet_01v8 w=38.4 l=2 nf=8 ad=5.57 as=6.96 pd=40.7 ps=50.3
xp_cmp_h  ib_cmp_h pg_h vdd_h vdd_h sky130_fd_pr__pfet_01v8 w=9.6  l=2 nf=2 ad=2.09 as=2.09 pd=15.3 ps=15.3
xlodio_h  ib_lo_h ib_lo_h 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------ held stage-2 limiters ----------------------
vhip_h    hip_h 0 {0.76*vdd + hold}
vhin_h    hin_h 0 {0.76*vdd - hold}
vhqp_h    hqp_h 0 {0.76*vdd + hold}
vhqn_h    hqn_h 0 {0.76*vdd - hold}
xlim_i_h  vdd_h 0 hip_h hin_h loi_p_h loi_n_h ib_lo_h limiter wpair=20 nfpair=5 ntail=40 lload=3.4 nbleed=1
xlim_q_h  vdd_h 0 hqp_h hqn_h loq_p_h loq_n_h ib_lo_h limiter wpair=20 nfpair=5 ntail=40 lload=3.4 nbleed=1

* ------------------------------ baseband at its common mode ----------------
vbb_h     bb_src_h 0 0.9
rbip_h    bb_src_h bbi_p_h 50
rbin_h    bb_src_h bbi_n_h 50
rbqp_h    bb_src_h bbq_p_h 50
rbqn_h    bb_src_h bbq_n_h 50

* ------------------------------ up-converter -------------------------------
xmxi_h    vdd_h 0 ib_mxi_h loi_p_h loi_n_h bbi_p_h bbi_n_h out_p_h out_n_h comi_p_h comi_n_h mixer
xmxq_h    vdd_h 0 ib_mxq_h loq_p_h loq_n_h bbq_p_h bbq_n_h out_p_h out_n_h comq_p_h comq_n_h mixer
xtank_h   vdd_h 0 out_p_h out_n_h tank
xdrv_h    vdd_h 0 ib_drv_h out_p_h out_n_h d_p_h d_n_h rf_p_h rf_n_h driver
xltank_ph vdd_h out_p_h 0 coil l=2n
xltank_nh vdd_h out_n_h 0 coil l=2n
xlout_ph  vdd_h d_p_h   0 coil l=7n
xlout_nh  vdd_h d_n_h   0 coil l=7n
cw_loi_ph loi_p_h 0 15f
cw_loi_nh loi_n_h 0 15f
cw_loq_ph loq_p_h 0 15f
cw_loq_nh loq_n_h 0 15f
cw_out_ph out_p_h 0 10f
cw_out_nh out_n_h 0 10f

* The power amplifier's input is left noiseless, as in the noise bench.
rlp_h     rf_p_h 0 50 noisy=0
rln_h     rf_n_h 0 50 noisy=0

* ------------------------------ detector and comparator --------------------
* In operation the four down-mixer switches on each input share it in
* quarters of the LO period, so a held I switch must carry the whole
* current with its output at the average level. The including deck turns
* the detector's Q down-mixer off through vqs_p_h and vqs_n_h and makes up
* the current of the down-mixer loads with the ideal sources below.
vqs_p_h   loq_p_h dloq_p_h 0
vqs_n_h   loq_n_h dloq_n_h 0
iup_ip_h  vdd_h xdet_h.mix_ip dc 0
iup_in_h  vdd_h xdet_h.mix_in dc 0
idn_qp_h  xdet_h.mix_qp 0 dc 0
idn_qn_h  xdet_h.mix_qn 0 dc 0
ven_h     en_h   0 {vdd}
vchop_h   chop_h 0 0
vsel_h    sel_h  0 0
xdet_h    vdd_h 0 ib_det_h en_h out_p_h out_n_h loi_p_h loi_n_h dloq_p_h dloq_n_h
+         chop_h sel_h det_p_h det_n_h leak_detector
xcmp_h    vdd_h 0 ib_cmp_h en_h det_p_h det_n_h az_h latch_h cmp_h comparator
cw_ib_deth ib_det_h 0 30f
cw_ib_cmph ib_cmp_h 0 30f
cw_det_ph det_p_h 0 10f
cw_det_nh det_n_h 0 10f
ccmp_h    cmp_h 0 10f

* ------------------------------ probes -------------------------------------
* Tank injection for the transfer at fLO, injection at the down-mixer
* inputs for the baseband transfers, and a resistor whose noise gives kT at
* the corner's temperature.
itank_h   out_n_h out_p_h dc 0 ac 0
icom_h    xdet_h.com_n xdet_h.com_p dc 0 ac 0
rkt_h     kt_h 0 1k

* The comparator's stored nodes float in the compare state, and leakage
* alone sets their DC level. Noiseless 1 Gohm resistors hold them at the
* auto-zero level for .ac and .noise (time constant 0.2 ms against a 50 ns
* compare step).
rhold1p_h xcmp_h.gate1_p xcmp_h.amp1_p 1e9 noisy=0
rhold1n_h xcmp_h.gate1_n xcmp_h.amp1_n 1e9 noisy=0
rhold2p_h xcmp_h.gate2_p xcmp_h.amp2_p 1e9 noisy=0
rhold2n_h xcmp_h.gate2_n xcmp_h.amp2_n 1e9 noisy=0
