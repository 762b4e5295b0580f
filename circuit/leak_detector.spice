* ---------------------------------------------------------------------------
* leak_detector.spice  carrier-leak detector on the tank
* ---------------------------------------------------------------------------

.subckt leak_detector VDD VSS IB EN TAP_P TAP_N LOI_P LOI_N LOQ_P LOQ_N
+ CHOP SEL_Q OUT_P OUT_N

* ------------------------------ control ------------------------------------
xp_en1   en_b      EN        VDD       VDD       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum inverter
xn_en1   en_b      EN        VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter
xp_en2   en        en_b      VDD       VDD       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum inverter
xn_en2   en        en_b      VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter
xp_ch1   chop_b    CHOP      VDD       VDD       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum inverter
xn_ch1   chop_b    CHOP      VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter
xp_ch2   chop      chop_b    VDD       VDD       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum inverter
xn_ch2   chop      chop_b    VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter
xp_sel1  sel_b     SEL_Q     VDD       VDD       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum inverter
xn_sel1  sel_b     SEL_Q     VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter
xp_sel2  sel       sel_b     VDD       VDD       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum inverter
xn_sel2  sel       sel_b     VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter

* ------------------------------ bias ---------------------------------------
* IB is 20 uA from the bias block. EN opens it at the pin and pulls every
* mirror gate to its rail, so the disabled block draws only leakage.
xn_ibsw  IB        en        bias_n    VSS       sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58 ps=8.58   $ 20 mV drop at 20 uA
xn_dio   bias_n    bias_n    VSS       VSS       sky130_fd_pr__nfet_01v8 w=8    l=1    nf=2  ad=1.74  as=1.74  pd=12.9 ps=12.9   $ 2.5 uA/um, gm/ID 18 (gm/ID table, nfet L=1)
xn_off   bias_n    en_b      VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ pull-down only
xn_tail  source    bias_n    VSS       VSS       sky130_fd_pr__nfet_01v8 w=80   l=1    nf=16 ad=12.3  as=12.3  pd=89.8 ps=89.8   $ 200 uA, ten times xn_dio
xn_pref  pbias     bias_n    VSS       VSS       sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1  ad=1.16  as=1.16  pd=8.58 ps=8.58   $ 10 uA into the pfet reference
xp_pdio  pbias     pbias     VDD       VDD       sky130_fd_pr__pfet_01v8 w=1    l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58 ps=2.58   $ 10 uA, same density as the bleeds
xp_poff  pbias     en        VDD       VDD       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ pull-up only

* ------------------------------ input gate bias ----------------------------
* A replica of one input device at a tenth of its current, on 0.3 V of
* poly, sets the gates so that the tail keeps 0.3 V. Disabled, the gates go
* to VDD: the tank swings above VDD, and a gate held low would put more
* than 1.98 V across the tap capacitors.
xp_rep   gate_bias pbias     VDD       VDD       sky130_fd_pr__pfet_01v8 w=1    l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58 ps=2.58   $ 10 uA, as xp_pdio
xn_rep   gate_bias gate_bias rep_s     rep_s     sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 nf=1  ad=0.232 as=0.232 pd=2.18 ps=2.18   $ xm_in_p over ten
xr_rep   rep_s     VSS       VSS                 sky130_fd_pr__res_high_po w=0.69 l=63.3                                       $ 30 kohm, 0.3 V at 10 uA
xn_gsw   gate_bias en        gate_feed VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ carries no DC
xp_gup   gate_feed en        VDD       VDD       sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42   $ carries no DC
xr_gp    gate_feed gate_p    VDD                 sky130_fd_pr__res_high_po w=0.35 l=100.5                                      $ 100 kohm, 0.3 nV/rtHz at the gate at fLO
xr_gn    gate_feed gate_n    VDD                 sky130_fd_pr__res_high_po w=0.35 l=100.5                                      $ 100 kohm

* ------------------------------ tap ----------------------------------------
xc_tap_p gate_p    TAP_P                         sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47                                      $ 40 fF, about 10 fF on the tank in series with the gate
xc_tap_n gate_n    TAP_N                         sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47                                      $ 40 fF

* ------------------------------ transconductor -----------------------------
* The pair sits in its own p-well tied to its source, so that a gate held
* at VDD while the tank swings above it stays within 1.98 V of the bulk.
* The bleeds take 60 % of the pair current, so that the down-mixer loads
* can be large for the current left.
xm_in_p  drain_p   gate_p    source    source    sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2  ad=1.74  as=1.74  pd=12.9 ps=12.9   $ 12.5 uA/um, gm/ID 12 (gm/ID table, nfet L=0.15), small gate for the tap
xm_in_n  drain_n   gate_n    source    source    sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2  ad=1.74  as=1.74  pd=12.9 ps=12.9   $ same as xm_in_p
xp_bl_p  drain_p   pbias     VDD       VDD       sky130_fd_pr__pfet_01v8 w=6    l=0.5  nf=2  ad=1.31  as=1.31  pd=9.87 ps=9.87   $ 60 uA, short and narrow to keep its drain capacitance off the RF node
xp_bl_n  drain_n   pbias     VDD       VDD       sky130_fd_pr__pfet_01v8 w=6    l=0.5  nf=2  ad=1.31  as=1.31  pd=9.87 ps=9.87   $ same as xp_bl_p

