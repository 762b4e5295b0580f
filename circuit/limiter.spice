* ---------------------------------------------------------------------------
* limiter.spice  one CML limiter stage
* ---------------------------------------------------------------------------

* OUT_P follows IN_P. BIAS is the gate of the 50 uA diode in lo_core (nfet
* W=2 L=0.3), and the tail and bleeds are copies of it.
.subckt limiter VDD VSS IN_P IN_N OUT_P OUT_N BIAS
+ wpair=16 nfpair=4 ntail=21 lload=4.5 nbleed=1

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

* ------------------------------ bleeds -------------------------------------
* Each output always sinks nbleed tail units, so its high level sits one
* load drop below VDD. With full steering the off side would rest at VDD,
* and the feedthrough capacitors kick it 10 to 25 mV above that, past 1.98 V
* from drain to bulk here and from gate to bulk in the next stage.
Xbleed_p OUT_P BIAS VSS VSS sky130_fd_pr__nfet_01v8 w={2*nbleed} l=0.3 nf={nbleed}
+ ad={0.29*(nbleed+1)} as={0.29*(nbleed+1)}
+ pd={(nbleed+1)*2.29} ps={(nbleed+1)*2.29}
Xbleed_n OUT_N BIAS VSS VSS sky130_fd_pr__nfet_01v8 w={2*nbleed} l=0.3 nf={nbleed}
+ ad={0.29*(nbleed+1)} as={0.29*(nbleed+1)}
+ pd={(nbleed+1)*2.29} ps={(nbleed+1)*2.29}

.ends limiter
