* ---------------------------------------------------------------------------
* mixer.spice  Gilbert cell with degenerated transconductor
* ---------------------------------------------------------------------------

* COM_P and COM_N, the switch-quad sources, are ports for the trim DAC.
.subckt mixer VDD VSS IB LO_P LO_N BB_P BB_N OUT_P OUT_N COM_P COM_N

* ------------------------------- tail mirror -------------------------------

* Each tail carries 21 times the diode current, because the tails run at
* 0.11 to 0.34 V drain against the diode's 0.7 V. The tails are large so
* that they match to about 0.2 % at one sigma: their difference reaches the
* input as half the degeneration resistance times the current error. They
* are twice as wide as the first cut to lower the saturation voltage, since
* the drains swing with the baseband and kept only 28 mV at ss_cold.
XMD   IB    IB    VSS   VSS   sky130_fd_pr__nfet_01v8 w=61   l=1    nf=4  ad=8.8  as=13.2 pd=63.6 ps=95.4   $ gm/ID table, nfet L=1: 1.6 uA/um, gm/ID 15
XMTP  SRC_P IB    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1280 l=1    nf=64 ad=192  as=192  pd=1344 ps=1344   $ 1 mA, 0.09 V saturation voltage at tt, W.L = 1280 um2
XMTN  SRC_N IB    VSS   VSS   sky130_fd_pr__nfet_01v8 w=1280 l=1    nf=64 ad=192  as=192  pd=1344 ps=1344   $ same as XMTP

* ------------------------------ transconductor ------------------------------

* The pair runs near weak inversion to keep its gate-source drop small, so
* the tails keep some drain voltage under a 0.9 V input common mode. Bulk
* is tied to source (deep n-well) to remove the body effect from that drop.
XM1   COM_P BB_P  SRC_P SRC_P sky130_fd_pr__nfet_01v8 w=1080 l=0.15 nf=54 ad=162 as=162  pd=1134 ps=1134   $ gm/ID table, nfet L=0.15: 0.9 uA/um, gm/ID 20, wide for a small VGS
XM2   COM_N BB_N  SRC_N SRC_N sky130_fd_pr__nfet_01v8 w=1080 l=0.15 nf=54 ad=162 as=162  pd=1134 ps=1134   $ same as XM1, W.L = 162 um2 for offset
XRDEG SRC_P SRC_N VSS         sky130_fd_pr__res_high_po w=2.85 l=3.18                                      $ 500 ohm, third harmonic near -50 dBc at 250 mV

* ------------------------------- switch quad -------------------------------

* The drains sit at VDD plus the tank swing, so the bulk goes to the common
* source (deep n-well) to keep every junction under 1.98 V at ff_hot.
XM3   OUT_P LO_P  COM_P COM_P sky130_fd_pr__nfet_01v8 w=30  l=0.15 nf=3  ad=6.0  as=6.0  pd=34   ps=34     $ gm/ID table, nfet L=0.15: 33 uA/um at 0.85 V, hard switching
XM4   OUT_N LO_N  COM_P COM_P sky130_fd_pr__nfet_01v8 w=30  l=0.15 nf=3  ad=6.0  as=6.0  pd=34   ps=34     $ same as XM3
XM5   OUT_N LO_P  COM_N COM_N sky130_fd_pr__nfet_01v8 w=30  l=0.15 nf=3  ad=6.0  as=6.0  pd=34   ps=34     $ same as XM3
XM6   OUT_P LO_N  COM_N COM_N sky130_fd_pr__nfet_01v8 w=30  l=0.15 nf=3  ad=6.0  as=6.0  pd=34   ps=34     $ same as XM3

* ------------------------------ well junctions -----------------------------

* Each pair and each switch half sits in its own p-well, tied to its source,
* inside one deep n-well per mixer held at VDD. Areas are estimates from the
* finger counts with a 1.5 um well margin.
*
* The p-well to deep n-well junctions are capacitors at the tt bias, from
* the card of sky130_fd_pr__model__parasitic__diode_pw2dn (0.38 fF/um2 and
* 0.37 fF/um of sidewall at zero bias). The kit's instance cannot be used on
* a signal node: its card gives a series resistance near 1e-12 ohm at these
* areas, and the path transient stalls on timestep too small.
CJW1  SRC_P VDD 235f    $ XM1 well, 830 um2 and 118 um at 1.6 V reverse
CJW2  SRC_N VDD 235f    $ XM2 well
CJW3  COM_P VDD 36f     $ XM3 and XM4 well, 90 um2 and 40 um at 1.0 V reverse
CJW4  COM_N VDD 36f     $ XM5 and XM6 well
XDDN  VSS   VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=2700 perim=210   $ deep n-well to substrate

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
