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

A Python model of the errors and noise (section 6) predicts the EVM of
64-QAM OFDM from block runs at each corner, including 20 mismatch seeds, and
agrees with the transistors on sideband rejection within 0.4 dB.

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

5.1 Summary
-----------

The table below gives every row of the specification and of the project
with its limit, its worst corner, its margin, where the figure comes from,
and the run that made it. The runs are listed after the table. "Extracted
core" means that the run simulated Magic's extraction of the drawn LO core
(the run folders' cells.spice) with the bias, mixers, tank and driver as
schematics with estimated wire capacitance. signoff's values.csv labels
these mixed netlists "schematic". "Model" figures come from the Python
model of section 6, fed by block runs on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 11 14 10 9 16 10

   * - Row
     - Limit
     - Worst corner
     - Figure
     - Margin
     - Source
     - Run
   * - Sideband rejection, 10 MHz tone, tt
     - >= 30 dB
     - tt
     - 49.65
     - 19.65
     - extracted core
     - A
   * - Sideband rejection, 10 MHz tone, every corner
     - >= 30 dB
     - ss_cold
     - 40.68
     - 10.68
     - extracted core
     - A
   * - Sideband rejection, worst of 20 seeds, 38.125 MHz, tt
     - >= 26 dB
     - tt, seed 18
     - 38.38
     - 12.38
     - extracted core
     - A
   * - Carrier rejection, worst of 20 seeds, tt
     - >= 30 dB
     - tt, seed 11
     - 44.95
     - 14.95
     - extracted core
     - A
   * - Conversion gain
     - >= 0 dB
     - ff_rhigh_hot_lv
     - 2.23
     - 2.23
     - extracted core
     - A
   * - LO-3fBB counter-intermodulation, tt
     - <= -35 dBc
     - tt
     - -54.56
     - 19.56
     - extracted core
     - A
   * - Supply current at 1.8 V, tt
     - <= 30 mA
     - tt
     - 25.61
     - 4.39
     - extracted core
     - A
   * - EVM, 52-subcarrier 64-QAM OFDM, worst of 20 seeds
     - <= -25 dB
     - ss_cold (seed 20)
     - -30.52
     - 5.52
     - model
     - B
   * - Bias start-up after a 1 us ramp
     - <= 2 us
     - ss_cold
     - 1.18
     - 0.82
     - schematic
     - A
   * - Constant-gm loop gain, peak
     - <= -1 dB
     - ff_hot
     - -4.64
     - 3.64
     - schematic
     - A
   * - Sideband rejection (stretch)
     - >= 35 dB
     - ss_cold
     - 40.68
     - 5.68
     - extracted core
     - A
   * - Output noise at 40 MHz offset (stretch)
     - <= -135 dBm/Hz
     - ff_cold_hv
     - -144.9
     - 9.9
     - schematic, .noise estimate
     - A
   * - Model against transistors, sideband rejection, tt
     - within 2 dB
     - tt
     - 0.25
     - 1.75
     - model and extracted core
     - A, B
   * - Model against transistors, sideband rejection, ss_cold
     - within 2 dB
     - ss_cold
     - 0.40
     - 1.60
     - model and extracted core
     - A, B
   * - Model against transistors, sideband rejection, ff_hot
     - within 2 dB
     - ff_hot
     - 0.13
     - 1.87
     - model and extracted core
     - A, B
   * - Quadrature error at the limiter-2 outputs
     - within 2.5 deg
     - ff_cold_hv
     - -1.18
     - 1.32
     - extracted core
     - A, C
   * - LOI at the mixer ports, fundamental
     - >= 0.6 V
     - ss_cold
     - 0.703
     - 0.103
     - extracted core
     - A
   * - LOQ at the mixer ports, fundamental
     - >= 0.6 V
     - ss_cold
     - 0.712
     - 0.112
     - extracted core
     - A
   * - LOQ over LOI at the mixer ports
     - within 0.1 dB
     - ff_hot
     - -0.290
     - -0.190 (unmet)
     - extracted core
     - A
   * - Largest voltage between two terminals of a MOSFET or MIM
     - <= 1.98 V
     - ff_cold_hv
     - 1.977
     - 0.003
     - extracted core
     - A
   * - Driver drain-current swing over its half-tail
     - <= 0.6
     - ss_cold
     - 0.492
     - 0.108
     - extracted core
     - A
   * - Network output capacitance difference, P side
     - within 1 fF
     - every corner
     - -0.21
     - 0.79
     - extracted layout
     - C
   * - Network output capacitance difference, N side
     - within 1 fF
     - every corner
     - -0.45
     - 0.55
     - extracted layout
     - C

The runs are the following.

.. list-table::
   :header-rows: 1
   :widths: 6 60 34

   * - Run
     - Command
     - Date and result
   * - A
     - ``signoff run signoff/dapix.toml -j 7``
     - 2026-12-20, before the model bench was added. No circuit has changed
       since.
   * - B
     - ``signoff sim signoff/dapix.toml model --corner CORNER`` at each of the
       five corners
     - 2026-12-20, five runs of about 3 to 6 minutes
   * - C
     - ``signoff run signoff/lo_core.toml``
     - 2026-12-20, SIGNOFF PASS
   * - D
     - ``make crossings`` (``python3 -m dapix.crossings run`` then ``report``)
     - 2026-12-20 and 2026-12-21, doc/crossings.rst
   * - CI
     - ``.ci/run`` in a clean clone of 2c1678a with an empty HOME
     - 2026-12-21, 30 min, SIGNOFF OPEN for dapix (the LO balance only) and
       SIGNOFF PASS for lo_core. Every figure of runs A and B came out the
       same to the printed digits, and both planted circuit faults were
       caught (EVM -23.5 to -19.3 dB under mixer_q_bias)

5.2 Figures at each corner
--------------------------

The table below gives the rows at each corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_rhigh_hot_lv
     - ff_cold_hv
     - Run
   * - Sideband rejection, 10 MHz tone (dB)
     - >= 30
     - 49.65
     - 40.68
     - 48.59
     - 48.07
     - 44.98
     - A
   * - Conversion gain (dB)
     - >= 0
     - 6.00
     - 4.87
     - 4.56
     - 2.23
     - 7.61
     - A
   * - EVM, worst of 20 seeds (dB)
     - <= -25
     - -34.33
     - -30.52
     - -35.16
     - -34.28
     - -33.06
     - B
   * - Bias start-up (us)
     - <= 2
     - 0.95
     - 1.18
     - 0.97
     - 1.09
     - 0.90
     - A
   * - Constant-gm loop gain, peak (dB)
     - <= -1
     - -4.97
     - -5.17
     - -4.64
     - -5.17
     - -4.86
     - A
   * - Output noise at 40 MHz offset (dBm/Hz)
     - <= -135
     - -146.0
     - -148.0
     - -146.2
     - -148.2
     - -144.9
     - A
   * - Quadrature error at the limiter-2 outputs (deg)
     - within 2.5
     - -0.37
     - 1.06
     - -0.58
     - 0.24
     - -1.18
     - A
   * - LOI at the mixer ports (V)
     - >= 0.6
     - 0.947
     - 0.703
     - 1.229
     - 0.883
     - 0.996
     - A
   * - LOQ at the mixer ports (V)
     - >= 0.6
     - 0.945
     - 0.712
     - 1.188
     - 0.908
     - 0.978
     - A
   * - LOQ over LOI (dB)
     - within 0.1
     - -0.013
     - 0.117 (unmet)
     - -0.290 (unmet)
     - 0.237 (unmet)
     - -0.154 (unmet)
     - A
   * - Largest terminal voltage (V)
     - <= 1.98
     - 1.798
     - 1.618
     - 1.976
     - 1.618
     - 1.977
     - A
   * - Driver swing share
     - <= 0.6
     - 0.370
     - 0.492
     - 0.218
     - 0.279
     - 0.452
     - A

Run A also gives the path figures below at each corner.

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

5.3 Drawn core
--------------

Run C signs off the drawn core with the figures below.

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

5.4 Crossings
-------------

The crossings of the specification's ranges (eleven corners beyond the
five above, a sine LO and 40 ps edges at the three main corners, and supply
ramps of 10 ns and 1 ms) are run D and are recorded in doc/crossings.rst.
Over all of them the sideband rejection is 37.2 dB or more, the conversion
gain 2.23 dB or more, the swing share 0.568 or less, the quadrature error
within 1.79 degrees, the LO swing 0.69 V or more and the largest terminal
voltage 1.978 V or less. Only the LO balance misses, as at the sign-off
corners, by up to 0.456 dB (ff_hot with a sine LO). The model bench at the
13 corners of the crossing configuration gives an EVM of -29.4 dB or lower
(ss_rlow_cold_lv, limit -25 dB), and its sideband rejection lies within
0.76 dB of the path bench's at every one of them.

