* ---------------------------------------------------------------------------
* trim_dac.spice  8-bit carrier-leak trim DAC
* ---------------------------------------------------------------------------

.subckt trim_dac VDD VSS IB COM_P COM_N D7 D6 D5 D4 D3 D2 D1 D0

* ===========================================================================
* Reference and cascode bias
* ===========================================================================

* IB takes 3.1 uA from the bias block into 42 units, so a unit is 74 nA at
* tt, and a code step moves one unit from COM_N to COM_P. The resistor lifts
* IB about 0.4 V above the cell gates, and IB is the gate of the two output
* cascodes. That puts SUM_P and SUM_N at 0.30 V (ss_cold) to 0.61 V (ff_hot)
* at mid-scale and keeps each cascode saturated down to COM at 0.72 V.
XRG   IB     GATE  VSS         sky130_fd_pr__res_high_po w=0.35 l=130                                                              $ 130 kohm, 0.31 to 0.54 V over the corners
XRT   GATE   GATE  RM     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=42  mult=42     $ 42 units
XRB   RM     GATE  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=42  mult=42     $ lower half of the units

* ===========================================================================
* Current cells
* ===========================================================================

* A unit is two L=20 devices in series, as one L=40 device, which the kit's
* models do not bin. Every unit is drawn as its own device, and a bit is m
* copies of it. The copies share one mismatch draw, and mult scales its sigma
* to the whole area of the bit, which is all that the bit's error needs.
* Widths stay at the unit's 0.5 um because the kit shifts Vth at the corners
* by a factor of the instance width: bits drawn as wider devices stepped by
* 0.4 LSB at ff_cold_hv.
XC7T  X7     GATE  C7M    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=128 mult=128    $ bit 7, 128 units
XC7B  C7M    GATE  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=128 mult=128    $ lower half
XC6T  X6     GATE  C6M    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=64  mult=64     $ bit 6, 64 units
XC6B  C6M    GATE  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=64  mult=64     $ lower half
XC5T  X5     GATE  C5M    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=32  mult=32     $ bit 5, 32 units
XC5B  C5M    GATE  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=32  mult=32     $ lower half
XC4T  X4     GATE  C4M    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=16  mult=16     $ bit 4, 16 units
XC4B  C4M    GATE  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=16  mult=16     $ lower half
XC3T  X3     GATE  C3M    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=8   mult=8      $ bit 3, 8 units
XC3B  C3M    GATE  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=8   mult=8      $ lower half
XC2T  X2     GATE  C2M    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=4   mult=4      $ bit 2, 4 units
XC2B  C2M    GATE  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=4   mult=4      $ lower half
XC1T  X1     GATE  C1M    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=2   mult=2      $ bit 1, 2 units
XC1B  C1M    GATE  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=2   mult=2      $ lower half
XC0T  X0     GATE  C0M    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=1   mult=1      $ bit 0, 1 unit
XC0B  C0M    GATE  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=1   mult=1      $ lower half

* One unit keeps the P cascode in current at code 0, where an idle cascode
* drifts up to COM_P and its channel adds 1 fF there (ff_rhigh_hot_lv). N
* carries two fixed units, the one that makes mid-scale zero and one to
* balance the P unit.
XCPT  SUM_P  GATE  CPM    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=1   mult=1      $ one unit
XCPB  CPM    GATE  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=1   mult=1      $ lower half
XCNT  SUM_N  GATE  CNM    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=2   mult=2      $ two units
XCNB  CNM    GATE  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      m=2   mult=2      $ lower half

* ===========================================================================
* Steering
* ===========================================================================

* The switches sit under the cascodes and see the full supply on the gate,
* so they stay in triode and their size does not reach COM. A code bit high
* steers its cells to SUM_P. The upper two bits get more fingers, so that
* every switch drops about the same few millivolts and all cell drains sit
* at one level. No device here is 0.42 um wide at L=0.15: that bin of the
* kit's model stops the operating point from converging at ss.

* bit 7
XI7N  DB7    D7    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ drives one switch gate
XI7P  DB7    D7    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ as XI7N
XS7P  SUM_P  D7    X7     VSS  sky130_fd_pr__nfet_01v8 w=2.2  l=0.15 nf=4 ad=0.319 as=0.478 pd=3.36 ps=5.04                        $ four fingers, 2.4 uA each at tt, as bit 5's one
XS7N  SUM_N  DB7   X7     VSS  sky130_fd_pr__nfet_01v8 w=2.2  l=0.15 nf=4 ad=0.319 as=0.478 pd=3.36 ps=5.04                        $ as XS7P

