* ---------------------------------------------------------------------------
* driver.spice  cascode driver with output L-match capacitors
* ---------------------------------------------------------------------------

.subckt driver VDD VSS IB IN_P IN_N D_P D_N RF_P RF_N

* ------------------------------- bias -------------------------------------

* The 50 uA diode sits under a resistor, so the IB pin is one diode drop
* plus 0.53 V (1.3 V at tt). That pin biases the input gates and holds the
* tail drain at 0.23 V at ss_cold and 0.32 V at tt, 0.1 V or more above its
* saturation voltage at every corner.
XMD   NBIAS NBIAS VSS   VSS   sky130_fd_pr__nfet_01v8 w=6    l=0.5  nf=1   ad=1.74 as=1.74 pd=12.6 ps=12.6   $ gm/ID table, nfet L=0.5: 8.3 uA/um, gm/ID 10
XRB0  IB    NBIAS VSS         sky130_fd_pr__res_high_po w=1.41 l=44                                        $ 10.5 kohm, 0.53 V above the diode
XMT   TAIL  NBIAS VSS   VSS   sky130_fd_pr__nfet_01v8 w=1792 l=0.5  nf=112 ad=269  as=269  pd=1904 ps=1904   $ 14 mA, 299 times XMD for the low drain voltage

* ------------------------------ input coupling ------------------------------

XCIP  IN_P  G_P           sky130_fd_pr__cap_mim_m3_1 w=27 l=27                                             $ 1.5 pF, about 10 times the gate
XCIN  IN_N  G_N           sky130_fd_pr__cap_mim_m3_1 w=27 l=27                                             $ 1.5 pF
XRGP  IB    G_P   VSS         sky130_fd_pr__res_high_po w=1.41 l=9.36                                      $ 2.4 kohm, 3.6 ns with XCIP
XRGN  IB    G_N   VSS         sky130_fd_pr__res_high_po w=1.41 l=9.36                                      $ 2.4 kohm

* ----------------------------- cascode pair -------------------------------

* The pair runs in strong inversion (gm/ID 6.3 at tt, 4.6 to 10 over the
* corners). The drain swing share is gm/ID times the gate swing, so this
* holds it under 0.6 where the constant-gm current is lowest (cold,
* resistors high). Near velocity saturation the gm follows the tail current,
* and with it the poly sheet, only weakly.
XM1   S_P   G_P   TAIL  VSS   sky130_fd_pr__nfet_01v8 w=128  l=0.15 nf=8   ad=19.2 as=19.2 pd=136  ps=136    $ gm/ID table, nfet L=0.15: 55 uA/um at gm/ID 6.3
XM2   S_N   G_N   TAIL  VSS   sky130_fd_pr__nfet_01v8 w=128  l=0.15 nf=8   ad=19.2 as=19.2 pd=136  ps=136    $ same as XM1

* Cascode gates go straight to VDD. The drains swing about 0.7 V above VDD,
* and a gate at VDD keeps the drain-gate voltage at that swing. Bulk is tied
* to source (deep n-well), since a drain at 2.9 V against VSS would break
* the 1.98 V limit. The cascodes stay wider than the pair to keep their
* gate-source drop, and so the pair's drain voltage, at 1.62 V.
XM3   D_P   VDD   S_P   S_P   sky130_fd_pr__nfet_01v8 w=192  l=0.15 nf=16  ad=29   as=29   pd=208  ps=208    $ first-cut size, same drain capacitance for the match
XM4   D_N   VDD   S_N   S_N   sky130_fd_pr__nfet_01v8 w=192  l=0.15 nf=16  ad=29   as=29   pd=208  ps=208    $ same as XM3

* ------------------------------ output match ------------------------------

* With the top-level 7 nH shunt coils the match turns the 50 ohm loads into
* about 830 ohm differential, and the coil loss brings the drains down to
* about 570 ohm, so 0.5 V peak out takes a drain current swing of about
* 0.37 of the half-tail at tt. The series capacitor is split in two so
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

* ------------------------------ well junctions -----------------------------

* Each cascode sits in its own p-well inside one deep n-well at VDD, and the
* upper divider bodies share an n-well at VDD. Areas are layout estimates.
* The p-well junctions are capacitors at the tt bias for the reason given in
* mixer.spice (the kit's pw2dn card stalls the transient on a signal node).
CJWP  S_P   VDD 73f                                                                  $ XM3 well, 195 um2 and 56 um at 0.8 V reverse
CJWN  S_N   VDD 73f                                                                  $ XM4 well
XDDN  VSS   VDD           sky130_fd_pr__model__parasitic__diode_ps2dn area=630 perim=106   $ deep n-well to substrate
XDNW  VSS   VDD           sky130_fd_pr__model__parasitic__diode_pd2nw area=112 perim=46    $ n-well under XRUP and XRUN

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
