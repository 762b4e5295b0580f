.. ---------------------------------------------------------------------------
.. failures.rst  design failures met while building DAPIX
.. ---------------------------------------------------------------------------

=======================
DAPIX design failures
=======================

Each entry gives a failure that a simulation showed, its cause and the fix.
The bench and corner of the run that showed it are named in the heading.

1 Bias
======

1.1 False operating point at ss_cold (startup, ss_cold)
-------------------------------------------------------

The bias settled at 2.9 uA with the start-up still injecting, so the start-up
record never came within 2 % of the design current. The kick device ran from
PG to the nfet diode's gate. At 1.62 V and -20 C PG must run below that gate,
so the device conducted backwards and tied the two nets together. The kick
device now pulls PG to VSS, sized W = 1 um, L = 2 um to keep the surge small.

1.2 Output compliance with L = 1 um mirrors (bias operating point, ff_hot)
--------------------------------------------------------------------------

The outputs fell by 3.8 % at VDD - 0.35 V at ff_hot and moved by 2.8 % over
the supply range at tt. The pfet mirrors were lengthened to 2 um at the same
gm/ID, which gave 2.2 % and 2.1 %.

1.3 Ringing on the settled current (startup, tt)
------------------------------------------------

Trapezoidal integration left 0.02 uA of point-to-point ringing on the settled
currents, which a 2 % band on 50 uA can just resolve. The start-up bench runs
with Gear integration.

1.4 Output current low in the first cut (bias operating point, tt)
------------------------------------------------------------------

The first cut gave 46.4 uA per output. The degeneration resistor was
shortened from 12 um to 11.3 um, which gives 50.2 uA.

2 Benches
=========

2.1 Measures evaluated twice (every bench, tt)
----------------------------------------------

A deck with a ``.tran`` line and a control section ran the transient twice
under ``ngspice -b``, and a netlist ``.meas ... param=`` line printed
"failed" on its second evaluation, so a working circuit gave no figure. Every
deck runs its analysis from the control section alone, and figures are
computed there or by a post script.

2.2 Path bench time-out on the extracted core (path, tt and ff_hot)
-------------------------------------------------------------------

The path bench ran past its 4 minute limit once the LO core was simulated
as extracted. Magic gives every finger as a device of its own, so the core
holds about 170 MOSFETs in place of 25 multi-finger ones, and the path
transient runs about five times slower than on the schematic. The bench
limits in signoff/dapix.toml were set again from runs on the extracted
core.

3 LO core
=========

3.1 AC coupling step from a pulse LO (core, tt)
-----------------------------------------------

A pulse source holds its first level at the operating point, so the AC
coupling had a 0.6 V differential step to settle. This left 28 mV of DC on
the I path, and the rising and falling crossing errors differed by 3.8
degrees. The bench LO is a trapezoid that starts mid-edge at 0 V
(benches/lo_source.spice), used by every bench with an LO.

3.2 Limiter AM-to-PM over the RC corners (core, ss_cold and ff_hot)
-------------------------------------------------------------------

The RC corner gives I and Q limiter inputs that differ by up to 2.4 dB, and
the limiters turned this into 0.9 degree of quadrature error and up to
0.27 dB of amplitude error. The pair charges the tail node at 2fLO, and the
charging current depends on the input amplitude. The tails are now narrow
2 um units, stage 1 has a 656 ohm load to drive stage 2 harder, and stage 2
has 10 fF of MIM neutralization from each input to its own-side output.
Neutralization in stage 1 made its AM-to-PM worse, and feedforward
capacitors in stage 1 gave the network an amplitude-dependent load, so both
were dropped.

3.3 LO match peaking at 1.95 GHz (core, tt)
-------------------------------------------

The first match (8 nH, 0.2 pF at the pin) peaked at 1.95 GHz, and a
resonance near 14 GHz left the fifth harmonic only 17 dB down. The match is
now 0.98 pF at the pin with 7 nH, which puts the fifth and seventh harmonics
27 dB down.

3.4 Tail current short of the unit ratio (core, tt)
---------------------------------------------------

The tails delivered 6 % less than their unit ratio, because each runs at a
lower drain voltage than the diode. The stages use 21 and 32 units in place
of 20 and 30.

3.5 Stage-2 tail headroom at ss_cold (core, ss_cold)
----------------------------------------------------

The stage-2 tail sat at 0.24 V with V_CM at 0.72 VDD. V_CM is now 0.76 VDD.
The tail still sits at only 0.28 V there.

3.6 Swapped pair read as zero error (core post, synthetic record)
-----------------------------------------------------------------

