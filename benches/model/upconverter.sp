DAPIX model block run: LO core, mixers and tank with a chosen baseband
* ---------------------------------------------------------------------------
* upconverter.sp  LO port, tank and output records for the model
* ---------------------------------------------------------------------------
* dapix.model_bench writes params.spice beside the composed deck: the
* baseband tone fbb, its peak on I and on Q (ampi, ampq) and the record
* window (tstart, tstop). A pair with zero amplitude sits at its common mode.

.include ../../circuit/dapix.spice
.include ../lo_source.spice
.include ../held_pins.spice
.include params.spice
.csparam tstart = {tstart}
.csparam tstop  = {tstop}

.param flo    = 2.44e9
.param edge   = 75p
.param bbcm   = 0.9

* Supply
vsup  vsupply 0  {vdd}
rsup  vsupply vdd 0.1

* LO
xlo   lo_p lo_n lo_source flo={flo} edge={edge} sine=0

* Baseband: I = ampi cos, Q = ampq sin, differential peaks, 50 ohm per side
vbip  bip_src 0  sin({bbcm} {ampi/2}  {fbb} 0 0 90)
vbin  bin_src 0  sin({bbcm} {-ampi/2} {fbb} 0 0 90)
vbqp  bqp_src 0  sin({bbcm} {ampq/2}  {fbb} 0 0 0)
vbqn  bqn_src 0  sin({bbcm} {-ampq/2} {fbb} 0 0 0)
rbip  bip_src bbi_p 50
rbin  bin_src bbi_n 50
rbqp  bqp_src bbq_p 50
rbqn  bqn_src bbq_n 50

* Load, 50 ohm per pin
rlp   rf_p 0 50
rln   rf_n 0 50

xdut  vdd 0 lo_p lo_n bbi_p bbi_n bbq_p bbq_n rf_p rf_n
+     code_i7 code_i6 code_i5 code_i4 code_i3 code_i2 code_i1 code_i0
+     code_q7 code_q6 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 dapix_idle

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n) v(xdut.out_p) v(xdut.out_n) v(rf_p) v(rf_n)
tran 1p $&tstop $&tstart 2p
let loi  = v(xdut.loi_p) - v(xdut.loi_n)
let loq  = v(xdut.loq_p) - v(xdut.loq_n)
let tank = v(xdut.out_p) - v(xdut.out_n)
let rf   = v(rf_p) - v(rf_n)
wrdata record.txt loi loq tank rf
.endc
.end
