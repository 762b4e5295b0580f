* ---------------------------------------------------------------------------
* lo_core.spice  LO input network, quadrature network and limiters
* ---------------------------------------------------------------------------
.include quad_network.spice
.include limiter.spice

* Coils placed outside (circuit/coil.spice, substrate pin to VSS):
*   series match  LO_P to LC_P, LO_N to LC_N      l=LSER
*   3fLO trap     TRAP_P to VSS, TRAP_N to VSS    l=LTRAP
.subckt lo_core VDD VSS IB_LO LO_P LO_N LC_P LC_N TRAP_P TRAP_N
+ LOI_P LOI_N LOQ_P LOQ_N

* ------------------------------ LO match and trap --------------------------
Xcpin_p  LO_P  VSS     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcpin_n  LO_N  VSS     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xctrap_p LC_P  TRAP_P  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xctrap_n LC_N  TRAP_N  sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ------------------------------ AC coupling and bias -----------------------
Xcac_p   LC_P  NIN_P   sky130_fd_pr__cap_mim_m3_1 w=27 l=27
Xcac_n   LC_N  NIN_N   sky130_fd_pr__cap_mim_m3_1 w=27 l=27
Xrbias_p NIN_P VCM VSS sky130_fd_pr__res_high_po  w=1.41 l=8
Xrbias_n NIN_N VCM VSS sky130_fd_pr__res_high_po  w=1.41 l=8

* ------------------------------ V_CM generator -----------------------------
Xrcm_top VDD   VCM VSS sky130_fd_pr__res_high_po  w=1.41 l=9.3
Xrcm_bot VCM   VSS VSS sky130_fd_pr__res_high_po  w=1.41 l=25.8
Xcdec    VCM   VSS     sky130_fd_pr__cap_mim_m3_1 w=32.25 l=32.25

* ------------------------------ quadrature network -------------------------
Xquad NIN_P NIN_N VCM ILIM_P ILIM_N QLIM_P QLIM_N VSS quad_network

* ------------------------------ limiters -----------------------------------
Xlim1_i VDD VSS ILIM_P ILIM_N IMID_P IMID_N IB_LO limiter wpair=16 nfpair=4 ntail=20 lload=3.1
Xlim1_q VDD VSS QLIM_P QLIM_N QMID_P QMID_N IB_LO limiter wpair=16 nfpair=4 ntail=20 lload=3.1
Xlim2_i VDD VSS IMID_P IMID_N LOI_P  LOI_N  IB_LO limiter wpair=16 nfpair=4 ntail=30 lload=3.4
Xlim2_q VDD VSS QMID_P QMID_N LOQ_P  LOQ_N  IB_LO limiter wpair=16 nfpair=4 ntail=30 lload=3.4

* ------------------------------ bias diode ---------------------------------
Xdiode IB_LO IB_LO VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------ wire estimates -----------------------------
Cwire_lc_p  LC_P  VSS 10f
Cwire_lc_n  LC_N  VSS 10f
Cwire_nin_p NIN_P VSS 5f
Cwire_nin_n NIN_N VSS 5f
Cwire_imid_p IMID_P VSS 3f
Cwire_imid_n IMID_N VSS 3f
Cwire_qmid_p QMID_P VSS 3f
Cwire_qmid_n QMID_N VSS 3f
Cwire_loi_p LOI_P VSS 6f
Cwire_loi_n LOI_N VSS 6f
Cwire_loq_p LOQ_P VSS 6f
Cwire_loq_n LOQ_N VSS 6f
.ends lo_core
