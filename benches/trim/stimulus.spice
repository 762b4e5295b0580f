* ---------------------------------------------------------------------------
* stimulus.spice  drive and load of the trim runs
* ---------------------------------------------------------------------------
* The baseband sits at its common mode with zero differential, as the radio
* holds it during a search. The including deck instantiates the top.

.include ../lo_source.spice

.param flo  = 2.44e9
.param edge = 75p
.param bbcm = 0.9

* Supply
vsup  vsupply 0  {vdd}
rsup  vsupply vdd 0.1

* LO
xlo   lo_p lo_n lo_source flo={flo} edge={edge} sine=0

* Baseband at its common mode, 50 ohm per side
vbb   bb_src 0 {bbcm}
rbip  bb_src bbi_p 50
rbin  bb_src bbi_n 50
rbqp  bb_src bbq_p 50
rbqn  bb_src bbq_n 50

* Load, 50 ohm per pin
rlp   rf_p 0 50
rln   rf_n 0 50
