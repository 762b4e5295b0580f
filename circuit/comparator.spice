* ---------------------------------------------------------------------------
* comparator.spice  auto-zeroed comparator of the leak detector
* ---------------------------------------------------------------------------

.subckt comparator VDD VSS IB EN IN_P IN_N AZ LATCH CMP

* ------------------------------ control ------------------------------------
xp_en1   en_b     EN       VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26         $ minimum inverter
xn_en1   en_b     EN       VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum inverter
xp_en2   en       en_b     VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26         $ minimum inverter
xn_en2   en       en_b     VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum inverter
xp_az1   az_b     AZ       VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26         $ minimum inverter
xn_az1   az_b     AZ       VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum inverter
xp_la1   latch_b  LATCH    VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26         $ minimum inverter
xn_la1   latch_b  LATCH    VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum inverter
xp_la2   latch_t  latch_b  VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26         $ minimum inverter
xn_la2   latch_t  latch_b  VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum inverter
xp_la3   clk_b    latch_t  VDD     VDD     sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94         $ drives the latch tail and resets
xn_la3   clk_b    latch_t  VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26         $ drives the latch tail and resets

* ------------------------------ bias ---------------------------------------
* IB is 5 uA from the bias block. EN opens it at the pin, which leaves the
* preamplifier without current and the latch without static current.
xn_ibsw  IB       en       bias_n  VSS     sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58 ps=2.58         $ 5 uA, opens IB when disabled
xn_dio   bias_n   bias_n   VSS     VSS     sky130_fd_pr__nfet_01v8 w=2    l=1    nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58         $ 2.5 uA/um, gm/ID 18 (gm/ID table, nfet L=1)
xn_off   bias_n   en_b     VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ pull-down only

* ------------------------------ preamplifier, stage 1 ----------------------
* Two auto-zeroed common-source stages. While tracking, each pfet is
* diode-connected and its input capacitor stores the input less the stage
* offset, so the latch sees the change of the input since AZ fell, times
* about 1600.
xc_in_p  gate1_p  IN_P                     sky130_fd_pr__cap_mim_m3_1 w=10   l=10                                                $ 0.2 pF, kT/C of 0.14 mV per side against the detector gain of 30
xc_in_n  gate1_n  IN_N                     sky130_fd_pr__cap_mim_m3_1 w=10   l=10                                                $ same as xc_in_p
xp_a1p   amp1_p   gate1_p  VDD     VDD     sky130_fd_pr__pfet_01v8 w=2    l=0.5  nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58         $ 5 uA, gain about 40 against its sink
xp_a1n   amp1_n   gate1_n  VDD     VDD     sky130_fd_pr__pfet_01v8 w=2    l=0.5  nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58         $ same as xp_a1p
xn_s1p   amp1_p   bias_n   VSS     VSS     sky130_fd_pr__nfet_01v8 w=2    l=1    nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58         $ 5 uA sink, mirror of xn_dio
xn_s1n   amp1_n   bias_n   VSS     VSS     sky130_fd_pr__nfet_01v8 w=2    l=1    nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58         $ same as xn_s1p
xn_z1p   gate1_p  track    amp1_p  VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum switch, 0.2 fC of injection on 0.2 pF
xn_z1n   gate1_n  track    amp1_n  VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ same as xn_z1p

* ------------------------------ preamplifier, stage 2 ----------------------
xc_c2p   gate2_p  amp1_p                   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07                                              $ 0.1 pF, ten times the stage-2 gate
xc_c2n   gate2_n  amp1_n                   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07                                              $ same as xc_c2p
xp_a2p   amp2_p   gate2_p  VDD     VDD     sky130_fd_pr__pfet_01v8 w=2    l=0.5  nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58         $ same as xp_a1p
xp_a2n   amp2_n   gate2_n  VDD     VDD     sky130_fd_pr__pfet_01v8 w=2    l=0.5  nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58         $ same as xp_a1p
xn_s2p   amp2_p   bias_n   VSS     VSS     sky130_fd_pr__nfet_01v8 w=2    l=1    nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58         $ same as xn_s1p
xn_s2n   amp2_n   bias_n   VSS     VSS     sky130_fd_pr__nfet_01v8 w=2    l=1    nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58         $ same as xn_s1p
xn_z2p   gate2_p  track    amp2_p  VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ same as xn_z1p
xn_z2n   gate2_n  track    amp2_n  VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ same as xn_z1p

