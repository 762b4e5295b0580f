DAPIX model block run: noise over the channel and transconductor transfer
* ---------------------------------------------------------------------------
* held.sp  switches held: output noise and static baseband transfer
* ---------------------------------------------------------------------------
* dapix.model_bench writes params.spice with flo, the channel's half width
* (halfband) and the differential baseband steps of the transfer (bbstep,
* nsteps each side of the common mode).

.include ../held_path.spice
.include params.spice
.csparam flo      = {flo}
.csparam halfband = {halfband}
.csparam bbstep   = {bbstep}
.csparam nsteps   = {nsteps}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* ------------------------------ noise --------------------------------------
let fstart = flo - halfband
let fstop  = flo + halfband
noise v(rf_p, rf_n) vbip lin 9 $&fstart $&fstop
setplot noise1
let density = onoise_spectrum
let gain    = onoise_spectrum/inoise_spectrum
wrdata noise.txt density gain
setplot const

* ------------------------------ static transfer ----------------------------
* Each mixer's baseband steps through its range with the other at its
* common mode. The differential current in the tank coils is the commutated
* transconductor current, since one switch of each pair is held on.
let count = 2*nsteps + 1
let level = vector(count)*bbstep - nsteps*bbstep
let coil_i = vector(count)
let coil_q = vector(count)
let index = 0
while index < count
  alter vbip dc = 0.9 + level[index]/2
  alter vbin dc = 0.9 - level[index]/2
  op
  let current = l.xltank_p.lcoil#branch - l.xltank_n.lcoil#branch
  let const.coil_i[index] = current
  destroy
  alter vbip dc = 0.9
  alter vbin dc = 0.9
  alter vbqp dc = 0.9 + level[index]/2
  alter vbqn dc = 0.9 - level[index]/2
  op
  let current = l.xltank_p.lcoil#branch - l.xltank_n.lcoil#branch
  let const.coil_q[index] = current
  destroy
  alter vbqp dc = 0.9
  alter vbqn dc = 0.9
  let index = index + 1
end
setplot const
setscale level
wrdata transfer.txt coil_i coil_q
.endc
.end
