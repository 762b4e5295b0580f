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