* ------------------------------ chopper ------------------------------------
xm_ch1   drain_p   chop_b    com_p     VSS       sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58   $ 0.5 kohm on, carries 40 uA
xm_ch2   drain_n   chop_b    com_n     VSS       sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58   $ same as xm_ch1
xm_ch3   drain_p   chop      com_n     VSS       sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58   $ same as xm_ch1
xm_ch4   drain_n   chop      com_p     VSS       sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58   $ same as xm_ch1

* ------------------------------ down-mixers --------------------------------
* Both quads share the transconductor, and on each input the switch whose
* gate is highest takes the current, a quarter of the LO period each. Each
* LO pin drives two gates.
xm_i1    mix_ip    LOI_P     com_p     VSS       sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 nf=1  ad=0.493 as=0.493 pd=3.98 ps=3.98   $ widest for 5 fF on each LO pin with its route
xm_i2    mix_in    LOI_N     com_p     VSS       sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 nf=1  ad=0.493 as=0.493 pd=3.98 ps=3.98   $ same as xm_i1
xm_i3    mix_in    LOI_P     com_n     VSS       sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 nf=1  ad=0.493 as=0.493 pd=3.98 ps=3.98   $ same as xm_i1
xm_i4    mix_ip    LOI_N     com_n     VSS       sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 nf=1  ad=0.493 as=0.493 pd=3.98 ps=3.98   $ same as xm_i1
xm_q1    mix_qp    LOQ_P     com_p     VSS       sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 nf=1  ad=0.493 as=0.493 pd=3.98 ps=3.98   $ same as xm_i1
xm_q2    mix_qn    LOQ_N     com_p     VSS       sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 nf=1  ad=0.493 as=0.493 pd=3.98 ps=3.98   $ same as xm_i1
xm_q3    mix_qn    LOQ_P     com_n     VSS       sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 nf=1  ad=0.493 as=0.493 pd=3.98 ps=3.98   $ same as xm_i1
xm_q4    mix_qp    LOQ_N     com_n     VSS       sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 nf=1  ad=0.493 as=0.493 pd=3.98 ps=3.98   $ same as xm_i1

* loads and first pole, 6 ns
xr_lip   VDD       mix_ip    VDD                 sky130_fd_pr__res_high_po w=0.69 l=41.8                                       $ 20 kohm, 0.4 V at the 20 uA average
xr_lin   VDD       mix_in    VDD                 sky130_fd_pr__res_high_po w=0.69 l=41.8                                       $ same as xr_lip
xr_lqp   VDD       mix_qp    VDD                 sky130_fd_pr__res_high_po w=0.69 l=41.8                                       $ same as xr_lip
xr_lqn   VDD       mix_qn    VDD                 sky130_fd_pr__res_high_po w=0.69 l=41.8                                       $ same as xr_lip
xc_lip   mix_ip    VDD                           sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2                                      $ 0.3 pF
xc_lin   mix_in    VDD                           sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2                                      $ 0.3 pF
xc_lqp   mix_qp    VDD                           sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2                                      $ 0.3 pF
xc_lqn   mix_qn    VDD                           sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2                                      $ 0.3 pF

* ------------------------------ axis selection and gain --------------------
* The tank and the down-mixer turn the carrier from the LO phases by -8 to
* +34 degrees and 24 to 41 degrees over the corners. Each axis therefore
* adds 0.367 of the other quad's output (20 degrees of rotation), which
* centres the axis angle on the corners: SEL_Q low gives I - 0.367 Q,
* SEL_Q high gives Q + 0.367 I. The tails are steered, not switched off,
* so the block's current does not change with SEL_Q.
xn_t2m   tail_m    bias_n    VSS       VSS       sky130_fd_pr__nfet_01v8 w=12   l=1    nf=2  ad=2.61  as=2.61  pd=18.9 ps=18.9   $ 30 uA, 1.5 times xn_dio
xn_t2r   tail_r    bias_n    VSS       VSS       sky130_fd_pr__nfet_01v8 w=4.4  l=1    nf=1  ad=1.28  as=1.28  pd=9.38 ps=9.38   $ 11 uA, 0.367 of xn_t2m
xn_sa    tail_a    sel_b     tail_m    VSS       sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58 ps=2.58   $ steering, a few mV at 30 uA
xn_sc    tail_c    sel       tail_m    VSS       sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58 ps=2.58   $ steering
xn_sb    tail_b    sel_b     tail_r    VSS       sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58 ps=2.58   $ steering
xn_sd    tail_d    sel       tail_r    VSS       sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58 ps=2.58   $ steering