The output noise is an estimate. ngspice has no periodic noise analysis, so
the noise bench builds the path from its blocks with both stage-2 limiters
held hard to one side and runs .noise at fLO + 40 MHz. The LO input network
and limiter stage 1 are left out of that estimate, and the bench's own 50 ohm
loads are noiseless. A quiet output can also mean a dead path, so the bench
gives its figure only where the small-signal gain from BBI_P to the output is
above -10 dB. The loop-gain bench likewise gives its figure only where the
bias carries current.

6 Error and noise model
=======================

6.1 Equations
-------------

``dapix.model`` takes the up-converter in complex baseband at the tank. With
c_I and c_Q each mixer's complex conversion gain, t the transconductor's
static transfer normalised to unit slope and C the carrier, the tank carries

    z = c_I t_I(I) + c_Q t_Q(Q) + C

Ideal mixers have c_Q = j c_I. Writing c_Q = j c_I G with G = g exp(jp), and
x = I + jQ, the linear part is z = alpha x + beta x* with
alpha = c_I (1 + G)/2 and beta = c_I (1 - G)/2, so a tone at +f leaves an
image at -f and the sideband rejection is
(1 + 2g cos p + g^2)/(1 - 2g cos p + g^2). The gains are measured at both
sidebands of a 38.125 MHz tone and taken linear in frequency between them.
The driver maps the tank envelope to the output by its measured AM-AM and
AM-PM, y = H(|z|) z. The test tone (10 MHz, 250 mV peak on I and Q) gives
the sideband rejection, carrier rejection, counter-intermodulation and
gain. The EVM is that of IEEE 802.11a 64-QAM OFDM (48 data and 4 pilot
subcarriers at 312.5 kHz, 400 symbols, eight times oversampled) at an
average power 10 dB below the test tone's, demodulated with ideal timing and
equalised per subcarrier from the two long training symbols. The output
noise enters as its expected error power over each subcarrier's bin. The
carrier falls on the unused centre subcarrier and is given apart. With the
image alone the EVM is 3.01 dB minus the sideband rejection, because the
training symbols carry the image into the channel estimate as well.

