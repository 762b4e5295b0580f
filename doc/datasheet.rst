.. ---------------------------------------------------------------------------
.. datasheet.rst  DAPIX 2.44 GHz I/Q up-converter datasheet
.. ---------------------------------------------------------------------------

=============================================
DAPIX 2.44 GHz I/Q up-converter, SKY130 1.8 V
=============================================

1 Description
=============

DAPIX converts I and Q baseband to a differential 2.44 GHz drive for an
external power amplifier. The LO enters through an AC coupling, an LC
low-pass match and a trap at 3fLO, and an RC-CR network of res_high_po and
cap_mim_m3_1 splits it into I and Q. The network's low-pass output drives the
I mixer and its high-pass output the Q mixer, so LOQ leads LOI by 90 degrees,
and with I = A cos and Q = A sin the wanted tone is the upper sideband. Two
CML limiter stages on each phase remove the amplitude error that the network
shows away from w = 1/RC. This is the technique of RF Transmitter Front-End
Design for IEEE 802.11a (translated from the Chinese title), section 3.4.

Two Gilbert cells with res_high_po degeneration between the sources of their
transconductor pairs (A transmitter front-end design for 5GHz WLAN
applications, section 2) sum their currents into a tank of one coil per side
to VDD, MIM tuning and a poly shunt that holds the loaded Q under 5. A
cascode differential pair drives 100 ohm differential through an output
L-match of shunt coils and series MIM capacitors. A constant-gm reference
with a start-up that turns off gives 50 uA to each block.

The LO core (input capacitors, V_CM generator, network and the four limiter
stages) is drawn by ``layout/lo_core.py`` and passes DRC, LVS and
extraction. Every bench simulates its extracted netlist, while the bias,
mixers, tank and driver stay schematics with estimated wire capacitance.

2 Blocks
========

The blocks below are each one SPICE subcircuit in ``circuit/``. The
currents of lo_core and of the whole path were measured at tt in the run of
section 5 (core and path benches), the others are design allocations.

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Contents
     - Current at tt
   * - bias
     - bias.spice
     - beta-multiplier with res_high_po, start-up, four 50 uA pfet outputs
     - 0.25 mA
   * - lo_core
     - lo_core.spice
     - LO pin capacitors, trap capacitors, AC coupling, V_CM divider, network, four limiter stages (drawn)
     - 6.56 mA (measured)
   * - quad_network
     - quad_network.spice
     - RC-CR network per side, unit resistors and capacitors
     - 0
   * - limiter
     - limiter.spice
     - CML stage, nfet pair, poly loads, tail and output bleeds of unit devices
     - 0.98 mA tail and 0.19 mA of bleeds (stage 1), 1.87 mA and 0.09 mA (stage 2)
   * - mixer
     - mixer.spice
     - Gilbert cell, degenerated transconductor with two tails
     - 2 mA each
   * - tank
     - tank.spice
     - MIM tuning to VDD and a poly shunt
     - 0
   * - driver
     - driver.spice
     - AC-coupled cascode pair in strong inversion, tail, split series MIM of the output match
     - 14 mA
   * - coil
     - coil.spice
     - L with series loss for Q = 10 at 2.44 GHz and 20 fF/nH to the substrate
     - 0
   * - dapix
     - dapix.spice
     - top level, coils and top-level wire estimates
     - 25.61 mA (measured)

The coils at the top level are listed below.

.. list-table::
   :header-rows: 1

   * - Coil
     - Between
     - Value
   * - LO series match
     - LO_P to lc_p, LO_N to lc_n
     - 7 nH
   * - 3fLO trap
     - trap_p and trap_n to VSS
     - 1.16 nH
   * - Tank
     - VDD to each mixer output
     - 2 nH
   * - Output match
     - VDD to each driver drain
     - 7 nH

3 Ports
=======

