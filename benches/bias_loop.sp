bias_loop.sp  constant-gm loop gain, opened at the mirror gate
* ---------------------------------------------------------------------------
* bias_loop.sp  constant-gm loop gain, opened at the mirror gate
* ---------------------------------------------------------------------------

.include ../circuit/bias.spice

* ===========================================================================
* Bias with the loop opened
* ===========================================================================

vsup     sup   0     {vdd}
rsup     sup   vdd   0.1
xb       vdd   0     lo mxi mxq drv pg pgx bias_open

* The inductor closes the loop at DC, so the operating point is the running
* one, and the capacitor drives the gate of xp_mir from the test source over
* the whole sweep.
lbreak   pg    pgx   1meg
cinject  inj   pgx   1
vinject  inj   0     dc 0 ac 1

* ===========================================================================
* Input diodes of the blocks
* ===========================================================================

xl_lo    lo    lo    0 0  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl_mxi   mxi   mxi   0 0  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl_mxq   mxq   mxq   0 0  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl_drv   drv   drv   0 0  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.control
set num_threads=1
save pg pgx lo
op
let diode_v = v(lo)
echo "diode_v = $&diode_v"
set diode_volts = $&diode_v
ac dec 20 1k 100g

* return ratio of the positive loop
let loop         = v(pg)/v(pgx)
let loop_db      = db(loop)
let loop_gain_db = vecmax(loop_db)
let loop_dc_db   = loop_db[0]
let loop_dc_deg  = 180/pi*cph(loop)[0]
* A dead bias has no loop gain at all, so the figure is given only where
* the output diode is biased (about 0.7 V when running).
if $diode_volts > 0.4
  echo "loop_gain_db = $&loop_gain_db"
end
echo "loop_dc_db = $&loop_dc_db"
echo "loop_dc_deg = $&loop_dc_deg"
.endc
.end
