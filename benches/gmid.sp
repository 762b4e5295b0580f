gm/ID sweep of nfet_01v8 and pfet_01v8
* ---------------------------------------------------------------------------
* gmid.sp  gm/ID sweep of the thin-oxide devices
* ---------------------------------------------------------------------------

* The model library line is written by make into the build folder, so that
* the deck carries no kit path.
.include ../build/gmid/models.spice
.temp 27

* One device per length, W = 10 um, |VDS| = 0.9 V
vd  d  0 0.9
vg  g  0 0
vdp dp 0 -0.9
vgp gp 0 0

xn15 d  g  0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn30 d  g  0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3  ad=2.9 as=2.9 pd=20.58 ps=20.58
xn50 d  g  0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5  ad=2.9 as=2.9 pd=20.58 ps=20.58
xn100 d g  0 0 sky130_fd_pr__nfet_01v8 w=10 l=1    ad=2.9 as=2.9 pd=20.58 ps=20.58
xp15 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp30 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=0.3  ad=2.9 as=2.9 pd=20.58 ps=20.58
xp50 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=0.5  ad=2.9 as=2.9 pd=20.58 ps=20.58
xp100 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=1   ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* nfet, VGS 0.2 to 1.8 V
save all @m.xn15.msky130_fd_pr__nfet_01v8[id] @m.xn15.msky130_fd_pr__nfet_01v8[gm] @m.xn15.msky130_fd_pr__nfet_01v8[gds] @m.xn15.msky130_fd_pr__nfet_01v8[cgg]
+ @m.xn30.msky130_fd_pr__nfet_01v8[id] @m.xn30.msky130_fd_pr__nfet_01v8[gm] @m.xn30.msky130_fd_pr__nfet_01v8[gds] @m.xn30.msky130_fd_pr__nfet_01v8[cgg]
+ @m.xn50.msky130_fd_pr__nfet_01v8[id] @m.xn50.msky130_fd_pr__nfet_01v8[gm] @m.xn50.msky130_fd_pr__nfet_01v8[gds] @m.xn50.msky130_fd_pr__nfet_01v8[cgg]
+ @m.xn100.msky130_fd_pr__nfet_01v8[id] @m.xn100.msky130_fd_pr__nfet_01v8[gm] @m.xn100.msky130_fd_pr__nfet_01v8[gds] @m.xn100.msky130_fd_pr__nfet_01v8[cgg]
+ @m.xp15.msky130_fd_pr__pfet_01v8[id] @m.xp15.msky130_fd_pr__pfet_01v8[gm] @m.xp15.msky130_fd_pr__pfet_01v8[gds] @m.xp15.msky130_fd_pr__pfet_01v8[cgg]
+ @m.xp30.msky130_fd_pr__pfet_01v8[id] @m.xp30.msky130_fd_pr__pfet_01v8[gm] @m.xp30.msky130_fd_pr__pfet_01v8[gds] @m.xp30.msky130_fd_pr__pfet_01v8[cgg]
+ @m.xp50.msky130_fd_pr__pfet_01v8[id] @m.xp50.msky130_fd_pr__pfet_01v8[gm] @m.xp50.msky130_fd_pr__pfet_01v8[gds] @m.xp50.msky130_fd_pr__pfet_01v8[cgg]
+ @m.xp100.msky130_fd_pr__pfet_01v8[id] @m.xp100.msky130_fd_pr__pfet_01v8[gm] @m.xp100.msky130_fd_pr__pfet_01v8[gds] @m.xp100.msky130_fd_pr__pfet_01v8[cgg]

dc vg 0.2 1.8 0.01
wrdata ../build/gmid/nfet_01v8_L0.15.raw v(g) @m.xn15.msky130_fd_pr__nfet_01v8[id] @m.xn15.msky130_fd_pr__nfet_01v8[gm] @m.xn15.msky130_fd_pr__nfet_01v8[gds] @m.xn15.msky130_fd_pr__nfet_01v8[cgg]
wrdata ../build/gmid/nfet_01v8_L0.3.raw v(g) @m.xn30.msky130_fd_pr__nfet_01v8[id] @m.xn30.msky130_fd_pr__nfet_01v8[gm] @m.xn30.msky130_fd_pr__nfet_01v8[gds] @m.xn30.msky130_fd_pr__nfet_01v8[cgg]
wrdata ../build/gmid/nfet_01v8_L0.5.raw v(g) @m.xn50.msky130_fd_pr__nfet_01v8[id] @m.xn50.msky130_fd_pr__nfet_01v8[gm] @m.xn50.msky130_fd_pr__nfet_01v8[gds] @m.xn50.msky130_fd_pr__nfet_01v8[cgg]
wrdata ../build/gmid/nfet_01v8_L1.raw v(g) @m.xn100.msky130_fd_pr__nfet_01v8[id] @m.xn100.msky130_fd_pr__nfet_01v8[gm] @m.xn100.msky130_fd_pr__nfet_01v8[gds] @m.xn100.msky130_fd_pr__nfet_01v8[cgg]

* pfet, VGS -0.2 to -1.8 V
dc vgp -0.2 -1.8 -0.01
wrdata ../build/gmid/pfet_01v8_L0.15.raw v(gp) @m.xp15.msky130_fd_pr__pfet_01v8[id] @m.xp15.msky130_fd_pr__pfet_01v8[gm] @m.xp15.msky130_fd_pr__pfet_01v8[gds] @m.xp15.msky130_fd_pr__pfet_01v8[cgg]
wrdata ../build/gmid/pfet_01v8_L0.3.raw v(gp) @m.xp30.msky130_fd_pr__pfet_01v8[id] @m.xp30.msky130_fd_pr__pfet_01v8[gm] @m.xp30.msky130_fd_pr__pfet_01v8[gds] @m.xp30.msky130_fd_pr__pfet_01v8[cgg]
wrdata ../build/gmid/pfet_01v8_L0.5.raw v(gp) @m.xp50.msky130_fd_pr__pfet_01v8[id] @m.xp50.msky130_fd_pr__pfet_01v8[gm] @m.xp50.msky130_fd_pr__pfet_01v8[gds] @m.xp50.msky130_fd_pr__pfet_01v8[cgg]
wrdata ../build/gmid/pfet_01v8_L1.raw v(gp) @m.xp100.msky130_fd_pr__pfet_01v8[id] @m.xp100.msky130_fd_pr__pfet_01v8[gm] @m.xp100.msky130_fd_pr__pfet_01v8[gds] @m.xp100.msky130_fd_pr__pfet_01v8[cgg]
.endc
.end
