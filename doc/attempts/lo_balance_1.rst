.. ---------------------------------------------------------------------------
.. lo_balance_1.rst  lo_balance attempt 1, wider stage-2 pair
.. ---------------------------------------------------------------------------

=========================================
lo_balance attempt 1: wider stage-2 pair
=========================================

1 Design
========

The RC corner makes the I and Q limiter inputs differ by 2.2 dB at ss_cold
and 2.4 dB at ff_hot, and the two limiter stages must compress that about 24
times to hold LOQ over LOI within 0.1 dB. At ff_hot the core compresses it
about 12 times (stage 1 2.7 times, stage 2 4.3 times), because the high
constant-gm current and the hot threshold raise the pairs' overdrive.

This attempt widened the stage-2 pair from wpair=20 nfpair=5 to wpair=32
nfpair=8 at the same 40 tail units, to lower its overdrive. The stage-2
neutralization grew from 12.5 to 20 fF (w=l=2.97) so that it still matched
the pair's Cgd. Stage 1, the bleeds and the loads were as in the landed
core.

2 Result
========

The core bench gave the figures below (``signoff sim`` on a scratch copy of
the core deck, 10 fF columns with 10 fF added on every stage-1 and stage-2
output). The landed core is given for comparison.

.. list-table::
   :header-rows: 1

   * - Core
     - I/Q ratio ff_hot (dB)
     - I/Q ratio ss_cold (dB)
     - Quadrature error ss_cold (deg)
     - LOI ss_cold (V)
   * - Landed core
     - -0.208
     - +0.087
     - 0.99
     - 0.756
   * - Attempt 1
     - -0.113
     - +0.091
     - 1.42
     - 0.728
   * - Attempt 1, 10 fF
     - -0.122
     - +0.099
     - 1.59
     - 0.690

3 Why it missed
===============

The ratio at ff_hot improved by 0.1 dB but stayed outside 0.1 dB, and the
ss_cold ratio did not move. The wider pair loads stage 1 with more gate
capacitance, which changes with the signal, so the stage-1 AM-to-PM at
ss_cold grew and the quadrature error there rose by 0.43 degree. With the
1.5 mA stage 2 of the first landing the same widening reached -0.099 dB at
ff_hot, with no margin, while LOI at ss_cold fell to 0.598 V.