* ------------------------------ latch --------------------------------------
* Regenerates on the rising edge of LATCH. dec_p goes high when IN_P - IN_N
* has risen since AZ fell.
xp_lt    lat_s    clk_b    VDD     VDD     sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58         $ latch tail
xp_li1   lat_dm   amp2_p   lat_s   VDD     sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58         $ pfet inputs, since the preamplifier rests 0.6 to 1.1 V below VDD
xp_li2   lat_dp   amp2_n   lat_s   VDD     sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58         $ same as xp_li1
xp_lx1   dec_n    dec_p    lat_dm  VDD     sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58 ps=2.58         $ regeneration
xp_lx2   dec_p    dec_n    lat_dp  VDD     sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58 ps=2.58         $ regeneration
xn_lx1   dec_n    dec_p    VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58         $ regeneration
xn_lx2   dec_p    dec_n    VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58         $ regeneration
xn_lr1   dec_n    clk_b    VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ reset
xn_lr2   dec_p    clk_b    VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ reset
xn_lr3   lat_dm   clk_b    VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ reset
xn_lr4   lat_dp   clk_b    VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ reset

* ------------------------------ hold ---------------------------------------
* CMP holds the last decision while the latch is reset with LATCH low.
xp_q1    hold_n1  dec_n    VDD     VDD     sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94         $ NOR set-reset latch
xp_q2    hold     hold_b   hold_n1 VDD     sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94         $ NOR set-reset latch
xn_q1    hold     dec_n    VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ NOR set-reset latch
xn_q2    hold     hold_b   VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ NOR set-reset latch
xp_q3    hold_n2  dec_p    VDD     VDD     sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94         $ NOR set-reset latch
xp_q4    hold_b   hold     hold_n2 VDD     sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94         $ NOR set-reset latch
xn_q3    hold_b   dec_p    VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ NOR set-reset latch
xn_q4    hold_b   hold     VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ NOR set-reset latch
xp_o1    cmp_b    hold     VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26         $ minimum inverter
xn_o1    cmp_b    hold     VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum inverter
xp_o2    CMP      cmp_b    VDD     VDD     sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58         $ drives the logic input and its route
xn_o2    CMP      cmp_b    VSS     VSS     sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58 ps=2.58         $ drives the logic input and its route

* ------------------------------ tracking ---------------------------------
* The preamplifier tracks its input from the end of each decision until AZ
* falls, not only while AZ is high. Its input capacitors then draw their
* charge from the detector during apply and auto-zero, and that kick has
* four clocks to decay before the sample is stored.
xp_t1    trk      latch_b  VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum NAND
xp_t2    trk      trk_b    VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum NAND
xn_t1    trk      latch_b  trk_m   VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum NAND
xn_t2    trk_m    trk_b    VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum NAND
xp_t3    trk_b    az_b     VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum NAND
xp_t4    trk_b    trk      VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum NAND
xn_t3    trk_b    az_b     trk_n   VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum NAND
xn_t4    trk_n    trk      VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum NAND
xp_t5    after_b  trk      VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum NAND
xp_t6    after_b  latch_b  VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum NAND
xn_t5    after_b  trk      after_m VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum NAND
xn_t6    after_m  latch_b  VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum NAND
xp_t7    track    az_b     VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26         $ drives four switch gates
xp_t8    track    after_b  VDD     VDD     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26         $ drives four switch gates
xn_t7    track    az_b     track_m VSS     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26         $ drives four switch gates
xn_t8    track_m  after_b  VSS     VSS     sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26         $ drives four switch gates

* ------------------------------ wire estimates -----------------------------
cw_g1p   gate1_p  VSS      2f                                                                                                    $ 20 um
cw_g1n   gate1_n  VSS      2f                                                                                                    $ 20 um
cw_a1p   amp1_p   VSS      2f                                                                                                    $ 20 um
cw_a1n   amp1_n   VSS      2f                                                                                                    $ 20 um
cw_a2p   amp2_p   VSS      2f                                                                                                    $ 20 um
cw_a2n   amp2_n   VSS      2f                                                                                                    $ 20 um
cw_cmp   CMP      VSS      5f                                                                                                    $ 50 um to the cell edge

.ends comparator
