DAPIX trim DAC, every code into one mixer with the LO held
* ---------------------------------------------------------------------------
* dac.sp  trim DAC transfer and COM load
* ---------------------------------------------------------------------------

.include ../circuit/bias.spice
.include ../circuit/mixer.spice
.include ../circuit/trim_dac.spice

* ===========================================================================
* Supply and bias
* ===========================================================================

* The supply is the ideal source itself, with no 0.1 ohm. Behind a series
* resistor the mixer's deep n-well diode (XDDN) fails to converge at most
* points of a DC sweep and falls back to gmin stepping, which makes the run
* five times slower. The DC currents here would drop under 0.3 mV across
* 0.1 ohm.
vsup     vdd     0       {vdd}

xbias    vdd 0 ib_lo ib_mxi ib_mxq ib_drv pg pg bias_open
xl_lo    ib_lo  ib_lo  0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl_mxq   ib_mxq ib_mxq 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xl_drv   ib_drv ib_drv 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* DAC reference as the bias block will add it, one finger of xp_dio
xp_dac   ib_src pg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
vib      ib_src ib_dac   0

* ===========================================================================
* Mixer with the LO held
* ===========================================================================

* Stage-2 limiter levels through its 500 ohm load: LO_P high, so COM_P
* feeds OUT_P and COM_N feeds OUT_N.
vlop     lop_src 0       {vdd - 0.025}
vlon     lon_src 0       {vdd - 1.03}
rlop     lop_src lo_p    500
rlon     lon_src lo_n    500

* Baseband at its common mode, 50 ohm per side. vbb moves BB_P and the
* B-source mirrors it on BB_N about 0.9 V.
vbbcm    bbcm    0       0.9
vbb      bbp_src bbcm    0
bbbn     bbn_src 0       v = 1.8 - v(bbp_src)
rbbp     bbp_src bb_p    50
rbbn     bbn_src bb_n    50

* outputs held at VDD through the tank coils' loss
vop      vdd     op_m    0
von      vdd     on_m    0
rop      op_m    out_p   3.07
ron      on_m    out_n   3.07

xmx      vdd 0 ib_mxi lo_p lo_n bb_p bb_n out_p out_n com_p com_n mixer

* ===========================================================================
* DAC on the mixer's switch sources
* ===========================================================================

vcomp    com_p   dac_p   dc 0 ac 0
vcomn    com_n   dac_n   dc 0 ac 0
vddac    vdd     vdd_dac 0
xdac     vdd_dac 0 ib_dac dac_p dac_n d7 d6 d5 d4 d3 d2 d1 d0 trim_dac

* Code inputs, CMOS levels through 50 ohm. The bench decodes the swept
* code into bits, so that one DC sweep applies every code from the last
* solution and the run takes seconds.
vcode    code    0       0
bd7      d7_src  0       v = {vdd}*(floor((v(code) + 0.5)/128) - 2*floor((v(code) + 0.5)/256))
bd6      d6_src  0       v = {vdd}*(floor((v(code) + 0.5)/64)  - 2*floor((v(code) + 0.5)/128))
bd5      d5_src  0       v = {vdd}*(floor((v(code) + 0.5)/32)  - 2*floor((v(code) + 0.5)/64))
bd4      d4_src  0       v = {vdd}*(floor((v(code) + 0.5)/16)  - 2*floor((v(code) + 0.5)/32))
bd3      d3_src  0       v = {vdd}*(floor((v(code) + 0.5)/8)   - 2*floor((v(code) + 0.5)/16))
bd2      d2_src  0       v = {vdd}*(floor((v(code) + 0.5)/4)   - 2*floor((v(code) + 0.5)/8))
bd1      d1_src  0       v = {vdd}*(floor((v(code) + 0.5)/2)   - 2*floor((v(code) + 0.5)/4))
bd0      d0_src  0       v = {vdd}*(floor(v(code) + 0.5)       - 2*floor((v(code) + 0.5)/2))
rd7      d7_src  d7      50
rd6      d6_src  d6      50
rd5      d5_src  d5      50
rd4      d4_src  d4      50
rd3      d3_src  d3      50
rd2      d2_src  d2      50
rd1      d1_src  d1      50
rd0      d0_src  d0      50

