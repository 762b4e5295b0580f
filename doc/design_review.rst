.. ---------------------------------------------------------------------------
.. design_review.rst  faults found in the DAPIX plan
.. ---------------------------------------------------------------------------

=====================
DAPIX design review
=====================

1 Scope
=======

The plan was reviewed before any design work by reviewers who had no part in
it and read only the specification, the plan and the locked limits. They
worked concrete cases through it by hand calculation and reported only faults
that they could show. A second reading of the plan added two cases (R2-1 and
R2-2 below). The plan was fixed as stated in the tables, and every fix is part
of the circuit or the benches described in the datasheet.

2 Findings
==========

The table below gives each failing case with its severity, the fix taken, and
the test or run that covers it. A run named here is a bench of
``signoff/dapix.toml`` or a test under ``tests/``. No finding is left
open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The network input and the low-pass (I) outputs had no DC path, so the
       operating point was singular or the I limiter sat at 0 V.
     - blocker
     - res_high_po from the network input to V_CM, AC coupling time constant
       under 4 ns, and a DC path at every node.
     - core and path benches (operating point in each run log, I and Q
       limiter inputs both at V_CM)
   * - 2
     - A third LO harmonic 20 dB down at the network input is tripled by the
       high-pass branch and gives 3 to 10 degrees of quadrature error.
     - blocker
     - LC low-pass match with a 3fLO trap. The input network is judged by the
       quadrature error at the limiter-2 outputs with the bench LO through the
       real network.
     - core bench, project row core_quadrature_error at five corners on
       the extracted core; crossing runs with 40 ps edges and a sine LO in
       doc/crossings.rst
   * - 3
     - An 8 mA driver into 50 ohm per side compresses by 1.5 to 3 dB and
       suppresses the image.
     - major
     - Output L-match presenting 300 to 400 ohm differential at the drains,
       swing held under 0.6 of the half-tail.
     - project row driver_drain_swing on the path bench at five corners; the
       model bench's driver sweep (AM-AM and AM-PM to 9 dB or more above the
       test tone) at five corners; the model agreement goals; the driver
       compression curve in the datasheet
   * - 4
     - One floating tank coil gives the Gilbert cells no supply current.
     - major
     - One coil per side from VDD to each mixer output.
     - path bench operating point and supply_current_ma
   * - 5
     - A carrier budget of 3.2 mV per path at one sigma misses the 7.9 mV
       bound at the worst of 20 seeds with 62 % probability.
     - major
     - 2.3 mV per path at one sigma, tails and LO leak included.
     - carrier_rejection_mismatch row, 20 seeds
   * - 6
     - Conversion gain had no margin at ss_cold.
     - major
     - Tank loaded Q at 5 or less with a res_high_po shunt. Target +5 dB at
       typical and at least +1 dB at ss_cold.
     - conversion_gain row at five corners, including the hot,
       resistors-high crossing ff_rhigh_hot_lv
   * - 7
     - A start-up figure of 'within 2 % of the final value' passes a bias
       that never starts.
     - major
     - Settling measured against a second bias held on by .nodeset. A dead
       bias settles at the end of the record, which fails the row.
     - bias_startup row, planted fault bias_startup, tests/test_startup.py;
       ramps of 10 ns and 1 ms in doc/crossings.rst
   * - 8
     - Kind models runs no DRC or LVS, so a drawn core's errors would land
       with every row green.
     - major
     - A configuration of kind analog for the drawn core, with the layout
       fault planted against it.
     - drc, lvs and pex of signoff/lo_core.toml, planted fault
       lo_core_detour
   * - 9
     - Bench CPU budgets disagreed by a factor of 31, and a fault on a
       samples row would rerun 20 seeds at three corners.
     - major
     - Each bench's minutes set from its first measured run, no fault on a
       samples row.
     - bench times and CI time in the README; the faults target bias_startup
       and evm, neither a samples row
   * - 10
     - An AC-coupled 100 ohm bench load between two capacitors floats at DC.
     - minor
     - RF pins AC-coupled inside, bench load 50 ohm from each pin to VSS.
     - path bench operating point
   * - 11
     - A mismatch allowance of 1.5 degrees and 0.2 dB at one sigma fails 7 %
       of seed sets.
     - minor
     - 1.0 degree and 0.15 dB at one sigma.
     - sideband_rejection_mismatch row, 20 seeds
   * - R2-1
     - The limiter stages were mirrored about the core's axis, so a linear
       gradient across that axis gives the I and Q limiters different loads,
       currents and delays. No check sees a gradient.
     - major
     - The layout interleaves unit input pairs, loads and tails of the I and
       Q limiters so that both phases share one centroid at each stage.
     - layout/lo_core.py interleaves the pair fingers, tails and loads in
       mirror order about one axis at each stage; the core row on the
       extracted core at every corner
   * - R2-2
     - The EVM row from nominal block runs reads mixer mismatch and offsets as
       zero, so a part that just meets the mismatch rows can miss -25 dB
       while the row prints about -31 dB.
     - major
     - The model keeps nominal inputs for the agreement goals and adds gain,
       phase and offset mismatch from fixed-seed block runs at each corner
       for EVM.
     - evm row on the model bench at five corners (worst of the nominal
       part and 20 seeds); tests/test_model.py (worst seed picked in either
       order, closed-form EVM of an image); the planted fault mixer_q_bias

