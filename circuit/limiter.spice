* ---------------------------------------------------------------------------
* limiter.spice  one CML limiter stage
* ---------------------------------------------------------------------------

* OUT_P follows IN_P. BIAS is the gate of the 50 uA diode in lo_core (nfet
* W=2 L=0.3), and the tail is ntail copies of it.
.subckt limiter VDD VSS IN_P IN_N OUT_P OUT_N BIAS
+ wpair=16 nfpair=4 ntail=21 lload=4.5

* ------------------------------ loads --------------------------------------
* res_high_po w=2.85 is about 115 ohm of heads plus 114 ohm per um of body.
Xload_p VDD OUT_P VSS sky130_fd_pr__res_high_po w=2.85 l={lload}
Xload_n VDD OUT_N VSS sky130_fd_pr__res_high_po w=2.85 l={lload}

* ------------------------------ pair ---------------------------------------
Xpair_p OUT_N IN_P TAIL VSS sky130_fd_pr__nfet_01v8 w={wpair} l=0.15 nf={nfpair}
+ ad={0.29*wpair*(nfpair+1)/(2*nfpair)} as={0.29*wpair*(nfpair+1)/(2*nfpair)}
+ pd={(nfpair+1)*(wpair/nfpair+0.29)} ps={(nfpair+1)*(wpair/nfpair+0.29)}
Xpair_n OUT_P IN_N TAIL VSS sky130_fd_pr__nfet_01v8 w={wpair} l=0.15 nf={nfpair}
+ ad={0.29*wpair*(nfpair+1)/(2*nfpair)} as={0.29*wpair*(nfpair+1)/(2*nfpair)}
+ pd={(nfpair+1)*(wpair/nfpair+0.29)} ps={(nfpair+1)*(wpair/nfpair+0.29)}

* ------------------------------ tail ---------------------------------------
* Fingers are kept narrow (2 um units) so the tail node stays small. The pair
* charges that node at 2fLO, and the charging current turns the I/Q input
* amplitude difference into phase error.
Xtail TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 w={2*ntail} l=0.3 nf={ntail}
+ ad={0.29*(ntail+1)} as={0.29*(ntail+1)}
+ pd={(ntail+1)*2.29} ps={(ntail+1)*2.29}

* ------------------------------ wire estimates (0.1 fF/um) -----------------
Cwire_tail TAIL  VSS 2f
Cwire_p    OUT_P VSS 3f
Cwire_n    OUT_N VSS 3f
.ends limiter
