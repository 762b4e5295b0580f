* ---------------------------------------------------------------------------
* mixer.spice  Gilbert cell with degenerated transconductor
* ---------------------------------------------------------------------------

.subckt mixer VDD VSS IB LO_P LO_N BB_P BB_N OUT_P OUT_N

* ------------------------------- tail mirror -------------------------------

* Each tail carries 21 times the diode current, because the tails run at
* about 0.27 V drain against the diode's 0.7 V. The tails are large so that
* they match to about 0.2 % at one sigma: their difference reaches the
* input as half the degeneration resistance times the current error.
XMD   IB    IB    VSS   VSS   sky130_fd_pr__nfet_01v8 w=30.5 l=1   nf=2  ad=4.4  as=8.8  pd=31.8 ps=63.6   $ gm/ID table, nfet L=1: 1.6 uA/um, gm/ID 15
XMTP  SRC_P IB    VSS   VSS   sky130_fd_pr__nfet_01v8 w=640 l=1    nf=32 ad=96   as=96   pd=672  ps=672    $ 1 mA, 0.11 V saturation voltage, W.L = 640 um2
XMTN  SRC_N IB    VSS   VSS   sky130_fd_pr__nfet_01v8 w=640 l=1    nf=32 ad=96   as=96   pd=672  ps=672    $ same as XMTP

* ------------------------------ transconductor ------------------------------

* The pair runs near weak inversion to keep its gate-source drop small, so
* the tails keep some drain voltage under a 0.9 V input common mode. Bulk
* is tied to source (deep n-well) to remove the body effect from that drop.
XM1   COM_P BB_P  SRC_P SRC_P sky130_fd_pr__nfet_01v8 w=720 l=0.15 nf=36 ad=108  as=108  pd=756  ps=756    $ gm/ID table, nfet L=0.15: 1.4 uA/um, gm/ID 19
XM2   COM_N BB_N  SRC_N SRC_N sky130_fd_pr__nfet_01v8 w=720 l=0.15 nf=36 ad=108  as=108  pd=756  ps=756    $ same as XM1, W.L = 108 um2 for offset
XRDEG SRC_P SRC_N VSS         sky130_fd_pr__res_high_po w=2.85 l=3.18                                      $ 500 ohm, third harmonic near -50 dBc at 250 mV

* ------------------------------- switch quad -------------------------------

* The drains sit at VDD plus the tank swing, so the bulk goes to the common
* source (deep n-well) to keep every junction under 1.98 V at ff_hot.
XM3   OUT_P LO_P  COM_P COM_P sky130_fd_pr__nfet_01v8 w=30  l=0.15 nf=3  ad=6.0  as=6.0  pd=34   ps=34     $ gm/ID table, nfet L=0.15: 33 uA/um at 0.85 V, hard switching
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
