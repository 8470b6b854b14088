tandem_vane two-tone, code 0
.include ../circuits/tandem_vane.spice
.include harness.spice
.include stimulus/code0.spice

* two tones, -30 dBm available each
vrf rf_drive rf_tone2 sin(0 20m 2.45g)
vrf2 rf_tone2 vss sin(0 20m 2.46g)

.option num_threads=1 klu abstol=1e-10
.save time v(if_p) v(if_n) v(rf_in)
.control
set num_threads=1
set filetype=binary
tran 2p 120n 0 2p
write two_tone.raw
rusage time tranpoints traniter
.endc
.end
