DAPIX mismatch run, 38.125 MHz tone on I and Q
* ---------------------------------------------------------------------------
* mismatch.sp  whole-path mismatch bench, 38.125 MHz tone
* ---------------------------------------------------------------------------
* 40 ns of settling, then one baseband period (64 LO cycles) for the
* coherent extraction in dapix.path_post.

.param fbb = 38.125e6
.include path_stimulus.spice
.include held_pins.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(rf_p) v(rf_n) i(vsup) @m.xdut.xup.xdrv.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xup.xdrv.xm4.msky130_fd_pr__nfet_01v8[id]
tran 1p 66.8n 39n 2p
let rf      = v(rf_p) - v(rf_n)
let isupply = -i(vsup)
let drain_p = @m.xdut.xup.xdrv.xm3.msky130_fd_pr__nfet_01v8[id]
let drain_n = @m.xdut.xup.xdrv.xm4.msky130_fd_pr__nfet_01v8[id]
wrdata path.txt rf isupply drain_p drain_n
.endc
.end
