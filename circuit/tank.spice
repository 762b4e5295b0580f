* ---------------------------------------------------------------------------
* tank.spice  mixer load, MIM tuning and poly shunt
* ---------------------------------------------------------------------------

.subckt tank VDD VSS OUT_P OUT_N

* ------------------------------- tuning -----------------------------------

* Tunes the 2 nH coils to 2.44 GHz together with the switch drains, the
* driver input and the coil substrate capacitance (about 0.3 pF per side).
* The MIM is set 5 % below the nominal match so that its +-11 % corner costs
* about the same gain on either side (the high corner cost 1.1 dB before).
* Each side goes to VDD rather than across the pair, so that the 4fLO
* common mode left by the I and Q switch quads is shorted before it reaches
* the driver. VDD also keeps the capacitor voltage at the tank swing.
XCTP  OUT_P VDD           sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8   $ 1.66 pF
XCTN  OUT_N VDD           sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8   $ 1.66 pF

* ------------------------------- loss -------------------------------------

* Together with the coil loss and the driver bias resistors the shunt sets
* a loaded Q of 3.7 (3.2 to 4.1 over the corners), so the MIM corner moves
* the gain by a few tenths of a dB. The body goes to VDD because both ends
* sit at VDD and swing about it.
XRSH  OUT_P OUT_N VDD     sky130_fd_pr__res_high_po w=5.73 l=7.0     $ 463 ohm differential

* ------------------------------ well diode ---------------------------------

* n-well under the shunt body, 1 um beyond the body and its heads
XDNW  VSS   VDD           sky130_fd_pr__model__parasitic__diode_pd2nw area=96 perim=40

* ----------------------------- wire estimates ------------------------------

CWTP  OUT_P VSS 10f       $ wire estimate, 100 um
CWTN  OUT_N VSS 10f       $ wire estimate, 100 um

.ends tank
