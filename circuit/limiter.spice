* ---------------------------------------------------------------------------
* limiter.spice  one CML limiter stage
* ---------------------------------------------------------------------------

* OUT_P follows IN_P. BIAS is the gate of the IB_LO diode in lo_core, whose
* unit is nfet W=3 L=0.3, so the tail carries ntail times 50 uA.
.subckt limiter VDD VSS IN_P IN_N OUT_P OUT_N BIAS
+ wpair=16 nfpair=4 ntail=20 lload=3.1 ctail=1e-18 wunit=3 ltail=0.3

* ------------------------------ loads --------------------------------------
* res_high_po w=2.85: about 115 ohm of head plus 114 ohm per um of body
Xload_p VDD OUT_P VSS sky130_fd_pr__res_high_po w=2.85 l={lload}
Xload_n VDD OUT_N VSS sky130_fd_pr__res_high_po w=2.85 l={lload}

* ------------------------------ pair ---------------------------------------
Xpair_p OUT_N IN_P TAIL VSS sky130_fd_pr__nfet_01v8 w={wpair} l=0.15 nf={nfpair}
+ ad={0.29*wpair*(nfpair+1)/(2*nfpair)} as={0.29*wpair*(nfpair+1)/(2*nfpair)}
+ pd={(nfpair+1)*(wpair/nfpair+0.29)} ps={(nfpair+1)*(wpair/nfpair+0.29)}
Xpair_n OUT_P IN_N TAIL VSS sky130_fd_pr__nfet_01v8 w={wpair} l=0.15 nf={nfpair}
+ ad={0.29*wpair*(nfpair+1)/(2*nfpair)} as={0.29*wpair*(nfpair+1)/(2*nfpair)}
+ pd={(nfpair+1)*(wpair/nfpair+0.29)} ps={(nfpair+1)*(wpair/nfpair+0.29)}

* ------------------------------ neutralization -----------------------------
* Each input also reaches the opposite output through an off nfet of half the
* pair width, whose two overlaps cancel the pair's Cgd. Without it the Cgd
* feedthrough grows with input amplitude and turns the I/Q amplitude
* difference into phase error.
Xneut_p OUT_P IN_P OUT_P VSS sky130_fd_pr__nfet_01v8 w={wpair/2} l=0.15 nf={nfpair/2}
+ ad={0.29*wpair/2*(nfpair/2+1)/nfpair} as={0.29*wpair/2*(nfpair/2+1)/nfpair}
+ pd={(nfpair/2+1)*(wpair/nfpair+0.29)} ps={(nfpair/2+1)*(wpair/nfpair+0.29)}
Xneut_n OUT_N IN_N OUT_N VSS sky130_fd_pr__nfet_01v8 w={wpair/2} l=0.15 nf={nfpair/2}
+ ad={0.29*wpair/2*(nfpair/2+1)/nfpair} as={0.29*wpair/2*(nfpair/2+1)/nfpair}
+ pd={(nfpair/2+1)*(wpair/nfpair+0.29)} ps={(nfpair/2+1)*(wpair/nfpair+0.29)}

* ------------------------------ tail ---------------------------------------
Xtail TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 w={wunit*ntail} l={ltail} nf={ntail}
+ ad={0.29*wunit*(ntail+1)/2} as={0.29*wunit*(ntail+1)/2}
+ pd={(ntail+1)*(wunit+0.29)} ps={(ntail+1)*(wunit+0.29)}

* ------------------------------ wire estimates -----------------------------
Cwire_tail TAIL  VSS 2f
Ctest TAIL VSS {ctail}
Cwire_p    OUT_P VSS 3f
Cwire_n    OUT_N VSS 3f
.ends limiter
