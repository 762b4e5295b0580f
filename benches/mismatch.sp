DAPIX mismatch run, 38.125 MHz tone on I and Q
* ---------------------------------------------------------------------------
* mismatch.sp  whole-path mismatch bench, 38.125 MHz tone
* ---------------------------------------------------------------------------
* 40 ns of settling, then one baseband period (64 LO cycles) for the
* coherent extraction in dapix.path_post.

.param fbb = 38.125e6
.include path_stimulus.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(rf_p) v(rf_n) i(vsup) DRAIN_PROBES
tran 1p 66.8n 39n 2p
let rf      = v(rf_p) - v(rf_n)
let isupply = -i(vsup)
let drain_p = DRAIN_P
let drain_n = DRAIN_N
wrdata path.txt rf isupply drain_p drain_n
.endc
.end