6.2 Block runs
--------------

The model bench is one command (``python3 -m dapix.model_bench``) that
simulates the blocks below at signoff's corner through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, with the LO core extracted, four runs at a time, each in a
folder of its own. The block figures go to blocks.json in the run folder,
and the model reads them back from there.

.. list-table::
   :header-rows: 1
   :widths: 18 24 58

   * - Runs
     - Deck
     - Gives
   * - tone_i, tone_q
     - benches/model/upconverter.sp
     - Each mixer's complex gain at both sidebands, taken alone: a 38.125 MHz
       tone on one pair, the other at its common mode, the real LO core
       driving both switch quads, 12 LO cycles of settling and one baseband
       period recorded at the tank. Also the LO fundamentals at the mixer
       ports (quadrature error and limiter residual)
   * - nominal, seed01 to seed20
     - benches/model/upconverter.sp
     - The I/Q tone at 152.5 MHz (16 LO cycles), without mismatch and with 20
       fixed seeds. Each seed's G against the nominal run's multiplies the
       nominal c_Q, and its carrier bin (offsets and LO leak) becomes C
   * - held
     - benches/model/held.sp
     - The noise bench's path with both stage-2 limiters held: .noise at nine
       points over fLO +- 8.125 MHz, and each transconductor's static transfer
       over +-312.5 mV differential
   * - driver00 to driver13
     - benches/model/driver.sp
     - The driver behind the real tank and coils, driven by the mixers'
       current as a bench source at 14 levels from 50 uA to 4.5 mA peak,
       giving AM-AM and AM-PM against the tank amplitude. The sweep ends 9 dB
       or more above the test tone's tank amplitude at every corner

