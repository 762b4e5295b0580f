* ---------------------------------------------------------------------------
* lo_source.spice  bench LO, trapezoid through 50 ohm per side
* ---------------------------------------------------------------------------

* 0.3 V per side about 0 V (0.6 V peak differential open-circuit), 75 ps
* 0-100 % edges, which are 60 ps 10-90 %. Each period starts mid-edge at
* 0 V, so the AC coupling starts from its operating point. A pulse source
* holds its first level there and leaves a 0.6 V step to settle.
* sine=1 swaps the trapezoid for a sine of the same peak, for crossing runs.
.subckt lo_source LO_P LO_N flo=2.44e9 edge=75p sine=0
.param tlo  = {1/flo}
.param peak = {0.3*(1-sine)}
vlop  srcp 0  pwl(0 0 {edge/2}  {peak} {tlo/2-edge/2}  {peak} {tlo/2+edge/2} {-peak}
+                 {tlo-edge/2} {-peak} {tlo} 0) r=0
vlon  srcn 0  pwl(0 0 {edge/2} {-peak} {tlo/2-edge/2} {-peak} {tlo/2+edge/2}  {peak}
+                 {tlo-edge/2}  {peak} {tlo} 0) r=0

* sine part, zero unless sine=1
vsinp sinp srcp sin(0 {0.3*sine}  {flo})
vsinn sinn srcn sin(0 {-0.3*sine} {flo})
rlop  sinp LO_P 50
rlon  sinn LO_N 50
.ends lo_source
