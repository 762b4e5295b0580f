* ---------------------------------------------------------------------------
* lo_core.spice  LO input network, quadrature network and limiters
* ---------------------------------------------------------------------------
.include quad_network.spice
.include limiter.spice

* The coils stay outside (circuit/coil.spice, substrate pin to VSS):
*   series match  LO_P to LC_P and LO_N to LC_N      l=7n
*   3fLO trap     TRAP_P to VSS and TRAP_N to VSS    l=1.16n
.subckt lo_core VDD VSS IB_LO LO_P LO_N LC_P LC_N TRAP_P TRAP_N
+ LOI_P LOI_N LOQ_P LOQ_N

* ------------------------------ LO match and trap --------------------------
* Pi low-pass: 0.98 pF at the pin, the 7 nH series coil, then the trap, whose
* 0.40 pF with 1.16 nH is the shunt capacitor at fLO and a short at 3fLO.
Xcpin_p  LO_P  VSS     sky130_fd_pr__cap_mim_m3_1 w=22 l=22   ; 0.98 pF, centres the match on 2.44 GHz
Xcpin_n  LO_N  VSS     sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xctrap_p LC_P  TRAP_P  sky130_fd_pr__cap_mim_m3_1 w=14 l=14   ; 0.40 pF, notch at 7.3 GHz
Xctrap_n LC_N  TRAP_N  sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ------------------------------ AC coupling and bias -----------------------
Xcac_p   LC_P  NIN_P   sky130_fd_pr__cap_mim_m3_1 w=27 l=27   ; 1.47 pF x 2.1 kohm = 3.1 ns
Xcac_n   LC_N  NIN_N   sky130_fd_pr__cap_mim_m3_1 w=27 l=27
Xrbias_p NIN_P VCM VSS sky130_fd_pr__res_high_po  w=1.41 l=8  ; 2.1 kohm, 4x the network input
Xrbias_n NIN_N VCM VSS sky130_fd_pr__res_high_po  w=1.41 l=8

* ------------------------------ V_CM generator -----------------------------
* V_CM = 0.76 VDD from a 1.75 kohm source. This holds the stage-1 tail at
* 0.28 V or more at ss_cold and the network input peak at 1.93 V or less at
* ff_hot.
Xrcm_top VDD   VCM VSS sky130_fd_pr__res_high_po  w=1.41 l=8.76   ; 2.30 kohm
Xrcm_bot VCM   VSS VSS sky130_fd_pr__res_high_po  w=1.41 l=30.4   ; 7.29 kohm, 0.19 mA in the divider
Xcdec    VCM   VSS     sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25 ; 2.09 pF, 3.7 ns with the divider

* ------------------------------ quadrature network -------------------------
Xquad NIN_P NIN_N VCM ILIM_P ILIM_N QLIM_P QLIM_N VSS quad_network

* ------------------------------ limiters -----------------------------------
* The tails sit at a lower Vds than the diode, so 21 and 40 units give 0.98
* and 1.87 mA rather than 1.05 and 2.0 mA.
* Stage 1: 31 uA/um at balance, gm/ID 9 and fT 58 GHz (gm/ID table, nfet
* L=0.15). 656 ohm loads give 0.64 V of full swing to drive stage 2 hard.
* Stage 2: 47 uA/um, gm/ID 7.3 and fT 68 GHz (gm/ID table, nfet L=0.15).
* 531 ohm loads give 1.0 V of full swing. The mixer port is bandwidth
* limited, and this keeps 0.67 V pk diff at ss_cold and ff_rhigh_cold_lv
* with 10 fF of routing added on every stage-1 and stage-2 output.
* Bleeds: two units on each stage-1 output and one on each stage-2 output
* hold the high levels 65 and 27 mV below VDD at tt. No gate or junction
* then exceeds 1.961 V, the worst being stage 2 at ff_cold_hv and stage 1
* at ss_cold_hv.
Xlim1_i VDD VSS ILIM_P ILIM_N IMID_P IMID_N IB_LO limiter wpair=16 nfpair=4 ntail=21 lload=4.5 nbleed=2
Xlim1_q VDD VSS QLIM_P QLIM_N QMID_P QMID_N IB_LO limiter wpair=16 nfpair=4 ntail=21 lload=4.5 nbleed=2
Xlim2_i VDD VSS IMID_P IMID_N LOI_P  LOI_N  IB_LO limiter wpair=20 nfpair=5 ntail=40 lload=3.4 nbleed=1
Xlim2_q VDD VSS QMID_P QMID_N LOQ_P  LOQ_N  IB_LO limiter wpair=20 nfpair=5 ntail=40 lload=3.4 nbleed=1

* ------------------------------ stage-2 neutralization ---------------------
* Each stage-2 input also reaches its own-side output through 12.5 fF. This
* cancels the pair's Cgd and halves the stage-2 AM-to-PM at ff_hot.
Xcnx_ip  IMID_P LOI_P  sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35  ; 12.5 fF, scaled with the pair width
Xcnx_in  IMID_N LOI_N  sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
Xcnx_qp  QMID_P LOQ_P  sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
Xcnx_qn  QMID_N LOQ_N  sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35

* ------------------------------ bias diode ---------------------------------
Xdiode IB_LO IB_LO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1   ; tail unit, 25 uA/um, gm/ID 7.7 (gm/ID table, nfet L=0.3)
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lo_core