* bit 6
XI6N  DB6    D6    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ drives one switch gate
XI6P  DB6    D6    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ as XI6N
XS6P  SUM_P  D6    X6     VSS  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 nf=2 ad=0.16  as=0.319 pd=1.68 ps=3.36                        $ two fingers, as XS7P
XS6N  SUM_N  DB6   X6     VSS  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 nf=2 ad=0.16  as=0.319 pd=1.68 ps=3.36                        $ as XS6P

* bit 5
XI5N  DB5    D5    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ drives one switch gate
XI5P  DB5    D5    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ as XI5N
XS5P  SUM_P  D5    X5     VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ near minimum, clear of the 0.42 um bin
XS5N  SUM_N  DB5   X5     VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ as XS5P

* bit 4
XI4N  DB4    D4    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ drives one switch gate
XI4P  DB4    D4    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ as XI4N
XS4P  SUM_P  D4    X4     VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ near minimum, clear of the 0.42 um bin
XS4N  SUM_N  DB4   X4     VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ as XS4P

* bit 3
XI3N  DB3    D3    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ drives one switch gate
XI3P  DB3    D3    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ as XI3N
XS3P  SUM_P  D3    X3     VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ near minimum, clear of the 0.42 um bin
XS3N  SUM_N  DB3   X3     VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ as XS3P

* bit 2
XI2N  DB2    D2    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ drives one switch gate
XI2P  DB2    D2    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ as XI2N
XS2P  SUM_P  D2    X2     VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ near minimum, clear of the 0.42 um bin
XS2N  SUM_N  DB2   X2     VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ as XS2P

* bit 1
XI1N  DB1    D1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ drives one switch gate
XI1P  DB1    D1    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ as XI1N
XS1P  SUM_P  D1    X1     VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ near minimum, clear of the 0.42 um bin
XS1N  SUM_N  DB1   X1     VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ as XS1P

* bit 0
XI0N  DB0    D0    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ drives one switch gate
XI0P  DB0    D0    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ as XI0N
XS0P  SUM_P  D0    X0     VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ near minimum, clear of the 0.42 um bin
XS0N  SUM_N  DB0   X0     VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.16  as=0.16  pd=1.68 ps=1.68                        $ as XS0P

* ===========================================================================
* Output cascodes
* ===========================================================================

* Each COM node sees one cascode drain and the same device on both sides,
* whatever the code. Both stay saturated at every code, so the load is
* 3.8 to 4.3 fF on either node and equal within 0.1 fF.
XKP   COM_P  IB    SUM_P  VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=4.58 ps=9.16                        $ 0.1 V overdrive at 19 uA, shared drain
XKN   COM_N  IB    SUM_N  VSS  sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=2 ad=0.58  as=1.16  pd=4.58 ps=9.16                        $ as XKP

* ===========================================================================
* Wire estimates
* ===========================================================================

CWIB  IB     VSS 5f    $ 50 um, resistor and cascode gates
CWG   GATE   VSS 60f   $ 600 um, gate line through the unit array
CWCP  COM_P  VSS 2f    $ 20 um, cascode beside the mixer's switch quad
CWCN  COM_N  VSS 2f    $ 20 um
CWSP  SUM_P  VSS 3f    $ 30 um, switch row to its cascode
CWSN  SUM_N  VSS 3f    $ 30 um
CWX7  X7     VSS 40f   $ 400 um, cells spread over the array to their switches
CWX6  X6     VSS 30f   $ 300 um
CWX5  X5     VSS 20f   $ 200 um
CWX4  X4     VSS 10f   $ 100 um
CWX3  X3     VSS 5f    $ 50 um
CWX2  X2     VSS 5f
CWX1  X1     VSS 5f
CWX0  X0     VSS 5f
CWD7  D7     VSS 5f    $ 50 um, code input to its switch and inverter
CWD6  D6     VSS 5f
CWD5  D5     VSS 5f
CWD4  D4     VSS 5f
CWD3  D3     VSS 5f
CWD2  D2     VSS 5f
CWD1  D1     VSS 5f
CWD0  D0     VSS 5f

.ends trim_dac
