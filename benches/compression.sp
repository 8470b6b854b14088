tandem_vane single-tone compression, code 0
.include ../circuits/tandem_vane.spice
.include harness.spice
.include stimulus/code0.spice

* one tone, tone_dbm available from 50 ohm
.param tone_dbm=-30
vrf rf_drive vss sin(0 {sqrt(8 * 50 * 1e-3 * pwr(10, tone_dbm / 10))} 2.45g)

.option num_threads=1 klu abstol=1e-10
.save time v(if_p) v(if_n) v(rf_in) v(rf_drive)
.control
set num_threads=1
set filetype=binary
tran 2p 80n 0 2p
write compression.raw
rusage time tranpoints traniter
.endc
.end