Averaging the rising and falling crossing errors as plain numbers turned a
swapped I/Q pair into 0 degrees. The crossings are averaged as unit vectors,
and tests/test_core_post.py holds the swapped case.

3.7 Limiter outputs above VDD at 1.98 V (core, ff_cold_hv, ss_cold_hv, tt_hot_hv)
---------------------------------------------------------------------------------

With full steering the off side of each limiter rested at VDD, and the
feedthrough capacitors kicked it 10 to 25 mV above. In stage 1 most of the
kick came from the stage-2 output through the neutralization capacitors, in
stage 2 through the pair's Cgd. All eight limiter pairs reached 1.993 V at
ff_cold_hv. A common resistor from VDD to the loads was rejected, because
the narrowest res_high_po's contact heads alone (about 59 ohm) would lower
the output common mode by 100 to 190 mV. Each output now sinks bleed units
of the tail device, two per stage-1 output and one per stage-2 output, which
hold the high levels 65 and 27 mV below VDD at tt. The largest terminal
voltage in the core is 1.961 V (core bench, ff_cold_hv).

3.8 LO swing under the row at ff_rhigh_cold_lv (core, crossing)
---------------------------------------------------------------

LOI read 0.587 V at ff transistors, resistors high, -20 C and 1.62 V, and
0.558 V with 10 fF added on every stage output, against the 0.6 V row. The
constant-gm current is lowest there and the mixer port is bandwidth
limited, so a larger stage-2 load alone gained only 6 %. Stage 2 now has 40
tail units and a 20 um pair in 5 fingers, which gives 0.671 V with the
added load.

3.9 I and Q crosstalk in the first drawing (core, extracted, tt)
----------------------------------------------------------------

The first drawn core gave -0.88 degree of quadrature error at tt against
0.03 degree on the schematic. Each output coupled more to the other phase's
same-side net than to its opposite one, by 0.9 to 1.5 fF per stage. The
network resistors, the stage-2 loads and the neutralization MIMs were
reordered so that the imbalance fell to between -0.05 and +0.38 fF, and the
extracted core gives -0.37 degree.

3.10 Extracted stage loads above the estimates (core, extracted, ss_cold)
-------------------------------------------------------------------------

The drawn stage outputs carry 27 to 30 fF (IMID, QMID) and 15 to 17 fF
(LOI, LOQ) against about 6 and 9 fF in the wire estimates. LOI at ss_cold
reads 0.702 V on the extracted core against 0.756 V on the schematic, which
still clears the 0.6 V row because stage 2 was sized with 10 fF of margin
per output (3.8).

3.11 Layout rule faults met while drawing (lo_core.toml, drc and lvs)
---------------------------------------------------------------------

Tail drains and pair sources first landed on one tail bus, which broke via
spacing in both decks. They now land on separate lines joined by metal-3
jumpers outside the riser band. Metal-1 gaps under the tail source columns
(Magic met1.2), mcon not covered by li in the diffusion columns and at the
tap ends (KLayout ct.4), crossing metal-1 drops and neutralization MIMs
inside the riser band (capm.11, capm.2b_a) were each mended in the script. Bleeds first placed at
the tail-row ends shorted LOI_P to LOI_N once and added about 5 fF to each
output. They now sit beside the pair.

4 Mixer, tank and driver
========================

4.1 Drain swing over budget in the first cut (back-end design bench, tt)
------------------------------------------------------------------------

The first cut gave a swing share of 0.77 at +3.9 dB. The Q = 10 coil took
about 25 % of the drain power, and a 4fLO common mode added to the peak
current. The transformed load was raised to about 415 ohm per side and the
tank capacitors were moved.

4.2 Common mode at 4fLO on the tank (back-end design bench, tt)
---------------------------------------------------------------

The I and Q switch quads left 43 mV of 4fLO common mode on the tank, because
its MIM sat across the pair. Each side now has its own 1.8 pF to VDD.

4.3 Mirror currents short (back-end design bench, tt)
-----------------------------------------------------

The driver gave 7.5 mA and each mixer 1.88 mA, from channel-length
modulation at the low tail drain voltage. The mirror ratios are 171 for the
driver and 21 for the mixer.

4.4 Counter-intermodulation at ss_cold (back-end design bench, ss_cold)
-----------------------------------------------------------------------

The fLO - 3fBB term reached -40.2 dBc at ss_cold, with the mixer tails in
triode down to 0.08 V. The pair was widened from 480 to 720 um and the tails
from 320 to 640 um, which gave -50 dBc at tt and -43.4 dBc at ss_cold.

