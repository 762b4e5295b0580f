DAPIX trim DAC bit currents in the whole circuit
* ---------------------------------------------------------------------------
* dacs.sp  each bit's cell current of both DACs, operating point
* ---------------------------------------------------------------------------
* The cells' currents do not depend on where the switches steer them, so
* one operating point at mid-scale gives every code of a DAC with the
* mismatch that this run's seed draws for it in the whole circuit.

.param fbb = 38.125e6
.include ../path_stimulus.spice
.include ../held_pins.spice

.control
set num_threads=1
op
let daci_c7t = @m.xdut.xup.xdaci.xc7t.msky130_fd_pr__nfet_01v8[id]
echo "daci.c7t = $&daci_c7t"
let daci_c6t = @m.xdut.xup.xdaci.xc6t.msky130_fd_pr__nfet_01v8[id]
echo "daci.c6t = $&daci_c6t"
let daci_c5t = @m.xdut.xup.xdaci.xc5t.msky130_fd_pr__nfet_01v8[id]
echo "daci.c5t = $&daci_c5t"
let daci_c4t = @m.xdut.xup.xdaci.xc4t.msky130_fd_pr__nfet_01v8[id]
echo "daci.c4t = $&daci_c4t"
let daci_c3t = @m.xdut.xup.xdaci.xc3t.msky130_fd_pr__nfet_01v8[id]
echo "daci.c3t = $&daci_c3t"
let daci_c2t = @m.xdut.xup.xdaci.xc2t.msky130_fd_pr__nfet_01v8[id]
echo "daci.c2t = $&daci_c2t"
let daci_c1t = @m.xdut.xup.xdaci.xc1t.msky130_fd_pr__nfet_01v8[id]
echo "daci.c1t = $&daci_c1t"
let daci_c0t = @m.xdut.xup.xdaci.xc0t.msky130_fd_pr__nfet_01v8[id]
echo "daci.c0t = $&daci_c0t"
let daci_cpt = @m.xdut.xup.xdaci.xcpt.msky130_fd_pr__nfet_01v8[id]
echo "daci.cpt = $&daci_cpt"
let daci_cnt = @m.xdut.xup.xdaci.xcnt.msky130_fd_pr__nfet_01v8[id]
echo "daci.cnt = $&daci_cnt"
let dacq_c7t = @m.xdut.xup.xdacq.xc7t.msky130_fd_pr__nfet_01v8[id]
echo "dacq.c7t = $&dacq_c7t"
let dacq_c6t = @m.xdut.xup.xdacq.xc6t.msky130_fd_pr__nfet_01v8[id]
echo "dacq.c6t = $&dacq_c6t"
let dacq_c5t = @m.xdut.xup.xdacq.xc5t.msky130_fd_pr__nfet_01v8[id]
echo "dacq.c5t = $&dacq_c5t"
let dacq_c4t = @m.xdut.xup.xdacq.xc4t.msky130_fd_pr__nfet_01v8[id]
echo "dacq.c4t = $&dacq_c4t"
let dacq_c3t = @m.xdut.xup.xdacq.xc3t.msky130_fd_pr__nfet_01v8[id]
echo "dacq.c3t = $&dacq_c3t"
let dacq_c2t = @m.xdut.xup.xdacq.xc2t.msky130_fd_pr__nfet_01v8[id]
echo "dacq.c2t = $&dacq_c2t"
let dacq_c1t = @m.xdut.xup.xdacq.xc1t.msky130_fd_pr__nfet_01v8[id]
echo "dacq.c1t = $&dacq_c1t"
let dacq_c0t = @m.xdut.xup.xdacq.xc0t.msky130_fd_pr__nfet_01v8[id]
echo "dacq.c0t = $&dacq_c0t"
let dacq_cpt = @m.xdut.xup.xdacq.xcpt.msky130_fd_pr__nfet_01v8[id]
echo "dacq.cpt = $&dacq_cpt"
let dacq_cnt = @m.xdut.xup.xdacq.xcnt.msky130_fd_pr__nfet_01v8[id]
echo "dacq.cnt = $&dacq_cnt"
.endc
.end
