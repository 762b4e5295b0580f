core bench: lo_core with the bench LO, loaded by the two mixers
* ---------------------------------------------------------------------------
* core.sp  LO core quadrature, amplitude and current
* ---------------------------------------------------------------------------
.include ../circuit/lo_core.spice
.include ../circuit/coil.spice
.include lo_source.spice
.include ../circuit/bias.spice
.include ../circuit/mixer.spice
.include ../circuit/leak_detector_load.spice

* ------------------------------ parameters ---------------------------------
.param flo   = 2.44e9
.param tlo   = {1/flo}
.param tedge = 75p
.param losine = 0
.param lser  = 7n
.param ltrap = 1.16n

* ------------------------------ supplies -----------------------------------
vsupply vsup 0    {vdd}
rsupply vsup vddc 0.1
vblocks vblk 0    {vdd}
rblocks vblk vdd  0.1

* Bias block, its unused driver output loaded like the driver's input diode
xbias   vdd 0 ib ibmi ibmq ibdrv ibdaci ibdacq ibdet ibcmp bias
xdrvdio ibdrv ibdrv 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* ------------------------------ LO source ----------------------------------
xlo  lop lon lo_source flo={flo} edge={tedge} sine={losine}

* ------------------------------ LO coils -----------------------------------
xser_p  lop lcp 0 coil l={lser}
xser_n  lon lcn 0 coil l={lser}
xtrap_p trp 0   0 coil l={ltrap}
xtrap_n trn 0   0 coil l={ltrap}

* ------------------------------ device under test --------------------------
xdut vddc 0 ib lop lon lcp lcn trp trn loip loin loqp loqn lo_core

* ------------------------------ mixer loads --------------------------------
* The real mixers, baseband held at its common mode and outputs at VDD
vbb     bbsrc 0 0.9
rbbip   bbsrc bbip 50
rbbin   bbsrc bbin 50
rbbqp   bbsrc bbqp 50
rbbqn   bbsrc bbqn 50
xmxi    vdd 0 ibmi loip loin bbip bbin vdd vdd comi_p comi_n mixer
xmxq    vdd 0 ibmq loqp loqn bbqp bbqn vdd vdd comq_p comq_n mixer

* ------------------------------ detector load ------------------------------
* The leak detector off, as in normal operation, its tap at VDD
xdet    vdd 0 vdd vdd loip loin loqp loqn leak_detector_load

.control
set num_threads=1
save loip loin loqp loqn vsupply#branch

* ------------------------------ run ----------------------------------------
* Twelve LO cycles (4.9 ns) settle the 3.1 ns AC coupling to well under
* 0.01 degree, because the LO starts at its mean. Twenty cycles follow for
* dapix.core_post.
let tlo    = 1/2.44e9
let tstep  = tlo/200
let tstart = 11*tlo
let tstop  = 32.2*tlo
tran $&tstep $&tstop $&tstart $&tstep

let loi   = v(loip) - v(loin)
let loq   = v(loqp) - v(loqn)
let icore = -i(vsupply)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata core.txt loi loq icore
.endc
.end