The top cell ``dapix`` has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
     - Bench drive or load
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - {vdd} through 0.1 ohm
   * - LO_P, LO_N
     - in
     - LO, AC-coupled inside
     - 2.44 GHz trapezoid, 0.3 V per side about 0 V, 60 ps 10-90 % edges, 50 ohm per side
   * - BBI_P, BBI_N, BBQ_P, BBQ_N
     - in
     - baseband, DC-coupled, common mode 0.9 V
     - 250 mV peak differential tone on each pair, 50 ohm per side
   * - RF_P, RF_N
     - out
     - AC-coupled inside by the output match
     - 50 ohm from each pin to VSS

4 Operating conditions
======================

The supply range is 1.62 to 1.98 V and the temperature range -20 to 85 C.
Every figure is untrimmed. The corners of sign-off are listed below. The
last two are crossings of the specification's ranges that needed a fix and
are kept in CI. The other crossings are run outside CI and recorded in
doc/crossings.rst.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low
   * - ff_rhigh_hot_lv
     - ff
     - 1.62 V
     - 85 C
     - high
   * - ff_cold_hv
     - ff
     - 1.98 V
     - -20 C
     - low

5 Performance
=============

The table below gives every row of the specification and of the project
with its figure at each corner. All figures come from the run ``signoff run
signoff/dapix.toml -j 7`` of 2026-12-20 (31 min on 8 cores, shared with the
crossing runs), listed per corner in ``build/signoff/dapix/spec/values.csv``.
In every bench that instantiates lo_core the run simulated Magic's
extraction of the drawn core (the run folders' cells.spice), marked
"extracted core" below. The bias, mixers, tank and driver are schematics
with estimated wire capacitance in every run. signoff's values.csv labels
these mixed netlists "schematic". No figure comes from the model, which is
not built.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_rhigh_hot_lv
     - ff_cold_hv
     - Source
   * - Sideband rejection, 10 MHz tone
     - >= 30 dB
     - 49.65
     - 40.68
     - 48.59
     - 48.07
     - 44.98
     - extracted core
   * - Sideband rejection, worst of 20 seeds, 38.125 MHz tone
     - >= 26 dB
     - 38.38
     - 
     - 
     - 
     - 
     - extracted core
   * - Carrier rejection, worst of 20 seeds
     - >= 30 dB
     - 44.95
     - 
     - 
     - 
     - 
     - extracted core
   * - Conversion gain
     - >= 0 dB
     - 6.00
     - 4.87
     - 4.56
     - 2.23
     - 7.61
     - extracted core
   * - LO-3fBB counter-intermodulation
     - <= -35 dBc
     - -54.56
     - 
     - 
     - 
     - 
     - extracted core
   * - Supply current at 1.8 V
     - <= 30 mA
     - 25.61
     - 
     - 
     - 
     - 
     - extracted core
   * - EVM, 52-subcarrier 64-QAM OFDM
     - <= -25 dB
     - not built
     - 
     - 
     - 
     - 
     - model
   * - Bias start-up settling after a 1 us ramp
     - <= 2 us
     - 0.95
     - 1.18
     - 0.97
     - 1.09
     - 0.90
     - schematic
   * - Constant-gm loop gain, peak
     - <= -1 dB
     - -4.97
     - -5.17
     - -4.64
     - -5.17
     - -4.86
     - schematic
   * - Sideband rejection (stretch)
     - >= 35 dB
     - 49.65
     - 40.68
     - 48.59
     - 48.07
     - 44.98
     - extracted core
   * - Output noise at 40 MHz offset (stretch)
     - <= -135 dBm/Hz
     - -146.0
     - -148.0
     - -146.2
     - -148.2
     - -144.9
     - schematic, .noise estimate
   * - Quadrature error at the limiter-2 outputs
     - within 2.5 deg
     - -0.37
     - 1.06
     - -0.58
     - 0.24
     - -1.18
     - extracted core
   * - LOI at the mixer ports, fundamental
     - >= 0.6 V
     - 0.947
     - 0.703
     - 1.229
     - 0.883
     - 0.996
     - extracted core
   * - LOQ at the mixer ports, fundamental
     - >= 0.6 V
     - 0.945
     - 0.712
     - 1.188
     - 0.908
     - 0.978
     - extracted core
   * - LOQ over LOI at the mixer ports
     - within 0.1 dB
     - -0.013
     - 0.117 (unmet)
     - -0.290 (unmet)
     - 0.237 (unmet)
     - -0.154 (unmet)
     - extracted core
   * - Largest voltage between two terminals of a MOSFET or MIM
     - <= 1.98 V
     - 1.798
     - 1.618
     - 1.976
     - 1.618
     - 1.977
     - extracted core
   * - Driver drain-current swing over its half-tail
     - <= 0.6
     - 0.370
     - 0.492
     - 0.218
     - 0.279
     - 0.452
     - extracted core

The same run gives the path figures below at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff_rhigh_hot_lv
     - ff_cold_hv
   * - Wanted sideband at the load, differential peak (V)
     - 0.499
     - 0.438
     - 0.423
     - 0.323
     - 0.600
   * - Carrier rejection, nominal (dB)
     - 91.6
     - 80.6
     - 103.4
     - 99.2
     - 94.9
   * - Counter-intermodulation (dBc)
     - -54.6
     - -48.4
     - -62.1
     - -49.2
     - -54.4
   * - Supply current (mA)
     - 25.61
     - 18.34
     - 37.33
     - 23.27
     - 28.53
   * - LO core current (mA)
     - 6.56
     - 4.62
     - 9.58
     - 5.91
     - 7.49

The drawn core is signed off by ``signoff run signoff/lo_core.toml`` of
2026-12-20 (SIGNOFF PASS, 3 min), with the figures below.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
   * - DRC, KLayout deck and Magic's full rules
     - no violation
   * - LVS, Magic and netgen
     - 60 devices and 13 ports match
   * - Cell size
     - 99.45 x 158.70 um, 15783 um2
   * - Extracted wiring capacitance
     - 934.6 fF
   * - ILIM_P and QLIM_P (network P outputs)
     - 33.00 and 32.79 fF, difference -0.21 fF (row within 1 fF)
   * - ILIM_N and QLIM_N (network N outputs)
     - 32.49 and 32.05 fF, difference -0.45 fF (row within 1 fF)
   * - Quadrature error, tt, ss_cold, ff_hot
     - -0.37, 1.06, -0.58 deg (row within 2.5 deg)
   * - Planted fault lo_core_detour
     - caught by network_cap_balance_p at +2.53 fF

The crossings of the specification's ranges (eleven corners beyond the
five above, a sine LO and 40 ps edges at the three main corners, and supply
ramps of 10 ns and 1 ms) were run once by ``make crossings`` on 2026-12-20
and are recorded in doc/crossings.rst. Over all of them the sideband
rejection is 37.2 dB or more, the conversion gain 2.23 dB or more, the
swing share 0.568 or less, the quadrature error within 1.79 degrees, the
LO swing 0.69 V or more and the largest terminal voltage 1.978 V or less.
Only the LO balance misses, as at the sign-off corners, by up to 0.456 dB
(ff_hot with a sine LO).

