DAPIX trim carrier run: a part's leak and code steps with the trim idle
* ---------------------------------------------------------------------------
* carrier.sp  carrier at mid-scale and one step up on each axis
* ---------------------------------------------------------------------------
* dapix.trim_bench writes params.spice (tstart, tstop) and pins.spice (the
* codes as PWL sources through 50 ohm) beside the composed deck.

.include ../../circuit/dapix.spice
.include stimulus.spice
.include params.spice
.include pins.spice
.csparam tstart = {tstart}
.csparam tstop  = {tstop}

xdut  vdd 0 lo_p lo_n bbi_p bbi_n bbq_p bbq_n rf_p rf_n
+     code_i7 code_i6 code_i5 code_i4 code_i3 code_i2 code_i1 code_i0
+     code_q7 code_q6 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 dapix_idle

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(rf_p) v(rf_n)
tran 1p $&tstop $&tstart 2p
let rf = v(rf_p) - v(rf_n)
wrdata carrier.txt rf
.endc
.end