The agreement goals use the nominal blocks. The EVM row takes the worst of
the nominal part and its 20 seeds, so that a part that just meets the
mismatch rows (26 dB) would print about -23 dB.

6.3 Results
-----------

The table below gives the model's figures at each corner from run B, with
the transistor figures of run A beside those that have one.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff_rhigh_hot_lv
     - ff_cold_hv
   * - Sideband rejection, model (dB)
     - 49.40
     - 41.08
     - 48.72
     - 48.15
     - 44.60
   * - Sideband rejection, transistors (dB)
     - 49.65
     - 40.68
     - 48.59
     - 48.07
     - 44.98
   * - Model minus transistors (dB)
     - -0.25
     - 0.40
     - 0.13
     - 0.09
     - -0.38
   * - EVM, nominal (dB)
     - -44.02
     - -37.54
     - -44.15
     - -44.33
     - -37.97
   * - EVM, worst of 20 seeds (dB)
     - -34.33 (seed 18)
     - -30.52 (seed 20)
     - -35.16 (seed 18)
     - -34.28 (seed 20)
     - -33.06 (seed 18)
   * - Sideband rejection, worst seed, model (dB)
     - 38.09
     - 33.68
     - 38.80
     - 37.39
     - 37.74
   * - Carrier rejection, worst seed, model (dB)
     - 44.41
     - 44.24
     - 43.51
     - 41.96
     - 45.21
   * - Carrier on the centre subcarrier, worst (dBc of the OFDM power)
     - -33.9
     - -34.1
     - -33.1
     - -31.9
     - -34.3
   * - Baseband-referred offset, worst seed (mV)
     - 1.46
     - 1.70
     - 1.46
     - 2.22
     - 1.30
   * - Conversion gain, model and transistors (dB)
     - 5.87, 6.00
     - 4.77, 4.87
     - 4.46, 4.56
     - 2.10, 2.23
     - 7.53, 7.61
   * - Counter-intermodulation, model and transistors (dBc)
     - -57.1, -54.6
     - -50.2, -48.4
     - -64.6, -62.1
     - -56.9, -49.2
     - -54.0, -54.4
   * - LO quadrature error at the mixer ports (deg)
     - -0.32
     - 1.16
     - -0.58
     - 0.40
     - -1.15
   * - LOQ over LOI at the mixer ports (dB)
     - -0.013
     - 0.122
     - -0.283
     - 0.245
     - -0.154
   * - Mixer gain ratio, Q over I (dB)
     - -0.002
     - 0.003
     - -0.051
     - 0.059
     - -0.008
   * - Mixer phase, Q against I (deg)
     - -0.10
     - -0.15
     - 0.28
     - -0.16
     - 0.39
   * - Driver compression at the test tone (dB)
     - 0.23
     - 0.21
     - 0.20
     - 0.10
     - 0.66
   * - Output noise over the channel, estimate (dBm/Hz)
     - -146.2
     - -147.7
     - -146.7
     - -148.0
     - -145.4

The model agrees with the transistors on sideband rejection within 0.40 dB
at every corner, against the goals' 2 dB at tt, ss_cold and ff_hot. The
EVM is set by the image. The closed form above gives it from the worst
seed's rejection within 0.2 dB at four corners. At ff_cold_hv, where the
driver compresses by 0.66 dB at the test tone, the OFDM peaks add 1.7 dB.

6.4 Limits of the model
-----------------------

