DAPIX model block run: driver gain at one drive level
* ---------------------------------------------------------------------------
* driver.sp  driver from the tank, one LO-frequency drive level
* ---------------------------------------------------------------------------
* The mixers' output current is a bench source into the real tank and its
* coils, so the driver sees its own source impedance. dapix.model_bench
* writes params.spice with flo, the differential peak drive current idrive
* and the record window (tstart, tstop), and sweeps idrive over runs.

.include ../../circuit/coil.spice
.include ../../circuit/bias.spice
.include ../../circuit/tank.spice
.include ../../circuit/driver.spice
.include params.spice
.csparam tstart = {tstart}
.csparam tstop  = {tstop}

* Supply
vsup  vsupply 0  {vdd}
rsup  vsupply vdd 0.1

* Bias, its mixer and LO outputs loaded by diodes as in their blocks
xbias  vdd 0 ib_lo ib_mxi ib_mxq ib_drv ib_daci ib_dacq ib_det ib_cmp bias
xdlo   ib_lo  ib_lo  0 0 sky130_fd_pr__nfet_01v8 w=2  l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmxi  ib_mxi ib_mxi 0 0 sky130_fd_pr__nfet_01v8 w=61 l=1   nf=4 ad=8.8  as=13.2 pd=63.6 ps=95.4
xdmxq  ib_mxq ib_mxq 0 0 sky130_fd_pr__nfet_01v8 w=61 l=1   nf=4 ad=8.8  as=13.2 pd=63.6 ps=95.4

* Mixer output current: 2 mA DC per side and the LO-frequency drive
ixp   out_p 0  dc 2m sin(2m {idrive/2}  {flo})
ixn   out_n 0  dc 2m sin(2m {-idrive/2} {flo})

* Tank, driver and coils as at the top level
xtank vdd 0 out_p out_n tank
xdrv  vdd 0 ib_drv out_p out_n d_p d_n rf_p rf_n driver
xltank_p vdd out_p 0 coil l=2n
xltank_n vdd out_n 0 coil l=2n
xlout_p  vdd d_p   0 coil l=7n
xlout_n  vdd d_n   0 coil l=7n

* Load, 50 ohm per pin
rlp   rf_p 0 50
rln   rf_n 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(out_p) v(out_n) v(rf_p) v(rf_n)
tran 1p $&tstop $&tstart 2p
let tank = v(out_p) - v(out_n)
let rf   = v(rf_p) - v(rf_n)
wrdata record.txt tank rf
.endc
.end
