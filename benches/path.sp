DAPIX whole path, 10 MHz tone on I and Q
* ---------------------------------------------------------------------------
* path.sp  whole-path bench, 10 MHz baseband tone
* ---------------------------------------------------------------------------
* 40 ns of settling, then one baseband period (244 LO cycles) for the
* coherent extraction in dapix.path_post.

.param fbb = 10e6
.include path_stimulus.spice
.include held_pins.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(rf_p) v(rf_n) i(vsup) @m.xdut.xup.xdrv.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xup.xdrv.xm4.msky130_fd_pr__nfet_01v8[id]
tran 1p 140.5n 39n 2p
let rf      = v(rf_p) - v(rf_n)
let isupply = -i(vsup)
let drain_p = @m.xdut.xup.xdrv.xm3.msky130_fd_pr__nfet_01v8[id]
let drain_n = @m.xdut.xup.xdrv.xm4.msky130_fd_pr__nfet_01v8[id]
wrdata path.txt rf isupply drain_p drain_n
.endc
.end