xm_a1    OUT_N     mix_ip    tail_a    VSS       sky130_fd_pr__nfet_01v8 w=8    l=0.5  nf=2  ad=1.74  as=1.74  pd=12.9 ps=12.9   $ 1.9 uA/um, gm/ID 20 (gm/ID table, nfet L=0.5)
xm_a2    OUT_P     mix_in    tail_a    VSS       sky130_fd_pr__nfet_01v8 w=8    l=0.5  nf=2  ad=1.74  as=1.74  pd=12.9 ps=12.9   $ same as xm_a1
xm_b1    OUT_N     mix_qn    tail_b    VSS       sky130_fd_pr__nfet_01v8 w=2.94 l=0.5  nf=1  ad=0.853 as=0.853 pd=6.46 ps=6.46   $ 0.367 of xm_a1 at the same density
xm_b2    OUT_P     mix_qp    tail_b    VSS       sky130_fd_pr__nfet_01v8 w=2.94 l=0.5  nf=1  ad=0.853 as=0.853 pd=6.46 ps=6.46   $ same as xm_b1
xm_c1    OUT_N     mix_qp    tail_c    VSS       sky130_fd_pr__nfet_01v8 w=8    l=0.5  nf=2  ad=1.74  as=1.74  pd=12.9 ps=12.9   $ same as xm_a1
xm_c2    OUT_P     mix_qn    tail_c    VSS       sky130_fd_pr__nfet_01v8 w=8    l=0.5  nf=2  ad=1.74  as=1.74  pd=12.9 ps=12.9   $ same as xm_a1
xm_d1    OUT_N     mix_ip    tail_d    VSS       sky130_fd_pr__nfet_01v8 w=2.94 l=0.5  nf=1  ad=0.853 as=0.853 pd=6.46 ps=6.46   $ same as xm_b1
xm_d2    OUT_P     mix_in    tail_d    VSS       sky130_fd_pr__nfet_01v8 w=2.94 l=0.5  nf=1  ad=0.853 as=0.853 pd=6.46 ps=6.46   $ same as xm_b1

* loads and second pole, 9 ns with the comparator input
xr_xp    VDD       OUT_P     VDD                 sky130_fd_pr__res_high_po w=0.69 l=43.5                                       $ 21 kohm, 0.42 V at 20 uA
xr_xn    VDD       OUT_N     VDD                 sky130_fd_pr__res_high_po w=0.69 l=43.5                                       $ same as xr_xp
xc_xp    OUT_P     VDD                           sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2                                      $ 0.25 pF
xc_xn    OUT_N     VDD                           sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2                                      $ 0.25 pF

* ------------------------------ wells --------------------------------------
* p-wells of the pair and of its replica in one deep n-well at VDD, and the
* n-well under the poly bodies at VDD. Areas are layout estimates, and the
* p-well junctions are capacitors at the tt bias, as in mixer.spice.
cjw_in   source    VDD       25f                                                                                               $ pair well, 100 um2 and 40 um at 1.5 V reverse
cjw_rep  rep_s     VDD       5f                                                                                                $ replica well, 15 um2
xddn     VSS       VDD       sky130_fd_pr__model__parasitic__diode_ps2dn area=200 perim=60                                     $ deep n-well to substrate
xdnw     VSS       VDD       sky130_fd_pr__model__parasitic__diode_pd2nw area=400 perim=200                                    $ n-well under the poly bodies

* ------------------------------ wire estimates -----------------------------
cw_gp    gate_p    VSS       2f                                                                                                $ 20 um
cw_gn    gate_n    VSS       2f                                                                                                $ 20 um
cw_loip  LOI_P     VSS       1.5f                                                                                              $ 15 um from the mixer's LO route
cw_loin  LOI_N     VSS       1.5f                                                                                              $ 15 um
cw_loqp  LOQ_P     VSS       1.5f                                                                                              $ 15 um
cw_loqn  LOQ_N     VSS       1.5f                                                                                              $ 15 um
cw_dp    drain_p   VSS       3f                                                                                                $ 30 um
cw_dn    drain_n   VSS       3f                                                                                                $ 30 um
cw_cp    com_p     VSS       3f                                                                                                $ 30 um
cw_cn    com_n     VSS       3f                                                                                                $ 30 um
cw_mip   mix_ip    VSS       4f                                                                                                $ 40 um
cw_min   mix_in    VSS       4f                                                                                                $ 40 um
cw_mqp   mix_qp    VSS       4f                                                                                                $ 40 um
cw_mqn   mix_qn    VSS       4f                                                                                                $ 40 um
cw_op    OUT_P     VSS       5f                                                                                                $ 50 um
cw_on    OUT_N     VSS       5f                                                                                                $ 50 um

.ends leak_detector
