* ---------------------------------------------------------------------------
* held_pins.spice  trim pins held as in normal operation
* ---------------------------------------------------------------------------
* Both codes at mid-scale (128), as the trim logic leaves them after reset,
* each pin driven through 50 ohm at CMOS levels. dapix_idle has the detector
* off and no control pins.

* ------------------------------ codes ---------------------------------------
vcode_i7 code_i7_s 0 {vdd}
vcode_i6 code_i6_s 0 0
vcode_i5 code_i5_s 0 0
vcode_i4 code_i4_s 0 0
vcode_i3 code_i3_s 0 0
vcode_i2 code_i2_s 0 0
vcode_i1 code_i1_s 0 0
vcode_i0 code_i0_s 0 0
vcode_q7 code_q7_s 0 {vdd}
vcode_q6 code_q6_s 0 0
vcode_q5 code_q5_s 0 0
vcode_q4 code_q4_s 0 0
vcode_q3 code_q3_s 0 0
vcode_q2 code_q2_s 0 0
vcode_q1 code_q1_s 0 0
vcode_q0 code_q0_s 0 0
rcode_i7 code_i7_s code_i7 50
rcode_i6 code_i6_s code_i6 50
rcode_i5 code_i5_s code_i5 50
rcode_i4 code_i4_s code_i4 50
rcode_i3 code_i3_s code_i3 50
rcode_i2 code_i2_s code_i2 50
rcode_i1 code_i1_s code_i1 50
rcode_i0 code_i0_s code_i0 50
rcode_q7 code_q7_s code_q7 50
rcode_q6 code_q6_s code_q6 50
rcode_q5 code_q5_s code_q5 50
rcode_q4 code_q4_s code_q4 50
rcode_q3 code_q3_s code_q3 50
rcode_q2 code_q2_s code_q2 50
rcode_q1 code_q1_s code_q1 50
rcode_q0 code_q0_s code_q0 50