4.5 Junctions over 1.98 V at ff_hot (back-end design bench, ff_hot)
-------------------------------------------------------------------

The series MIM of the output match would have seen about 2.6 V, and the
driver cascodes and mixer switches more than 1.98 V against a bulk at VSS.
The series capacitor is split with a VDD/2 midpoint divider, the cascode and
switch bulks are tied to their sources, the cascode gates go to VDD, and the
poly resistor bodies sit at VDD where their ends do.

4.6 Driver swing share at the cold corners (path, ss_cold and cold crossings)
-----------------------------------------------------------------------------

The drain-current swing share reached 0.662 at ss_cold, 0.743 at ff_cold_hv
and 0.710 at ff_rhigh_cold_hv. The share is the pair's gm/ID times its gate
swing, and when cold the constant-gm current falls while gm/ID rises. The
pair was narrowed from 192 to 128 um, so that it runs in strong inversion,
and the tail raised from 8 to 14 mA at tt. The worst share over the
crossings is 0.568 (ff_rhigh_cold_hv, extracted core).

4.7 Conversion gain near 0 dB with resistors high, hot, at 1.62 V (path, ff_rhigh_hot_lv)
-----------------------------------------------------------------------------------------

The gain was +0.16 dB. The driver's gm followed 1/R through the
constant-gm bias, and the tank had been tuned so that the high-capacitance
corner cost 1.1 dB while the low one cost 0.1 dB. With the driver of 4.6
and the tank MIM 5 % smaller (28.8 um in place of 29.6 um) the case gives
2.40 dB on the schematic and 2.23 dB on the extracted core. The gain still moves by 1.6 dB over the resistor corners at tt,
from 2.8 dB before, because the transconductor's 1/R and the external
50 ohm load leave one net factor of R that no bias change removes.

4.8 Driver tail in triode on the first strong-inversion cut (path, tt)
----------------------------------------------------------------------

A 96 um pair gave 10.7 mA in place of 12 mA with the tail 4 mV into triode,
because the pair's larger gate-source drop pulled the tail node down. The
drop across XRB0 was raised from 0.31 to 0.53 V (10.5 kohm), which holds
the tail drain 0.1 V or more above its saturation voltage at every corner.

4.9 Gain lost at 1.62 V when hot (path, ff_hot_lv)
--------------------------------------------------

Cascodes narrowed with the pair took the gain at ff_hot_lv from 3.74 to
2.28 dB, because their larger gate-source drop left the pair near triode.
The cascodes stay at 192 um.

4.10 Transient stall with the kit's p-well diode (path and core, tt and ff_hot)
-------------------------------------------------------------------------------

sky130_fd_pr__model__parasitic__diode_pw2dn on the mixer sources and switch
commons made the path transient stop on "timestep too small", and one set of
them made the core bench four to five times slower. Its card gives a series
resistance near 1e-12 ohm at these areas, and a scratch copy with that
resistance at zero ran at normal speed. The p-well to deep n-well junctions
on signal nodes are therefore fixed capacitors taken from that card at the
tt bias (235 fF on each transconductor well, 36 fF on each switch well,
73 fF on each cascode well). The deep n-well to substrate and n-well to
substrate junctions are the kit's diodes.

4.11 Mixer tails at the slow crossings (path, ss_cold and ss_rlow_hot_lv)
-------------------------------------------------------------------------

The tail drains swing with the baseband and kept 26 mV above their
saturation voltage at ss_cold and went 15 mV into triode at ss_rlow_hot_lv.
The tails are twice as wide (1280 um at L = 1 um, so matching is no worse)
and the transconductor pair 1.5 times wider (1080 um), which gives 60 mV at
ss_cold and 31 mV or more at every slow crossing.

The runs of 4.1 to 4.5 used a design bench that drove the mixer
LO ports from trapezoid sources standing in for the limiters. That bench is
not kept. The path bench covers the same blocks on the real LO core.

5 Model
=======

5.1 Record one step short of its window (model bench, tt)
---------------------------------------------------------

The first seed runs stopped exactly at the end of the baseband period, and
ngspice's last time point fell a hair before it, so the coherent window
refused every record. Each model run now simulates half an LO cycle past
its window.

5.2 EVM moving with the noise draw (model tests)
------------------------------------------------

With the output noise drawn as samples, the EVM at an SNR near 50 dB moved by
0.3 dB between data seeds however many data symbols were added, because the
same draw in the two training symbols sets the channel estimate of every
symbol. The model now adds the noise as its expected error power, once in the
data symbol and half again through the training symbols.