The model reads the counter-intermodulation 7.7 dB below the transistors at
ff_rhigh_hot_lv and within 2.5 dB at the other corners, because it takes
the mixers' third-order term from the static transfer with the switches
held and so leaves out the switch quad's own distortion. At 10 dB below the test tone
that term sits near -75 dBc and does not reach the EVM. The nominal carrier
rejection of the model (70 to 74 dB) is lower than the path's (81 to 103
dB), because the short 152.5 MHz record still holds a little of the LO
coupling's common-mode settling. The carrier of the worst seed (42 to 45 dB)
is far above both. The mismatch seeds are the model's own draws on its own
decks, so seed N of the model is not seed N of the mismatch bench. The
output noise is the .noise estimate with the switches held, as in section
5.4.

7 Measurement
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

The model bench's tone runs use the same extraction. They settle for 12 LO
cycles only, since the LO starts at its mean and the baseband at its
operating point, as in the core bench.

8 Layout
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

9 Plots
=======

The plots below are generated files, each naming the records it came from.
``make plots`` writes them from the records of a sign-off run (by default
the last ``signoff run signoff/dapix.toml``). The ones shown were drawn by
``dapix.plots`` from the tt path and core records and the mismatch post logs
of run A, and from the five block records of run B.

.. image:: plots/output_spectrum.png
.. image:: plots/evm_constellation.png
.. image:: plots/mismatch_seeds.png
.. image:: plots/driver_am_am.png
.. image:: plots/lo_waveforms.png
.. image:: plots/gmid.png

The core layout is shown in section 8.

10 Deviations from the plan
===========================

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

11 Open items
=============

The open rows and parts are listed in ``signoff/pending``, which CI prints.
The LO balance misses at four of the five corners on the extracted core
(-0.290 dB at ff_hot) after three recorded attempts (doc/attempts) and stands
as out of reach with its best figure. The trim rows of section 12.5 that miss
stand there with their cause, as do the closed loop of section 12.7, the
axis angle at the crossings, and the DAC's start-up time (doc/failures.rst,
6.5).

12 Carrier-leak trim
====================

12.1 Loop
---------

A current DAC at each mixer's switch sources adds a DC current between COM_P
and COM_N. The switches commutate it like the transconductor's own current,
so each code moves the carrier at the RF port along its mixer's LO phase, and
the two codes cancel any leak within their range. A detector taps the tank,
swaps the tapped pair with CHOP, down-converts it with LOI and with LOQ, and
after gain and a low-pass drives an auto-zeroed comparator. The trim logic
(``rtl/trim.sv``) searches both codes from the comparator's decisions, checks
that the loop responds, holds the codes and turns the detector off.

The chopper changes the sign of the carrier's term and of nothing after it,
so each decision auto-zeroes the comparator with CHOP low and compares with
CHOP high: the comparator sees twice the carrier's projection and none of the
offsets behind the chopper. CMP high means that the projection on the
selected axis is positive, that is the code under trial is above its ideal
value.

12.2 Analog top
---------------

The top cell ``dapix`` adds the pins below to those of section 3. The
benches drive them as the logic does, through 50 ohm with 1 ns edges at CMOS
levels. The specification's untrimmed benches hold both codes at mid-scale
with the detector off, and simulate ``dapix_idle`` (section 12.6).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - CODE_I7 to CODE_I0, CODE_Q7 to CODE_Q0
     - in
     - DAC codes, offset binary, 128 is zero correction
   * - CHOP
     - in
     - swaps the tapped pair ahead of the down-mixers
   * - SEL_Q
     - in
     - low: I axis, high: Q axis
   * - AZ, LATCH
     - in
     - comparator auto-zero, and its decision on the rising edge
   * - DET_EN
     - in
     - detector and comparator on; under 1 uA when low
   * - CMP
     - out
     - decision, held until the next LATCH

The trim blocks are listed below with their currents at tt.

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Contents
   * - trim_dac
     - trim_dac.spice
     - 8-bit offset-binary current steering, each bit one instance of L = 40 um (two 20 um devices in series) whose m carries its whole area, one cascode per COM node, fixed units so that mid-scale is zero; 3.1 uA reference from the bias
   * - leak_detector
     - leak_detector.spice
     - tap MIMs on the tank, transconductor, chopper, I and Q down-mixers, axis rotation by 0.367 of the other quad, gain and low-pass; 20 uA reference
   * - comparator
     - comparator.spice
     - two auto-zeroed preamplifier stages and a latch; 5 uA reference
   * - leak_detector_load
     - leak_detector_load.spice
     - the idle detector's load on the tank and the LO ports, for dapix_idle

