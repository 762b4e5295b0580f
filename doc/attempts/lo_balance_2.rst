.. ---------------------------------------------------------------------------
.. lo_balance_2.rst  lo_balance attempt 2, harder limiting in stage 1
.. ---------------------------------------------------------------------------

================================================
lo_balance attempt 2: harder limiting in stage 1
================================================

1 Design
========

At ff_hot the smaller (Q) stage-1 input is 0.44 V peak differential, which
does not fully steer the stage-1 pair. The stage-1 output peaks are 0.825 V
on I and 0.771 V on Q, and the stage passes on 0.90 dB of the 2.42 dB input
difference. This attempt raised the stage-1 gain and lowered its overdrive
in three ways, each with stage 2, the bleeds and the neutralization of the
landed core:

- wider pair, wpair=32 nfpair=8, ntail=21, lload=5.5;
- wider pair at less current, wpair=32 nfpair=8, ntail=16, lload=6.2;
- less current with a larger load, wpair=16 nfpair=4, ntail=14, lload=7.5
  (run on the first landing's stage 2).

2 Result
========

The core bench gave the figures below at ff_hot and ss_cold, on the
schematic with its wire estimates.

.. list-table::
   :header-rows: 1

   * - Stage 1
     - Stage-1 output ratio ff_hot (dB)
     - I/Q ratio ff_hot (dB)
     - I/Q ratio ss_cold (dB)
     - Quadrature error ss_cold (deg)
   * - Landed core (16/4, 21, 4.5)
     - -0.90
     - -0.208
     - +0.087
     - 0.99
   * - 32/8, 21, 5.5
     - -0.74
     - -0.127
     - +0.088
     - 1.20
   * - 32/8, 16, 6.2
     - -0.54
     - -0.139
     - +0.091
     - 1.33
   * - 16/4, 14, 7.5
     - -0.60
     - -0.140
     - +0.088
     - 1.31

3 Why it missed
===============

Every variant left at least 0.127 dB at ff_hot. The larger loads slow the
stage-1 output and the wider pairs add signal-dependent input capacitance,
and both raise the stage-1 AM-to-PM at ss_cold, where the quadrature error
grew by 0.2 to 0.44 degree. Stage 2 also cancels less of the stage-1
AM-to-PM once its own input difference is smaller, since its neutralization
was set for the landed stage 1.