5.3 Counter-intermodulation low in the model (model bench, ff_rhigh_hot_lv)
---------------------------------------------------------------------------

The model reads -56.9 dBc at ff_rhigh_hot_lv where the path reads -49.2 dBc,
and 1.8 to 2.5 dB low at tt, ss_cold and ff_hot. Its third-order term comes
from each transconductor's static transfer with the switches held, which
leaves out the switch quad's own distortion at the hot, low-supply corner.
This is not mended. The counter-intermodulation row is held on the
transistors, and at 10 dB below the test tone the term does not reach the
EVM. The figures are those of run B of the datasheet against run A.

6 Carrier-leak trim
===================

6.1 Whole-circuit runs five times slower with the first trim DAC (path, tt)
---------------------------------------------------------------------------

The first DAC drew every unit current source as a device of its own, 115
MOSFETs each, and a 15 ns slice of the path bench took 102 s of CPU against
12 s without the trim (29 s without the DACs alone). ngspice evaluates every
instance at every iteration, so the time follows the count of MOSFET
instances, whether they move or not. The DAC now builds each bit as one
instance whose m and mult carry the bit's whole area, so that the kit's
mismatch still scales with it, with one shared cascode per COM node: 56
instances, 30 s for the same slice.

6.2 COM load unequal and over 10 fF (dac, ff_rhigh_hot_lv)
----------------------------------------------------------

With eight switch drains on each COM node, the on switches fell into triode
where COM sits low, and the load reached 10.57 fF with 5.28 fF between P and
N. The switches now sit under one cascode per side, so each COM node sees one
cascode drain at every code: 4.26 fF or less and 0.057 fF apart at every
corner.

6.3 A 30-device DAC settles in 400 ns (dac settling bench, tt and ss_cold)
--------------------------------------------------------------------------

A cut to 30 instances (one switch per bit, the off current parked into VDD)
kept every DC figure but took 404 ns (tt) and 445 ns (ss_cold) to settle to
1/8 LSB after a step from code 0 to 255, against the two clocks of a
decision, because many cell drains moving at once kick the shared gate line.
It was not taken; the 56-instance DAC settles its mid-scale step in 13.7 ns
or less.

6.4 Untrimmed benches 4.8 times slower with the whole detector (path, tt)
--------------------------------------------------------------------------

With both DACs, the detector (53 MOSFETs) and the comparator (66) the path
bench's slice took 58 s against 12 s, which would take CI past an hour. The
specification's untrimmed benches now simulate ``dapix_idle``: the same
up-converter and DACs with the detector reduced to what the tank and the LO
ports see of it while DET_EN is low (``leak_detector_load``: its tap MIMs, the
input pair's gates and the eight down-mixer switches). The trim bench's leak
run simulates ``dapix`` whole.

6.5 DAC output slow after power-up (DAC start-up, tt)
-----------------------------------------------------

After a 1 us supply ramp the 56-instance DAC's output took 14.8 us to come
within 1/8 LSB, because its cell gate line (about 50 pF) charges from the
3.1 uA reference. The search starts 80 clocks (2.5 us at 32 MHz) after
START. This is not mended: the radio must hold START for 15 us after the
supply, and the item stands in signoff/pending.

6.6 Code pins 20 uV over 1.98 V (stress, ff_hot)
------------------------------------------------

The held code pins were driven from the ideal {vdd} source through 50 ohm,
while the circuit's supply node sits behind the bench's 0.1 ohm, so a DAC
inverter's gate stood above its own supply and the stress row read
1.98002 V at ff_hot. A logic output holds a pin to its own rails, so the
held pins now go through 50 ohm to the circuit's supply node or to ground.

6.7 Singular operating point with the DAC reference loads (startup, ss_cold)
----------------------------------------------------------------------------

The start-up bench loaded the new DAC reference outputs with diodes of
0.42 um fingers at L = 20 um, and the operating point failed at ss_cold with
a singular matrix at their sources. That bin of the kit's model does not
converge at ss. The loads now use 0.5 um fingers, as the DAC's cells do.

6.8 Detector read 180 degrees off its axis (trim, tt)
-----------------------------------------------------

With the detector's OUT_P on the comparator's IN_P, a 16-code step up of the
I DAC read +10.8 mV on the I axis with CHOP low and the mirror with CHOP
high, so the chopped term, and with it CMP, went low for a code above its
ideal value; the leak runs gave axis angles of 168 and 175 degrees and every
search ended with TRIM_FAIL. The detector's outputs are now crossed into the
comparator. The trim bench has not been run to its end with the crossing.
