* ---------------------------------------------------------------------------
* coil.spice  lumped coil, Q of 10 at 2.44 GHz
* ---------------------------------------------------------------------------

* Series loss sets Q = wL/R = 10 at 2.44 GHz. The substrate capacitance of
* 20 fF per nH is split between the two ends.
.subckt coil A B SUB l=2n
.param rloss = {2*3.14159265*2.44e9*l/10}
.param csub  = {20e-15*l/1e-9}
Lcoil  A   mid  {l}
Rloss  mid B    {rloss}
Csuba  A   SUB  {csub/2}
Csubb  B   SUB  {csub/2}
.ends coil
