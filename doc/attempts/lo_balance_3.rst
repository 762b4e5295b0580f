.. ---------------------------------------------------------------------------
.. lo_balance_3.rst  lo_balance attempt 3, lower V_CM and more neutralization
.. ---------------------------------------------------------------------------

============================================================
lo_balance attempt 3: lower V_CM and stronger neutralization
============================================================

1 Design
========

V_CM is 0.76 VDD, so at 1.98 V the stage-1 inputs sit at 1.50 V, and the
stage-1 I pair at ff_hot falls to 0.36 V of drain-source voltage at the
peak of its input. The first part of this attempt lowered V_CM to 0.70 and
0.66 VDD (Xrcm_top l=11.26 and 12.9, Xrcm_bot l=27.85 and 26.2) to take the
pair further from triode, on the landed core otherwise. At 0.70 VDD the
minimum rose to 0.46 V.

The second part made the stage-2 neutralization stronger than the pair's
Cgd, 15 and 20 fF in place of 10 fF, on the first landing's stage 2. The
capacitive feedthrough then opposes the limited output and lowers the gain
for a larger input.

2 Result
========

The core bench gave the figures below, on the schematic with its wire
estimates.

.. list-table::
   :header-rows: 1

   * - Change
     - I/Q ratio ff_hot (dB)
     - I/Q ratio ss_cold (dB)
     - Quadrature error ss_cold (deg)
     - Stage-1 tail minimum ss_cold (V)
   * - Landed core, V_CM 0.76 VDD
     - -0.208
     - +0.087
     - 0.99
     - 0.311
   * - V_CM 0.70 VDD
     - -0.197
     - +0.088
     - 1.02
     - 0.232
   * - First landing, neutralization 10 fF
     - -0.196
     - +0.088
     - 0.87
     - 0.313
   * - First landing, neutralization 15 fF
     - -0.183
     - +0.085
     - 0.99
     - 0.313
   * - First landing, neutralization 20 fF
     - -0.172
     - +0.086
     - 1.11
     - 0.313

V_CM at 0.66 VDD gave -0.193 dB at ff_hot and tt figures unchanged.

3 Why it missed
===============

Lowering V_CM moved the ratio by 0.015 dB at most, so triode in the
stage-1 pair is not what limits the compression. It cost 80 mV of stage-1
tail voltage at ss_cold. The stronger neutralization helped by about
0.012 dB for each 5 fF while the ss_cold quadrature error grew by
0.12 degree for each 5 fF, so the row could not be reached inside the
quadrature budget.

The three attempts leave lo_balance at -0.208 dB at ff_hot. The core needs
more compression when fast and hot, for example a third limiter stage or a
bias for the limiters that does not follow 1/R squared, and both change the
architecture.
