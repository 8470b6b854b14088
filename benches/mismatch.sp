tandem_vane mismatch sample, 32 codes at the sign-stage output
.include ../circuits/tandem_vane.spice
.include harness.spice
.include stimulus/phase_codes.spice

* RF port idle
vrf rf_drive vss 0

.option num_threads=1 klu abstol=1e-10
.save time v(x1.lo_p) v(x1.lo_n)
.control
set num_threads=1
set filetype=binary
tran 25p 129n 0 25p
write mismatch.raw
rusage time tranpoints traniter
.endc
.end
