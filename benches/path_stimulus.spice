* ---------------------------------------------------------------------------
* path_stimulus.spice  drive and load of the whole-path benches
* ---------------------------------------------------------------------------
* The including deck sets fbb, the baseband tone in Hz, and includes the
* trim pins (held_pins.spice in normal operation).

.include ../circuit/dapix.spice
.include lo_source.spice

.param flo   = 2.44e9
.param tlo   = {1/flo}
.param edge  = 75p
.param losine = 0
.param bbcm  = 0.9
.param bbpk  = 0.125

* Supply
vsup  vsupply 0  {vdd}
rsup  vsupply vdd 0.1

* LO
xlo   lo_p lo_n lo_source flo={flo} edge={edge} sine={losine}

* Baseband: I = cos, Q = sin, 250 mV peak differential, 50 ohm per side
vbip  bip_src 0  sin({bbcm} {bbpk}  {fbb} 0 0 90)
vbin  bin_src 0  sin({bbcm} {-bbpk} {fbb} 0 0 90)
vbqp  bqp_src 0  sin({bbcm} {bbpk}  {fbb} 0 0 0)
vbqn  bqn_src 0  sin({bbcm} {-bbpk} {fbb} 0 0 0)
rbip  bip_src bbi_p 50
rbin  bin_src bbi_n 50
rbqp  bqp_src bbq_p 50
rbqn  bqn_src bbq_n 50

* Load: the power amplifier's 100 ohm differential input, 50 ohm per pin
rlp   rf_p 0 50
rln   rf_n 0 50

xdut  vdd 0 lo_p lo_n bbi_p bbi_n bbq_p bbq_n rf_p rf_n
+     code_i7 code_i6 code_i5 code_i4 code_i3 code_i2 code_i1 code_i0
+     code_q7 code_q6 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 dapix_idle
