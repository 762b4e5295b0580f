* ---------------------------------------------------------------------------
* quad_network.spice  RC-CR quadrature network from unit devices
* ---------------------------------------------------------------------------

* Every R is two 1 kohm units in parallel and every C two 65.2 fF units in
* parallel, so RC = 500 ohm x 130.4 fF = 65.2 ps. The common-centroid array
* holds all eight units of each kind. Equal limiter loads on LP and HP leave
* the 90 degrees and the tt amplitude balance untouched.
* A MIM's first terminal is its top plate. Every unit has its bottom plate,
* and so its plate-to-substrate capacitance, on the driven input or on VCM,
* never on a limiter input.
.subckt quad_network IN_P IN_N VCM LP_P LP_N HP_P HP_N VSS
+ lunit=3.13 cunit=5.56

* ------------------------------ low-pass (I) -------------------------------
Xr_lp_p1 IN_P LP_P VSS sky130_fd_pr__res_high_po w=1.41 l={lunit}
Xr_lp_p2 IN_P LP_P VSS sky130_fd_pr__res_high_po w=1.41 l={lunit}
Xc_lp_p1 LP_P VCM      sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
Xc_lp_p2 LP_P VCM      sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
Xr_lp_n1 IN_N LP_N VSS sky130_fd_pr__res_high_po w=1.41 l={lunit}
Xr_lp_n2 IN_N LP_N VSS sky130_fd_pr__res_high_po w=1.41 l={lunit}
Xc_lp_n1 LP_N VCM      sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
Xc_lp_n2 LP_N VCM      sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}

* ------------------------------ high-pass (Q) ------------------------------
Xc_hp_p1 HP_P IN_P     sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
Xc_hp_p2 HP_P IN_P     sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
Xr_hp_p1 HP_P VCM  VSS sky130_fd_pr__res_high_po w=1.41 l={lunit}
Xr_hp_p2 HP_P VCM  VSS sky130_fd_pr__res_high_po w=1.41 l={lunit}
Xc_hp_n1 HP_N IN_N     sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
Xc_hp_n2 HP_N IN_N     sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
Xr_hp_n1 HP_N VCM  VSS sky130_fd_pr__res_high_po w=1.41 l={lunit}
Xr_hp_n2 HP_N VCM  VSS sky130_fd_pr__res_high_po w=1.41 l={lunit}

.ends quad_network
