* ---------------------------------------------------------------------------
* dapix.spice  DAPIX up-converter top level
* ---------------------------------------------------------------------------
.include coil.spice
.include bias.spice
.include lo_core.spice
.include mixer.spice
.include tank.spice
.include driver.spice
.include trim_dac.spice
.include leak_detector.spice
.include leak_detector_load.spice
.include comparator.spice

* ===========================================================================
* Up-converter with its trim DACs
* ===========================================================================

* The tank nodes, the LO ports and the detector's bias lines are ports, for
* the leak detector in dapix and for its load alone in dapix_idle.
.subckt upconverter VDD VSS LO_P LO_N BBI_P BBI_N BBQ_P BBQ_N RF_P RF_N
+ CODE_I7 CODE_I6 CODE_I5 CODE_I4 CODE_I3 CODE_I2 CODE_I1 CODE_I0
+ CODE_Q7 CODE_Q6 CODE_Q5 CODE_Q4 CODE_Q3 CODE_Q2 CODE_Q1 CODE_Q0
+ OUT_P OUT_N LOI_P LOI_N LOQ_P LOQ_N IB_DET IB_CMP

* ------------------------------ blocks -------------------------------------
xbias  VDD VSS ib_lo ib_mxi ib_mxq ib_drv ib_daci ib_dacq IB_DET IB_CMP
+                                                                  bias
xlo    VDD VSS ib_lo LO_P LO_N lc_p lc_n trap_p trap_n
+      loi_p loi_n loq_p loq_n                                     lo_core
xmxi   VDD VSS ib_mxi loi_p loi_n BBI_P BBI_N out_p out_n comi_p comi_n mixer
xmxq   VDD VSS ib_mxq loq_p loq_n BBQ_P BBQ_N out_p out_n comq_p comq_n mixer
xtank  VDD VSS out_p out_n                                         tank
xdrv   VDD VSS ib_drv out_p out_n d_p d_n RF_P RF_N                driver

* ------------------------------ carrier-leak trim ---------------------------
xdaci  VDD VSS ib_daci comi_p comi_n
+      CODE_I7 CODE_I6 CODE_I5 CODE_I4 CODE_I3 CODE_I2 CODE_I1 CODE_I0  trim_dac
xdacq  VDD VSS ib_dacq comq_p comq_n
+      CODE_Q7 CODE_Q6 CODE_Q5 CODE_Q4 CODE_Q3 CODE_Q2 CODE_Q1 CODE_Q0  trim_dac

* ------------------------------ coils --------------------------------------
* LO series match and 3fLO trap
xlser_p  LO_P    lc_p  VSS  coil l=7n
xlser_n  LO_N    lc_n  VSS  coil l=7n
xltrap_p trap_p  VSS   VSS  coil l=1.16n
xltrap_n trap_n  VSS   VSS  coil l=1.16n

* Tank, one per side so that the mixers draw their current through it
xltank_p VDD     out_p VSS  coil l=2n
xltank_n VDD     out_n VSS  coil l=2n

* Output match shunt arms, which also feed the driver's drains
xlout_p  VDD     d_p   VSS  coil l=7n
xlout_n  VDD     d_n   VSS  coil l=7n

* ------------------------------ top-level wire estimates (0.1 fF/um) ------
* LO routes from the core to the mixers' switch quads, 150 um each
cw_loi_p loi_p VSS 15f
cw_loi_n loi_n VSS 15f
cw_loq_p loq_p VSS 15f
cw_loq_n loq_n VSS 15f

* Mixer outputs to the tank and the driver, 100 um
cw_out_p out_p VSS 10f
cw_out_n out_n VSS 10f

* Bias lines, 300 um
cw_ib_lo  ib_lo  VSS 30f
cw_ib_mxi ib_mxi VSS 30f
cw_ib_mxq ib_mxq VSS 30f
cw_ib_drv ib_drv VSS 30f

* Trim references, 300 um
cw_ib_daci ib_daci VSS 30f
cw_ib_dacq ib_dacq VSS 30f
cw_ib_det  IB_DET  VSS 30f
cw_ib_cmp  IB_CMP  VSS 30f