12.3 Trim logic
---------------

The logic is a macro of sky130_fd_sc_hd cells. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - in
     - 16 to 40 MHz, 32 MHz nominal; every register runs on a gated copy
   * - RST_N
     - in
     - asynchronous reset, low active, released through two flip-flops
   * - START
     - in
     - asynchronous; a rising edge, through three flip-flops, starts a search; ignored after DONE until reset
   * - CMP
     - in
     - comparator decision, sampled at the clock edge that ends the decide step
   * - DONE
     - out
     - codes held, clock gated, detector off
   * - TRIM_FAIL
     - out
     - high with DONE when the final check fails; both codes are then 128
   * - CODE_I[7:0], CODE_Q[7:0]
     - out
     - offset binary, 128 in reset
   * - CHOP, SEL_Q, AZ, LATCH, DET_EN
     - out
     - detector and comparator controls, each straight from a register

The sequence is given below. Each decision is apply 2 clocks, auto-zero 2
(CHOP low, AZ high), compare 2 (CHOP high) and decide 1 (LATCH high), and the
next trial code is set at the edge that samples CMP.

.. list-table::
   :header-rows: 1

   * - Step
     - Clocks
     - Action
   * - Reset
     - none
     - codes 128; DET_EN, DONE, TRIM_FAIL and the controls low
   * - Wait
     - 3 + 80
     - START synchronised, then DET_EN high while the bias and detector settle
   * - Rounds
     - 7 per decision
     - at most ten rounds of an I pass and a Q pass, windows of 8, 8, 7, 6, 5, 4 and then 3 bits about the held code, shifted inside 0 to 255; the search stops after the first 3-bit round that moves neither code, and where round ten still moves, each code goes to the midpoint of that round's start and end
   * - Check
     - 84
     - on each axis three decisions at the held code plus 8, which must read above, and three at minus 8, which must read below; a held code within 8 codes of a rail fails
   * - Done
     - at most 867 after START
     - clock gated; codes held, or 128 and 128 with TRIM_FAIL

12.4 Verification
-----------------

The search at transistor level takes 15 to 28 us of the whole circuit, too
long for CI at every corner, so CI runs the logic against figures taken from
transistor runs. The benches are listed below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - What it does
   * - logic
     - command, no corners
     - ``dapix.logic_bench``: Icarus runs rtl/trim.sv and the gate netlist of the stock flow's synthesis in ``benches/logic/trim_tb.sv`` around a model of the loop (leak, binary-weighted DAC steps with errors up to 0.5 LSB, axis angles of 0, 15, 30 and 35 degrees, a detector offset that only the chopper removes, comparator offset and seeded noise), over 278 fixed-seed cases and 5 reset tests at each level, and prints the failures
   * - flow
     - command, no corners
     - ``flow/run_flow.sh``: the stock OpenROAD flow on sky130hd at 40 MHz with CORNERS = slow fast and a 5 % derate, then routing violations, setup slack at ss_100C_1v60 and hold slack at ff_n40C_1v95
   * - dac
     - deck, every corner, 20 seeds at tt
     - ``benches/dac.sp``: one DAC on a mixer with its LO held, all 256 codes in one DC sweep, referred to the baseband by the mixer's transconductance from the same run
   * - trim
     - command, tt in CI
     - ``dapix.trim_bench``: on the nominal part, a leak run of ``dapix`` with the baseband at its common mode, the codes at mid-scale and 16 codes up on each axis, and the detector read on both axes (40 ns windows, two in each of four runs after 40 ns of settling); the DACs' cell currents from an operating point; the detector's decision noise and the comparator's residual offset from ``benches/detector/det_noise.sp`` (.noise with the switches held, an estimate); then the search of rtl/trim.sv in Icarus with those figures and the noise drawn from a fixed seed; then a tone run of ``dapix_idle`` at the held codes. At tt four mismatch seeds add their own leak, code steps, DAC cells and comparator offset, and keep the nominal detector

