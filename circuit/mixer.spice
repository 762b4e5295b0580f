* ---------------------------------------------------------------------------
* mixer.spice  Gilbert cell with degenerated transconductor
* ---------------------------------------------------------------------------

.subckt mixer VDD VSS IB LO_P LO_N BB_P BB_N OUT_P OUT_N

* ------------------------------- tail mirror -------------------------------

* Each tail takes 20 times the 50 uA diode current. Long and wide so that the
* two tails match to about 0.25 % at one sigma: their difference appears at
* the input as half the degeneration resistor times the current error.
XMD   IB    IB    VSS   VSS   sky130_fd_pr__nfet_01v8 w=15  l=1    nf=1  ad=4.35 as=4.35 pd=30.6 ps=30.6   $ gm/ID table, nfet L=1: 3.3 uA/um, gm/ID 12
XMTP  SRC_P IB    VSS   VSS   sky130_fd_pr__nfet_01v8 w=320 l=1    nf=16 ad=48   as=48   pd=336  ps=336    $ 1 mA at 0.2 V drain, W.L = 320 um2 for matching
XMTN  SRC_N IB    VSS   VSS   sky130_fd_pr__nfet_01v8 w=320 l=1    nf=16 ad=48   as=48   pd=336  ps=336    $ 1 mA at 0.2 V drain, W.L = 320 um2 for matching

* ------------------------------ transconductor ------------------------------

* The pair runs near weak inversion to keep its gate-source drop small, so
* the tails keep some drain voltage with a 0.9 V input common mode. Bulk is
* tied to source (deep n-well) to remove the body effect from that drop.
XM1   COM_P BB_P  SRC_P SRC_P sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=24 ad=72   as=72   pd=504  ps=504    $ gm/ID table, nfet L=0.15: 2.1 uA/um, gm/ID 16
XM2   COM_N BB_N  SRC_N SRC_N sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=24 ad=72   as=72   pd=504  ps=504    $ same as XM1, W.L = 72 um2 for offset
XRDEG SRC_P SRC_N VSS         sky130_fd_pr__res_high_po w=2.85 l=3.18                                      $ 500 ohm, sets Gm and the third harmonic

* ------------------------------- switch quad -------------------------------

* Drains sit at VDD plus the tank swing, so the bulk goes to the common
* source (deep n-well) to keep every junction under 1.98 V at ff_hot.
XM3   OUT_P LO_P  COM_P COM_P sky130_fd_pr__nfet_01v8 w=30  l=0.15 nf=3  ad=6.0  as=6.0  pd=34   ps=34     $ gm/ID table, nfet L=0.15: about 0.85 V gate drive at 1 mA
XM4   OUT_N LO_N  COM_P COM_P sky130_fd_pr__nfet_01v8 w=30  l=0.15 nf=3  ad=6.0  as=6.0  pd=34   ps=34     $ same as XM3
XM5   OUT_N LO_P  COM_N COM_N sky130_fd_pr__nfet_01v8 w=30  l=0.15 nf=3  ad=6.0  as=6.0  pd=34   ps=34     $ same as XM3
XM6   OUT_P LO_N  COM_N COM_N sky130_fd_pr__nfet_01v8 w=30  l=0.15 nf=3  ad=6.0  as=6.0  pd=34   ps=34     $ same as XM3

* ----------------------------- wire estimates ------------------------------

CWLOP  LO_P  VSS 6f     $ wire estimate, 60 um
CWLON  LO_N  VSS 6f     $ wire estimate, 60 um
CWCOMP COM_P VSS 3f     $ wire estimate, 30 um
CWCOMN COM_N VSS 3f     $ wire estimate, 30 um
CWSRCP SRC_P VSS 4f     $ wire estimate, 40 um
CWSRCN SRC_N VSS 4f     $ wire estimate, 40 um
CWOUTP OUT_P VSS 8f     $ wire estimate, 80 um
CWOUTN OUT_N VSS 8f     $ wire estimate, 80 um

.ends mixer
