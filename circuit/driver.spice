* ---------------------------------------------------------------------------
* driver.spice  cascode driver with output L-match capacitors
* ---------------------------------------------------------------------------

.subckt driver VDD VSS IB IN_P IN_N D_P D_N RF_P RF_N

* ------------------------------- bias -------------------------------------

* The 50 uA diode sits under a resistor, so the IB pin is one diode drop
* plus 0.31 V (1.1 V at tt). That pin biases the input gates, which holds
* the tail node near 0.26 V at every corner because the two drops track.
XMD   NBIAS NBIAS VSS   VSS   sky130_fd_pr__nfet_01v8 w=6   l=0.5  nf=1  ad=1.74 as=1.74 pd=12.6 ps=12.6   $ gm/ID table, nfet L=0.5: 8.3 uA/um, gm/ID 10
XRB0  IB    NBIAS VSS         sky130_fd_pr__res_high_po w=1.41 l=26.1                                      $ 6.2 kohm, 0.31 V above the diode
XMT   TAIL  NBIAS VSS   VSS   sky130_fd_pr__nfet_01v8 w=1024 l=0.5 nf=64 ad=154  as=154  pd=1088 ps=1088   $ 8 mA, 171 times XMD for the low drain voltage

* ------------------------------ input coupling ------------------------------

XCIP  IN_P  G_P           sky130_fd_pr__cap_mim_m3_1 w=27 l=27                                             $ 1.5 pF, about 10 times the gate
XCIN  IN_N  G_N           sky130_fd_pr__cap_mim_m3_1 w=27 l=27                                             $ 1.5 pF
XRGP  IB    G_P   VSS         sky130_fd_pr__res_high_po w=1.41 l=9.36                                      $ 2.4 kohm, 3.6 ns with XCIP
XRGN  IB    G_N   VSS         sky130_fd_pr__res_high_po w=1.41 l=9.36                                      $ 2.4 kohm

* ----------------------------- cascode pair -------------------------------

XM1   S_P   G_P   TAIL  VSS   sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=16 ad=29   as=29   pd=208  ps=208    $ gm/ID table, nfet L=0.15: 4 mA at gm/ID 10
XM2   S_N   G_N   TAIL  VSS   sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=16 ad=29   as=29   pd=208  ps=208    $ same as XM1

* Cascode gates go straight to VDD. The drains swing about 0.6 V above VDD,
* and a gate at VDD keeps the drain-gate voltage at that swing. Bulk is tied
* to source (deep n-well), since a drain at 2.5 V against VSS would break
* the 1.98 V limit at ff_hot.
XM3   D_P   VDD   S_P   S_P   sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=16 ad=29   as=29   pd=208  ps=208    $ same size as XM1
XM4   D_N   VDD   S_N   S_N   sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=16 ad=29   as=29   pd=208  ps=208    $ same size as XM1

* ------------------------------ output match ------------------------------

* With the top-level 7 nH shunt coils the match turns the 50 ohm loads into
* about 830 ohm differential, and the coil loss brings the drains down to
* about 570 ohm. That keeps the drain current swing near 0.57 of the
* half-tail at 0.45 V peak out. The series capacitor is split in two so
* that neither half sees VDD plus the drain and load swings. A divider holds
* the midpoint at VDD/2, and the upper resistor body goes to VDD.
XCS1P D_P   M_P           sky130_fd_pr__cap_mim_m3_1 w=21.9 l=21.9                                         $ 0.99 pF, half of the 0.49 pF series arm
XCS2P M_P   RF_P          sky130_fd_pr__cap_mim_m3_1 w=21.9 l=21.9                                         $ 0.99 pF
XCS1N D_N   M_N           sky130_fd_pr__cap_mim_m3_1 w=21.9 l=21.9                                         $ 0.99 pF
XCS2N M_N   RF_N          sky130_fd_pr__cap_mim_m3_1 w=21.9 l=21.9                                         $ 0.99 pF
XRUP  VDD   M_P   VDD         sky130_fd_pr__res_high_po w=1.41 l=11.1                                      $ 2.8 kohm, 3.7 ns at the midpoint
XRDP  M_P   VSS   VSS         sky130_fd_pr__res_high_po w=1.41 l=11.1                                      $ 2.8 kohm
XRUN  VDD   M_N   VDD         sky130_fd_pr__res_high_po w=1.41 l=11.1                                      $ 2.8 kohm
XRDN  M_N   VSS   VSS         sky130_fd_pr__res_high_po w=1.41 l=11.1                                      $ 2.8 kohm

* ----------------------------- wire estimates ------------------------------

CWGP  G_P   VSS 5f      $ wire estimate, 50 um
CWGN  G_N   VSS 5f      $ wire estimate, 50 um
CWTL  TAIL  VSS 5f      $ wire estimate, 50 um
CWDP  D_P   VSS 10f     $ wire estimate, 100 um
CWDN  D_N   VSS 10f     $ wire estimate, 100 um
CWRP  RF_P  VSS 10f     $ wire estimate, 100 um
CWRN  RF_N  VSS 10f     $ wire estimate, 100 um
CWMP  M_P   VSS 2f      $ wire estimate, 20 um
CWMN  M_N   VSS 2f      $ wire estimate, 20 um

.ends driver