* Trim pins from the cell edge to their blocks, 100 um
cw_code_i7 CODE_I7 VSS 10f
cw_code_i6 CODE_I6 VSS 10f
cw_code_i5 CODE_I5 VSS 10f
cw_code_i4 CODE_I4 VSS 10f
cw_code_i3 CODE_I3 VSS 10f
cw_code_i2 CODE_I2 VSS 10f
cw_code_i1 CODE_I1 VSS 10f
cw_code_i0 CODE_I0 VSS 10f
cw_code_q7 CODE_Q7 VSS 10f
cw_code_q6 CODE_Q6 VSS 10f
cw_code_q5 CODE_Q5 VSS 10f
cw_code_q4 CODE_Q4 VSS 10f
cw_code_q3 CODE_Q3 VSS 10f
cw_code_q2 CODE_Q2 VSS 10f
cw_code_q1 CODE_Q1 VSS 10f
cw_code_q0 CODE_Q0 VSS 10f

.ends upconverter

* ===========================================================================
* DAPIX
* ===========================================================================

.subckt dapix VDD VSS LO_P LO_N BBI_P BBI_N BBQ_P BBQ_N RF_P RF_N
+ CODE_I7 CODE_I6 CODE_I5 CODE_I4 CODE_I3 CODE_I2 CODE_I1 CODE_I0
+ CODE_Q7 CODE_Q6 CODE_Q5 CODE_Q4 CODE_Q3 CODE_Q2 CODE_Q1 CODE_Q0
+ CHOP SEL_Q AZ LATCH DET_EN CMP
xup    VDD VSS LO_P LO_N BBI_P BBI_N BBQ_P BBQ_N RF_P RF_N
+      CODE_I7 CODE_I6 CODE_I5 CODE_I4 CODE_I3 CODE_I2 CODE_I1 CODE_I0
+      CODE_Q7 CODE_Q6 CODE_Q5 CODE_Q4 CODE_Q3 CODE_Q2 CODE_Q1 CODE_Q0
+      out_p out_n loi_p loi_n loq_p loq_n ib_det ib_cmp       upconverter
* The detector's OUT_N drives det_p, the comparator's IN_P: a code above
* its ideal value then reads positive after chopping and sets CMP. With
* OUT_P on IN_P the leak run read the I step 180 degrees off its axis.
xdet   VDD VSS ib_det DET_EN out_p out_n loi_p loi_n loq_p loq_n
+      CHOP SEL_Q det_n det_p                                  leak_detector
xcmp   VDD VSS ib_cmp DET_EN det_p det_n AZ LATCH CMP          comparator

* ------------------------------ wire estimates (0.1 fF/um) ------------------
* Detector output to the comparator, 50 um, and the trim controls from the
* cell edge, 100 um
cw_det_p   det_p   VSS 5f
cw_det_n   det_n   VSS 5f
cw_chop    CHOP    VSS 10f
cw_sel_q   SEL_Q   VSS 10f
cw_az      AZ      VSS 10f
cw_latch   LATCH   VSS 10f
cw_det_en  DET_EN  VSS 10f
cw_cmp     CMP     VSS 10f
.ends dapix

* ===========================================================================
* DAPIX with the trim idle, for the untrimmed benches
* ===========================================================================

* Codes held by the bench and the detector off. The detector is reduced to
* what the tank and the LO ports see of it while DET_EN is low, its tap and
* the gates of its down-mixers (leak_detector_load). Its gain stage and the
* comparator are left out, because each whole-circuit transient costs CPU
* time in proportion to its MOSFETs. The trim bench runs dapix itself.
.subckt dapix_idle VDD VSS LO_P LO_N BBI_P BBI_N BBQ_P BBQ_N RF_P RF_N
+ CODE_I7 CODE_I6 CODE_I5 CODE_I4 CODE_I3 CODE_I2 CODE_I1 CODE_I0
+ CODE_Q7 CODE_Q6 CODE_Q5 CODE_Q4 CODE_Q3 CODE_Q2 CODE_Q1 CODE_Q0
xup    VDD VSS LO_P LO_N BBI_P BBI_N BBQ_P BBQ_N RF_P RF_N
+      CODE_I7 CODE_I6 CODE_I5 CODE_I4 CODE_I3 CODE_I2 CODE_I1 CODE_I0
+      CODE_Q7 CODE_Q6 CODE_Q5 CODE_Q4 CODE_Q3 CODE_Q2 CODE_Q1 CODE_Q0
+      out_p out_n loi_p loi_n loq_p loq_n ib_det ib_cmp       upconverter
xdet   VDD VSS out_p out_n loi_p loi_n loq_p loq_n             leak_detector_load
.ends dapix_idle
