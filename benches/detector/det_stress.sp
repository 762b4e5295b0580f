DAPIX leak detector and comparator device stress on the trim path
* ---------------------------------------------------------------------------
* det_stress.sp  voltages across every device, normal operation or search
* ---------------------------------------------------------------------------
* search=0: detector disabled, 250 mV peak tone on I and Q (38.125 MHz, one
* period after 40 ns). search=1: detector enabled, baseband at its common
* mode, controls toggling. Every node is saved from 39 ns for the device
* stress script.

.param bbi = 0 bbq = 0
.param search = 0
.param fbb = 38.125e6

.include loop_path.spice

* tone as a differential current into the 50 ohm source resistors
itone_i bbi_n bbi_p sin(0 {2.5m*(1-search)} {fbb} 0 0 90)
itone_q bbq_n bbq_p sin(0 {2.5m*(1-search)} {fbb} 0 0 0)

ven    en_src    0 {vdd*search}
vsel   sel_src   0 0
vchop  chop_src  0 pulse(0 {vdd*search} 45n 1n 1n 9n 20n)
vaz    az_src    0 pulse(0 {vdd*search} 50n 1n 1n 4n 10n)
vlatch latch_src 0 pulse(0 {vdd*search} 47n 1n 1n 4n 10n)

.control
set num_threads=1
save all
tran 1p 66.8n 39n 2p
write stress.raw
.endc
.end
