* ---------------------------------------------------------------------------
* bias.spice  constant-gm bias with start-up
* ---------------------------------------------------------------------------

* ===========================================================================
* Bias with the loop opened at the mirror gate
* ===========================================================================

* PGX is the gate of xp_mir alone. The bias cell ties it to PG, and the loop
* bench opens the loop there.
.subckt bias_open VDD VSS IB_LO IB_MXI IB_MXQ IB_DRV PG PGX

* core, 25 uA per branch
xp_mir  ng      PGX  VDD  VDD  sky130_fd_pr__pfet_01v8   w=48   l=2   nf=8   ad=6.96   as=8.7    pd=50.32   ps=62.9     $ gm/ID 10 (gm/ID table, pfet L=1, halved for L=2), long for ro
xp_dio  PG      PG   VDD  VDD  sky130_fd_pr__pfet_01v8   w=48   l=2   nf=8   ad=6.96   as=8.7    pd=50.32   ps=62.9     $ same as xp_mir
xn_dio  ng      ng   VSS  VSS  sky130_fd_pr__nfet_01v8   w=16   l=2   nf=2   ad=2.32   as=4.64   pd=16.58   ps=33.16    $ gm/ID 12 (gm/ID table, nfet L=1, halved), long for Vt match
xn_deg  PG      ng   ns   VSS  sky130_fd_pr__nfet_01v8   w=64   l=2   nf=8   ad=9.28   as=11.6   pd=66.32   ps=82.9     $ K = 4, same finger as xn_dio
xr_deg  ns      VSS  VSS       sky130_fd_pr__res_high_po w=1.41 l=11.3                                                 $ length trimmed for 50 uA out at tt, wide for matching

* outputs, 50 uA each
xp_lo   IB_LO   PG   VDD  VDD  sky130_fd_pr__pfet_01v8   w=96   l=2   nf=16  ad=13.92  as=15.66  pd=100.64  ps=113.22   $ twice xp_dio, L=2 for ro
xp_mxi  IB_MXI  PG   VDD  VDD  sky130_fd_pr__pfet_01v8   w=96   l=2   nf=16  ad=13.92  as=15.66  pd=100.64  ps=113.22   $ twice xp_dio
xp_mxq  IB_MXQ  PG   VDD  VDD  sky130_fd_pr__pfet_01v8   w=96   l=2   nf=16  ad=13.92  as=15.66  pd=100.64  ps=113.22   $ twice xp_dio
xp_drv  IB_DRV  PG   VDD  VDD  sky130_fd_pr__pfet_01v8   w=96   l=2   nf=16  ad=13.92  as=15.66  pd=100.64  ps=113.22   $ twice xp_dio

* start-up
* The kick device pulls PG to VSS, not into ng. At ss_cold PG runs below ng,
* and a kick from PG to ng turns round and holds the core near 3 uA.
xp_pull su      VSS  VDD  VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=20  nf=1   ad=0.12   as=0.12   pd=1.42    ps=1.42     $ 0.3 to 0.85 uA standing (gm/ID table, pfet L=1, scaled)
xn_kill su      ng   VSS  VSS  sky130_fd_pr__nfet_01v8   w=4    l=1   nf=1   ad=1.16   as=1.16   pd=8.58    ps=8.58     $ beats xp_pull above 0.57 V on its gate, ng runs at 0.70 V
xn_kick PG      su   VSS  VSS  sky130_fd_pr__nfet_01v8   w=1    l=2   nf=1   ad=0.29   as=0.29   pd=2.58    ps=2.58     $ tens of uA, so the start-up overshoot stays mild

* wire estimates, 0.1 fF/um
cw_pg   PG      VSS  25f    $ 250 um along the mirror row
cw_ng   ng      VSS  6f     $ 60 um
cw_ns   ns      VSS  2f     $ 20 um
cw_su   su      VSS  2f     $ 20 um
cw_lo   IB_LO   VSS  3f     $ 30 um to the cell edge, each output
cw_mxi  IB_MXI  VSS  3f
cw_mxq  IB_MXQ  VSS  3f
cw_drv  IB_DRV  VSS  3f
.ends bias_open

* ===========================================================================
* Bias
* ===========================================================================

.subckt bias VDD VSS IB_LO IB_MXI IB_MXQ IB_DRV IB_DACI IB_DACQ IB_DET IB_CMP
xcore   VDD VSS IB_LO IB_MXI IB_MXQ IB_DRV pg pg bias_open

* trim references, mirrored from the core's PG line
xp_daci IB_DACI pg   VDD  VDD  sky130_fd_pr__pfet_01v8   w=6    l=2   nf=1   ad=1.74   as=1.74   pd=12.58   ps=12.58    $ 3.1 uA, one finger of xp_dio
xp_dacq IB_DACQ pg   VDD  VDD  sky130_fd_pr__pfet_01v8   w=6    l=2   nf=1   ad=1.74   as=1.74   pd=12.58   ps=12.58    $ same as xp_daci
xp_det  IB_DET  pg   VDD  VDD  sky130_fd_pr__pfet_01v8   w=38.4 l=2   nf=8   ad=5.57   as=6.96   pd=40.7    ps=50.3     $ 20 uA, 0.8 times xp_dio
xp_cmp  IB_CMP  pg   VDD  VDD  sky130_fd_pr__pfet_01v8   w=9.6  l=2   nf=2   ad=2.09   as=2.09   pd=15.3    ps=15.3     $ 5 uA, 0.2 times xp_dio

* wire estimates, 0.1 fF/um
cw_daci IB_DACI VSS  3f
cw_dacq IB_DACQ VSS  3f
cw_det  IB_DET  VSS  3f
cw_cmp  IB_CMP  VSS  3f
.ends bias
