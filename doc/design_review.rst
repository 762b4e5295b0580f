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
``signoff/dapix.toml`` or a test under ``tests/``. Items marked open are
listed in ``signoff/pending``.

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
     - core bench, project row core_quadrature_error at three corners.
       Crossing runs with 40 ps edges and a sine LO are open.
   * - 3
     - An 8 mA driver into 50 ohm per side compresses by 1.5 to 3 dB and
       suppresses the image.
     - major
     - Output L-match presenting 300 to 400 ohm differential at the drains,
       swing held under 0.6 of the half-tail.
     - project row driver_drain_swing on the path bench (unmet at ss_cold,
       listed). The model's AM-AM input is open.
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
     - conversion_gain row at three corners. The hot, resistors-high crossing
       is open.
   * - 7
     - A start-up figure of 'within 2 % of the final value' passes a bias
       that never starts.
     - major
     - Settling measured against a second bias held on by .nodeset. A dead
       bias settles at the end of the record, which fails the row.
     - bias_startup row, planted fault bias_startup, tests/test_startup.py.
       Ramps of 10 ns and 1 ms are open.
   * - 8
     - Kind models runs no DRC or LVS, so a drawn core's errors would land
       with every row green.
     - major
     - A configuration of kind analog for the drawn core, with the layout
       fault planted against it.
     - open (the core is not drawn yet)
   * - 9
     - Bench CPU budgets disagreed by a factor of 31, and a fault on a
       samples row would rerun 20 seeds at three corners.
     - major
     - Each bench's minutes set from its first measured run, no fault on a
       samples row.
     - bench times in the README's results, the fault targets bias_startup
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
     - open (the core is not drawn yet; the rule stands in the pending row
       lo_core_layout)
   * - R2-2
     - The EVM row from nominal block runs reads mixer mismatch and offsets as
       zero, so a part that just meets the mismatch rows can miss -25 dB
       while the row prints about -31 dB.
     - major
     - The model keeps nominal inputs for the agreement goals and adds gain,
       phase and offset mismatch from fixed-seed block runs at each corner
       for EVM.
     - open (the model is not built yet; the rule stands in the pending row
       model)