.control
set num_threads=1
save i(vop) i(von) i(vcomp) i(vcomn) i(vib) i(vddac) v(dac_p) v(dac_n)

* ---------------------------------------------------------------------------
* every code
* ---------------------------------------------------------------------------
dc vcode 0 255 1
let iout = i(vop) - i(von)
let idac = i(vcomp) - i(vcomn)
let isup = i(vcomp) + i(vcomn) + i(vib) + i(vddac)
set codes = $curplot

* per-code record for the trim bench's bit weights
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata dac_codes.txt iout idac

* ---------------------------------------------------------------------------
* transconductance at mid-scale, +-2.5 mV differential (vbb is half of it)
* ---------------------------------------------------------------------------
alter vcode dc = 128
dc vbb -1.25e-3 1.25e-3 2.5e-3
let gm = ((i(vop) - i(von))[1] - (i(vop) - i(von))[0])/5e-3
set bbsweep = $curplot

* ---------------------------------------------------------------------------
* load on COM at 2fLO
* ---------------------------------------------------------------------------

* The ends leave one side with its fixed units alone, and mid-scale and the
* quarter points move the most bits between the sides.
compose cap_codes values 0 1 64 127 128 192 254 255
let cap_p = vector(8)
let cap_n = vector(8)
let point = 0
foreach code 0 1 64 127 128 192 254 255
  alter vcode dc = $code
  alter @vcomp[acmag] = 1
  ac lin 1 4.88e9 4.88e9
  let c = real(imag(i(vcomp)/v(dac_p))/(2*pi*4.88e9))
  set acplot = $curplot
  setplot $bbsweep
  let cap_p[point] = {$acplot}.c
  destroy $acplot
  alter @vcomp[acmag] = 0
  alter @vcomn[acmag] = 1
  ac lin 1 4.88e9 4.88e9
  let c = real(imag(i(vcomn)/v(dac_n))/(2*pi*4.88e9))
  set acplot = $curplot
  setplot $bbsweep
  let cap_n[point] = {$acplot}.c
  destroy $acplot
  alter @vcomn[acmag] = 0
  let point = point + 1
end

* ---------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------
setplot $codes
let gm         = {$bbsweep}.gm
let cap_p      = {$bbsweep}.cap_p*1e15
let cap_n      = {$bbsweep}.cap_n*1e15
let cap_codes  = {$bbsweep}.cap_codes
let step_out   = (iout[255] - iout[0])/255
let step_dac   = (idac[255] - idac[0])/255
let zero_out   = iout[128] - idac[128]
let lsb_mv     = step_out/gm*1e3
let range_mv   = min(abs(iout[255] - zero_out), abs(iout[0] - zero_out))/gm*1e3
let steps      = iout[1,255] - iout[0,254]
let step_error_lsb  = vecmax(abs(steps/step_out - 1))
let mid_error_lsb   = abs(idac[128]/step_dac)
let com_cap_mid_diff_ff = abs(cap_p[4] - cap_n[4])
let supply_ua  = vecmax(isup)*1e6
let gm_ms      = gm*1e3
echo "lsb_mv = $&lsb_mv"
echo "range_mv = $&range_mv"
echo "step_error_lsb = $&step_error_lsb"
echo "mid_error_lsb = $&mid_error_lsb"

* load and balance at each code, COM_P and COM_N in fF
let point = 0
while point < 8
  let code  = cap_codes[point]
  let p     = cap_p[point]
  let n     = cap_n[point]
  let com_cap_ff      = max(p, n)
  let com_cap_diff_ff = abs(p - n)
  echo "code $&code: COM_P $&p fF, COM_N $&n fF"
  echo "com_cap_ff = $&com_cap_ff"
  echo "com_cap_diff_ff = $&com_cap_diff_ff"
  let point = point + 1
end
echo "com_cap_mid_diff_ff = $&com_cap_mid_diff_ff"
echo "supply_ua = $&supply_ua"
echo "gm_ms = $&gm_ms"
.endc
.end
