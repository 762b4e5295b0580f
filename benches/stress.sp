DAPIX device stress, whole path with the 38.125 MHz tone
* ---------------------------------------------------------------------------
* stress.sp  voltages across every device over the settled record
* ---------------------------------------------------------------------------
* Every node voltage is saved from 39 ns, so that dapix.stress can take the
* largest voltage between any two terminals of each MOSFET and MIM over one
* baseband period after 40 ns of settling.

.param fbb = 38.125e6
.include path_stimulus.spice
.include held_pins.spice

.control
set num_threads=1
save all
tran 1p 66.8n 39n 2p
write stress.raw
.endc
.end