The trim bench runs at tt alone in CI, because the leak runs of the whole
``dapix`` (four runs of 120 ns, in parallel) take about 35 minutes of CPU at
each corner. Its other corners are not run yet and stand in
signoff/pending.

The figures are referred to the baseband input where the plan states them
so: the DAC's LSB and range by the mixer's transconductance, the decision
error by the detector's chopped gain per volt of baseband along its axis.

12.5 Figures
------------

The DAC's figures at each corner are given below. They come from the dac
bench in run E, the clean-clone CI run of 2026-12-21 on commit 5c14919,
whose circuit equals the landed one. The worst of 20 mismatch seeds at tt is
a step error of 0.337 LSB and a mid-scale error of 0.166 LSB.

.. list-table::
   :header-rows: 1

   * - Corner
     - LSB (mV)
     - Range (mV)
     - Step error (LSB)
     - Mid-scale (LSB)
     - COM load (fF)
     - COM P-N (fF)
   * - tt
     - 0.0449
     - 5.71
     - 0.0023
     - 0.0012
     - 4.05
     - 0.016
   * - ss_cold
     - 0.0362
     - 4.59
     - 0.0051
     - 0.0021
     - 4.26
     - 0.007
   * - ff_hot
     - 0.0573
     - 7.28
     - 0.0021
     - 0.0010
     - 3.89
     - 0.056
   * - ff_rhigh_hot_lv
     - 0.0506
     - 6.42
     - 0.0031
     - 0.0015
     - 3.97
     - 0.011
   * - ff_cold_hv
     - 0.0421
     - 5.34
     - 0.0017
     - 0.0008
     - 3.83
     - 0.025

The logic bench ran 556 search cases (278 at RTL and 278 on the gate
netlist of the flow's synthesis) and 10 reset tests with no failure, and
its planted fault (the Q decision taken with the wrong sign) gave 490
failures. The flow gave no routing violation, +5.632 ns of setup slack at
ss_100C_1v60 and +0.087 ns of hold slack at ff_n40C_1v95 with a 5 % derate.
These figures come from ``signoff sim`` of the logic and flow benches in a
configuration that included ``signoff/dapix.toml``, on the landed RTL,
before run E. A further 2,400 in-range cases at RTL (seed 777, outside CI)
all ended within 2.18 LSB.

The detector's own bench (``benches/detector/det_loop.sp``) gave at tt a
chopped gain of 30.9 V per volt of baseband, axis angles of 2.0 and 2.2
degrees, 4.6 fF on each LO pin, 285 uA in the detector and 24 uA in the
comparator. Its noise deck (``benches/detector/det_noise.sp``, a .noise
estimate) gave 88 uV rms of decision noise referred to the baseband at tt,
against an LSB of 45 uV, so the decision error misses its budget of 1/4 LSB
by a wide margin. These detector figures come from runs of those decks
made during the detector's design on an earlier sizing, and have not been
repeated on the landed netlist.
The trim bench's own figures at tt (trimmed carrier rejection, axis angle
and decision error of the nominal part and four seeds) were not finished
before this landing; CI prints them, and the trim rows stand in
signoff/pending.

12.6 Trim idle
--------------

``dapix_idle`` is ``dapix`` with the detector reduced to
``leak_detector_load``: its tap MIMs into the input pair's gates, held at VDD
through the gate resistors, and the eight down-mixer switches with their
drains and sources at VDD, which is what the tank and the LO ports see while
DET_EN is low. The comparator and the detector's gain stages are left out.
The path, mismatch, stress and model benches and the trim bench's tone runs
simulate it, because a whole-circuit transient costs CPU time in proportion
to its MOSFET instances, and the whole detector and comparator made the
untrimmed benches 4.8 times slower than the up-converter alone (doc/failures.rst,
6.4). The trim bench's leak runs simulate ``dapix`` whole.

12.7 Closed loop
----------------

The closed loop of the whole circuit with rtl/trim.sv in d_cosim, from reset
to DONE, has not been run. It stands in signoff/pending as trim_closed_loop.
