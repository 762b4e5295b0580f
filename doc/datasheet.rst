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

2 Blocks
========

The blocks below are each one SPICE subcircuit in ``circuit/``. The currents
are the design allocations at tt. The lo_core figure was measured by the core
bench and the total by the path bench, both at tt in the run named in
section 5.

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
     - LO pin capacitors, trap capacitors, AC coupling, V_CM divider, network, four limiter stages
     - 5.23 mA (measured)
   * - quad_network
     - quad_network.spice
     - RC-CR network per side, unit resistors and capacitors
     - 0
   * - limiter
     - limiter.spice
     - CML stage, nfet pair, poly loads, tail of unit devices
     - 1 mA (stage 1), 1.5 mA (stage 2)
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
     - AC-coupled cascode pair, tail, split series MIM of the output match
     - 8 mA
   * - coil
     - coil.spice
     - L with series loss for Q = 10 at 2.44 GHz and 20 fF/nH to the substrate
     - 0
   * - dapix
     - dapix.spice
     - top level, coils and top-level wire estimates
     - 18.07 mA (measured)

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
Every figure is untrimmed. The corners of sign-off are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff,
1.98 V, 85 C, resistors and capacitors low).

5 Performance
=============

The table below gives every row of the specification and of the project with
its figure at each corner. All figures come from the run ``signoff run
signoff/dapix.toml`` of 2026-12-20, with every block as transistors on the
schematic with estimated wire capacitance. No figure comes from an extracted
layout yet, because the LO core is not drawn, and no figure comes from the
model, which is not built. The rows that the specification states on the
extracted core are therefore met on the schematic only.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Sideband rejection, 10 MHz tone
     - >= 30 dB
     - 72.3
     - 41.7
     - 49.6
     - schematic
   * - Sideband rejection, worst of 20 seeds, 38.125 MHz tone
     - >= 26 dB
     - 37.9
     -
     -
     - schematic
   * - Carrier rejection, worst of 20 seeds
     - >= 30 dB
     - 41.9
     -
     -
     - schematic
   * - Conversion gain
     - >= 0 dB
     - 4.76
     - 2.13
     - 5.15
     - schematic
   * - LO-3fBB counter-intermodulation
     - <= -35 dBc
     - -49.2
     -
     -
     - schematic
   * - Supply current at 1.8 V
     - <= 30 mA
     - 18.1
     -
     -
     - schematic
   * - EVM, 52-subcarrier 64-QAM OFDM
     - <= -25 dB
     - not built
     -
     -
     - model
   * - Bias start-up settling after a 1 us ramp
     - <= 2 us
     - 0.95
     - 1.18
     - 0.97
     - schematic
   * - Constant-gm loop gain, peak
     - <= -1 dB
     - -4.97
     - -5.17
     - -4.64
     - schematic
   * - Sideband rejection (stretch)
     - >= 35 dB
     - 72.3
     - 41.7
     - 49.6
     - schematic
   * - Output noise at 40 MHz offset (stretch)
     - <= -135 dBm/Hz
     - -146.2
     - -149.7
     - -144.6
     - schematic, .noise estimate
   * - Quadrature error at the limiter-2 outputs
     - within 2.5 deg
     - 0.03
     - 0.87
     - -0.20
     - schematic
   * - LOI and LOQ at the mixer ports, fundamental
     - >= 0.6 V
     - 0.817, 0.817
     - 0.627, 0.634
     - 1.077, 1.053
     - schematic
   * - LOQ over LOI at the mixer ports
     - within 0.1 dB
     - -0.001
     - 0.088
     - -0.196 (unmet)
     - schematic
   * - Driver drain-current swing over its half-tail
     - <= 0.6
     - 0.582
     - 0.662 (unmet)
     - 0.408
     - schematic

The output noise is an estimate. ngspice has no periodic noise analysis, so
the noise bench builds the path from its blocks with both stage-2 limiters
held hard to one side and runs .noise at fLO + 40 MHz. The LO input network
and limiter stage 1 are left out of that estimate, and the bench's own 50 ohm
loads are noiseless. A quiet output can also mean a dead path, so the bench
gives its figure only where the small-signal gain from BBI_P to the output is
above -10 dB (+5.5 dB at tt). The loop-gain bench likewise gives its figure
only where the bias carries current.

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

7 Plots
=======

The plots below are generated files. ``make plots`` writes them from the path
and core benches at tt and from the gm/ID sweep.

.. image:: plots/output_spectrum.png
.. image:: plots/lo_waveforms.png
.. image:: plots/gmid.png

8 Deviations from the plan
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

9 Open items
============

Every open row and every part not yet built is listed in ``signoff/pending``,
which CI prints: the EVM model and its agreement goals, the drawn and
extracted LO core with its layout fault, the model fault, the LO balance at
ff_hot, the driver swing at ss_cold, and the runs at the crossings of the
specification's ranges.