3 Review of the first landing
=============================

The landed circuit was read block by block and run again at its corners,
at crossings of the specification's ranges, for device stress at ff_hot and
for bias margins at ss_cold, with added capacitance on the network outputs.
The table below gives each finding with its fix and the run that covers it.
The figures after each fix come from ``signoff run signoff/dapix.toml`` and
``signoff run signoff/lo_core.toml`` (extracted core, section 5 of the
datasheet) and from ``make crossings`` (doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Conversion gain of +0.16 dB with ff transistors, resistors and
       capacitors high, 1.62 V and 85 C. The driver's gm followed 1/R of the
       constant-gm bias while its load did not.
     - major
     - Driver pair in strong inversion (128 um) on a 14 mA tail at tt, tank
       MIM 5 % smaller so that the capacitor corners cost the gain about
       evenly. The case gives +2.23 dB on the extracted core. The gain still moves by 1.6 dB over
       the resistor corners at tt (2.8 dB before), because the
       transconductors' 1/R and the external 50 ohm load leave one factor
       of R that a bias change cannot remove. Supply current at tt rises
       from 18.1 to 25.6 mA.
     - conversion_gain row at the CI corner ff_rhigh_hot_lv and the other
       four corners; every crossing in doc/crossings.rst
   * - L2
     - Driver swing share of 0.662 at ss_cold and 0.679 at the cold
       crossings (0.743 at ff_cold_hv).
     - major
     - As L1. The share is the pair's gm/ID times its gate swing, and the
       strong-inversion pair on the larger tail holds it at 0.568 or less
       over the crossings.
     - driver_drain_swing row at five corners, including ff_cold_hv;
       crossings
   * - L3
     - Limiter pairs at 1.985 V (ff_hot) and 1.992 V (ff, 1.98 V, -20 C)
       between terminals, from stage outputs overshooting VDD.
     - minor
     - Bleed units of the tail device on every limiter output (two per
       stage-1 output, one per stage-2 output) hold the high levels below
       VDD. The largest voltage in the core is 1.961 V on the schematic.
     - project row device_stress (stress bench, dapix.stress) at five
       corners, including ff_cold_hv, on the extracted core; crossings
   * - L4
     - Mixer tails 28 mV above saturation at ss_cold, their current moving
       from 642 to 761 uA over the baseband period. The driver tail at
       0.175 V while its comment claimed 0.26 V.
     - minor
     - Mixer tails twice as wide (1280 um, L = 1 um), transconductor pair
       1080 um, driver tail drop raised by a 10.5 kohm XRB0. Margins at
       ss_cold are 60 mV (mixer) and 108 mV (driver), and 31 mV or more at
       every slow crossing. The driver comment gives 0.23 V at ss_cold and
       0.32 V at tt.
     - counter_im3 and conversion_gain rows; the margins were read from
       probe decks of the path bench at ss_cold and the slow crossings
   * - L5
     - Isolated wells and res_high_po bodies at VDD carried no well
       junctions.
     - minor
     - The kit's deep n-well to substrate (diode_ps2dn) and n-well
       (diode_pd2nw) diodes with estimated areas. The p-well to deep n-well
       junctions on signal nodes are fixed capacitors from the
       diode_pw2dn card at the tt bias, because that instance stalls the
       transient (doc/failures.rst, 4.10).
     - path, mismatch, stress and noise benches at every corner
   * - L6
     - 0.19 degree of quadrature error per fF of capacitance difference
       between the network's low-pass and high-pass outputs.
     - major
     - The drawn core holds the outputs within 0.21 fF (P side) and
       0.45 fF (N side) in the extraction, with every network MIM's bottom
       plate on NIN or VCM.
     - rows network_cap_balance_p and network_cap_balance_n of
       signoff/lo_core.toml; the planted fault lo_core_detour
   * - L7
     - LOI of 0.627 V at ss_cold, 0.595 V with 10 fF more on every stage
       output.
     - major
     - Stage 2 at 40 tail units with a 20 um pair, sized with 10 fF added
       per output. The extracted core gives 0.70 V at ss_cold.
     - lo_swing_i and lo_swing_q rows on the extracted core at five
       corners; crossings
   * - L8
     - The start-up fault's note named a figure that does not exist.
     - minor
     - The note names startup.settle_us.
     - reading of tests/faults/bias_startup.patch

4 Review of the trim plan
=========================

The carrier-leak trim was reviewed before design work by a reviewer who read
the specification, the plan, the tool notes and the landed netlists and
datasheet, and then by turning the sequence into a testbench and a reference
sequence run in Icarus over fixed-seed cases (T6 to T11). The table below
gives each case with the fix taken and the test or run that covers it.
Figures named here come from the runs that section 12 of the datasheet
lists. The trim bench's own figures were not finished before this
landing, so T1, T2 and T5 are covered by rows that CI runs but that stand
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A detector on RF_P/N saw the carrier through the driver and the
       output match, about 70 degrees off the DACs' axes, and the
       alternating passes diverged to a rail.
     - blocker
     - The detector taps the tank. Its axes are rotated by a fixed 0.367
       weighting of the other down-mixer (20 degrees), chosen from the
       tank's phase over the corners. The passes run in rounds.
     - trim_axis_angle row of the trim bench at tt (the other corners and
       the crossings are not run yet and stand in signoff/pending); logic
       bench cases range_*deg at 0, 15, 30 and 35 degrees
   * - T2
     - A sign-driven search ends within 1 + e LSB, and the offset-binary
       DAC sat half an LSB off at mid-scale.
     - major
     - Decision error e (residual offset plus 3.5 sigma, referred to the
       undoubled carrier) held to 1/4 LSB; eight bits with an LSB of
       0.10 mV or less and a range of 4 mV or more; fixed units on COM_N
       and COM_P so that mid-scale is zero.
     - dac_lsb, dac_range, dac_step_error and dac_mid_error rows (every
       corner and 20 seeds); trim_decision_error and
       trim_carrier_rejection rows
   * - T3
     - A START before the LO or bias, or a stuck comparator, drove both
       codes to a rail with DONE and no sign of failure.
     - major
     - The final check of section 9.4 returns both codes to mid-scale with
       TRIM_FAIL.
     - logic bench cases no_lo, no_dac, stuck0, stuck1 and noise_only
   * - T4
     - The trim bench as first planned took CI to 49 to 84 minutes.
     - major
     - Four seeds at tt only, seeds with the trim idle (dapix_idle), the
       search in Icarus, one tone run per part, the leak runs split into
       four parallel runs, and the extracted core simulated with its
       fingers merged. Even so the whole detector's leak runs take about
       35 minutes of CPU a corner, so CI runs the trim at tt only.
     - the CI time recorded in the README
   * - T5
     - (a) Codes and controls could not reach the analog top without
       sources on inner nets. (b) The decision noise was absent from
       noiseless transients.
     - major
     - The analog top takes CODE_I, CODE_Q, CHOP, SEL_Q, AZ, LATCH and
       DET_EN as pins and gives CMP. The decision noise is a .noise
       estimate (benches/detector/det_noise.sp) drawn as a seeded noise in
       the search.
     - trim bench (leak run through the pins, noise deck at each part)
   * - T6
     - A response check at mid-scale +-32 codes failed in-range leaks, and
       beyond-range leaks could not be told from a dead DAC.
     - major
     - No check before the search; the final check of three decisions at
       +-8 codes on each axis. The logic also requires the right
       direction (the +8 group reads above, the -8 group below).
     - logic bench cases beyond, no_lo, no_dac, stuck and noise_only
   * - T7
     - Passes I, Q, I left up to 2 LSB per axis at 15 to 35 degrees.
     - major
     - Rounds of an I and a Q pass until a round moves no code.
     - logic bench cases range_*deg
   * - T8
     - The decision error's reference, DONE and TRIM_FAIL in reset and
       the loop model's DAC mismatch were not stated.
     - minor
     - As fixed in the plan; the loop model has binary-weighted steps
       with errors and a detector offset that only the chopper removes.
     - logic bench reset tests reset_at_* and the budget_offset and
       budget_noise cases
   * - T9
     - Ten of 1,280 cases ended over the bound near a rail and at the
       mid-scale carry; a held code at a rail failed the check by
       clamping; a 64-clock wait was under 2 us at 40 MHz.
     - major
     - 2.5 LSB budget, ten rounds, windows shifted inside the range, the
       rail rule, an 80-clock wait.
     - logic bench cases rail_* and carry_*
   * - T10
     - Leaks 8 to 9 codes from a rail and large leaks at 30 and 35
       degrees failed.
     - major
     - Windows of 8, 8, 7, 6, 5, 4 and then 3 bits; in range means 16
       codes from either rail; DONE within 880 clocks.
     - logic bench cases large_* and rail_*
   * - T11
     - Five 35-degree cases cycled between two code pairs and ended at
       2.54 to 2.92 LSB.
     - major
     - The midpoint of the tenth round's start and end.
     - logic bench cases at 35 degrees that run ten rounds (57 cases take
       the midpoint path)
