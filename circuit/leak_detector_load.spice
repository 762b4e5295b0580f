* ---------------------------------------------------------------------------
* leak_detector_load.spice  the idle detector's load on the tank and LO
* ---------------------------------------------------------------------------

* What the tank and the LO ports see of leak_detector while EN is low: the
* tap MIMs into the input pair's gates, held at VDD through the gate
* resistors, and the down-mixer switches, whose drains and sources rest at
* VDD through their idle loads.
.subckt leak_detector_load VDD VSS TAP_P TAP_N LOI_P LOI_N LOQ_P LOQ_N
xr_gp    VDD      gate_p   VDD             sky130_fd_pr__res_high_po w=0.35 l=100.5
xr_gn    VDD      gate_n   VDD             sky130_fd_pr__res_high_po w=0.35 l=100.5
xc_tap_p gate_p   TAP_P                    sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xc_tap_n gate_n   TAP_N                    sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xm_in_p  VDD      gate_p   VDD     VDD     sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2  ad=1.74  as=1.74  pd=12.9 ps=12.9
xm_in_n  VDD      gate_n   VDD     VDD     sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2  ad=1.74  as=1.74  pd=12.9 ps=12.9
xm_i1    VDD      LOI_P    VDD     VSS     sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 nf=1  ad=0.493 as=0.493 pd=3.98 ps=3.98
xm_i2    VDD      LOI_N    VDD     VSS     sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 nf=1  ad=0.493 as=0.493 pd=3.98 ps=3.98
xm_i3    VDD      LOI_P    VDD     VSS     sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 nf=1  ad=0.493 as=0.493 pd=3.98 ps=3.98
xm_i4    VDD      LOI_N    VDD     VSS     sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 nf=1  ad=0.493 as=0.493 pd=3.98 ps=3.98
xm_q1    VDD      LOQ_P    VDD     VSS     sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 nf=1  ad=0.493 as=0.493 pd=3.98 ps=3.98
xm_q2    VDD      LOQ_N    VDD     VSS     sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 nf=1  ad=0.493 as=0.493 pd=3.98 ps=3.98
xm_q3    VDD      LOQ_P    VDD     VSS     sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 nf=1  ad=0.493 as=0.493 pd=3.98 ps=3.98
xm_q4    VDD      LOQ_N    VDD     VSS     sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 nf=1  ad=0.493 as=0.493 pd=3.98 ps=3.98
cw_gp    gate_p   VSS      2f
cw_gn    gate_n   VSS      2f
cw_loip  LOI_P    VSS      1.5f
cw_loin  LOI_N    VSS      1.5f
cw_loqp  LOQ_P    VSS      1.5f
cw_loqn  LOQ_N    VSS      1.5f
.ends leak_detector_load
