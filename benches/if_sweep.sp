tandem_vane IF sweep, 32 codes through the mixer
.include ../circuits/tandem_vane.spice
.include harness.spice
.include stimulus/if_codes.spice

* RF tone, -30 dBm available
vrf rf_drive vss sin(0 20m 2.45g)

.option num_threads=1 klu abstol=1e-10
.save time v(if_p) v(if_n)
.control
set num_threads=1
set filetype=binary
tran 20p 833n 0 20p
write if_sweep.raw
rusage time tranpoints traniter
.endc
.end
