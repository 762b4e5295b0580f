* ---------------------------------------------------------------------------
* held_pins.spice  trim pins held as in normal operation
* ---------------------------------------------------------------------------
* Both codes at mid-scale (128), as the trim logic leaves them after reset,
* each pin held through 50 ohm to the supply node or to ground, as a logic
* output on the same rails holds it. dapix_idle has the detector off and no
* control pins.

* ------------------------------ codes ---------------------------------------
rcode_i7 vdd  code_i7 50
rcode_i6 0    code_i6 50
rcode_i5 0    code_i5 50
rcode_i4 0    code_i4 50
rcode_i3 0    code_i3 50
rcode_i2 0    code_i2 50
rcode_i1 0    code_i1 50
rcode_i0 0    code_i0 50
rcode_q7 vdd  code_q7 50
rcode_q6 0    code_q6 50
rcode_q5 0    code_q5 50
rcode_q4 0    code_q4 50
rcode_q3 0    code_q3 50
rcode_q2 0    code_q2 50
rcode_q1 0    code_q1 50
rcode_q0 0    code_q0 50
