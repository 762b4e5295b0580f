* ---------------------------------------------------------------------------
* dapix.spice  DAPIX up-converter top level
* ---------------------------------------------------------------------------
.include coil.spice
.include bias.spice
.include lo_core.spice
.include mixer.spice
.include tank.spice
.include driver.spice

.subckt dapix VDD VSS LO_P LO_N BBI_P BBI_N BBQ_P BBQ_N RF_P RF_N

* ------------------------------ blocks -------------------------------------
xbias  VDD VSS ib_lo ib_mxi ib_mxq ib_drv                          bias
xlo    VDD VSS ib_lo LO_P LO_N lc_p lc_n trap_p trap_n
+      loi_p loi_n loq_p loq_n                                     lo_core
xmxi   VDD VSS ib_mxi loi_p loi_n BBI_P BBI_N out_p out_n comi_p comi_n mixer
xmxq   VDD VSS ib_mxq loq_p loq_n BBQ_P BBQ_N out_p out_n comq_p comq_n mixer
xtank  VDD VSS out_p out_n                                         tank
xdrv   VDD VSS ib_drv out_p out_n d_p d_n RF_P RF_N                driver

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

.ends dapix
