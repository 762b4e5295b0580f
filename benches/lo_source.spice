* ---------------------------------------------------------------------------
* lo_source.spice  bench LO, trapezoid through 50 ohm per side
* ---------------------------------------------------------------------------

* 0.3 V per side about 0 V (0.6 V peak differential open-circuit), 75 ps
* 0-100 % edges, which are 60 ps 10-90 %. Each period starts mid-edge at
* 0 V, so the AC coupling starts from its operating point. A pulse source
* holds its first level there and leaves a 0.6 V step to settle.
.subckt lo_source LO_P LO_N flo=2.44e9 edge=75p
.param tlo = {1/flo}
vlop  srcp 0  pwl(0 0 {edge/2}  0.3 {tlo/2-edge/2}  0.3 {tlo/2+edge/2} -0.3
+                 {tlo-edge/2} -0.3 {tlo} 0) r=0
vlon  srcn 0  pwl(0 0 {edge/2} -0.3 {tlo/2-edge/2} -0.3 {tlo/2+edge/2}  0.3
+                 {tlo-edge/2}  0.3 {tlo} 0) r=0
rlop  srcp LO_P 50
rlon  srcn LO_N 50
.ends lo_source