The output noise is an estimate. ngspice has no periodic noise analysis, so
the noise bench builds the path from its blocks with both stage-2 limiters
held hard to one side and runs .noise at fLO + 40 MHz. The LO input network
and limiter stage 1 are left out of that estimate, and the bench's own 50 ohm
loads are noiseless. A quiet output can also mean a dead path, so the bench
gives its figure only where the small-signal gain from BBI_P to the output is
above -10 dB. The loop-gain bench likewise gives its figure only where the
bias carries current.

6 Measurement
=============

Every RF figure comes from coherent transient records. The path bench settles
for 40 ns and records one baseband period (244 LO cycles at 10 MHz). The
mismatch bench records one period of 38.125 MHz (64 LO cycles) after the same
settling, with 20 fixed seeds at tt. The extraction in ``dapix.coherent``
takes ngspice's own time points, integrates the piecewise-linear waveform
against exp(-j w t) exactly, segment by segment, with no window, and refuses
a record that is not a whole number of baseband periods or that ends early.
A swapped I/Q pair reads as a negative sideband rejection. The core bench
takes the fundamentals of the limiter-2 outputs over 20 LO cycles in the same
way, and also the phase of their zero crossings.

The stress bench runs the whole path with the 38.125 MHz tone and saves every
node. ``dapix.stress`` flattens the netlist that the run simulated, schematic
or extracted, down to the kit's devices, and takes the largest voltage
between any two terminals of each MOSFET and MIM over one baseband period
after 40 ns of settling. The core bench also prints the plain capacitance on
the network outputs of the netlist it ran, which for the drawn core is the
extraction.

