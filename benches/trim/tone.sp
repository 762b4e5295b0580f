DAPIX trim tone run at the held codes, 38.125 MHz tone on I and Q
* ---------------------------------------------------------------------------
* tone.sp  the mismatch bench's tone with the codes of a search
* ---------------------------------------------------------------------------
* dapix.trim_bench writes pins.spice beside the composed deck, with the
* codes that the search held and the detector off.

.param fbb = 38.125e6
.include ../path_stimulus.spice
.include pins.spice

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