7 Layout
========

The LO core is drawn by ``layout/lo_core.py`` with gdstk and written by
``make gds``. The input MIMs sit at the bottom of the cell, the divider and
bias resistors and the NIN and VCM buses above them, then the network, the
shielded ILIM and QLIM buses, limiter stage 1 and limiter stage 2. The
network's resistors sit in the middle of one row and its capacitors outside
them, each row mirror-symmetric about the cell's axis, so the I and Q
branches share one centroid. Every network MIM has its bottom plate on NIN
or VCM. In each limiter stage the pair fingers and tail units of I and Q are
interleaved in mirror order about the same axis. Network-to-stage-1 and
stage-1-to-stage-2 routes are equal-length metal-3 risers, each between two
VSS shields. VDD and VSS run on metal-2 spines at both sides and IB_LO on
metal-3 lines. The coils are outside the cell, at LC_P, LC_N, TRAP_P and
TRAP_N.

.. image:: plots/lo_core_layout.png

8 Plots
=======

The plots below are generated files. ``make plots`` writes them from the
path and core benches at tt, the gm/ID sweep and the layout. The spectrum
and LO waveforms shown were drawn by ``dapix.plots`` from the tt records of
the run of section 5.

.. image:: plots/output_spectrum.png
.. image:: plots/lo_waveforms.png
.. image:: plots/gmid.png

9 Deviations from the plan
==========================

By calculation from the match values and the coil loss, the output match
presents about 570 ohm differential at the driver drains rather than 300 to
400 ohm. With coils of Q = 10 the window could not give
+5 dB and a drain swing of 0.6 of the half-tail together, and the swing share
is the figure that the plan's window was meant to hold. The mixer switches,
transconductors and driver cascodes have their bulk tied to their sources,
which needs deep n-well when they are drawn, so that no junction sees more
than 1.98 V when the drains swing above VDD at ff_hot. Calculated from the component
values, the common-mode time constant of the LO AC coupling through the V_CM
divider is about 8 ns, over the 4 ns rule. The antiphase LO does not excite
it, and the differential time constant is 3.1 ns.

The supply current at tt is 25.6 mA against the plan's 17.5 mA. The driver
takes 14 mA in place of 8 mA, so that its pair runs in strong inversion and
the swing share stays under 0.6 where the constant-gm current is lowest, and
the LO core takes 6.6 mA in place of 5.2 mA for its larger stage 2 and the
bleeds. The back-end gain still follows the poly sheet resistance by 1.6 dB
over the resistor corners at tt, because the transconductors' 1/R and the
external 50 ohm load leave one factor of R that no bias change removes. The
p-well to deep n-well junctions on signal nodes are fixed capacitors taken
from the kit's diode_pw2dn card at the tt bias, because that kit instance
stalls the transient (doc/failures.rst, 4.10).

10 Open items
=============

Every open row and every part not yet built is listed in
``signoff/pending``, which CI prints: the EVM model and its agreement goals,
the model fault, and the LO balance. The LO balance misses at four of the
five corners on the extracted core (-0.290 dB at ff_hot) after three
recorded attempts (doc/attempts).
