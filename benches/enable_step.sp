tandem_vane enable step, code 0 then enable low, LO pins
.include ../circuits/tandem_vane.spice
.include harness.spice
.include stimulus/enable_step.spice

* RF port idle
vrf rf_drive vss 0

.option num_threads=1 klu abstol=1e-10
.save time v(vdd) i(vvdd) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) v(lo8) v(lo9) v(lo10) v(lo11) v(lo12) v(lo13) v(lo14) v(lo15)
.control
set num_threads=1
set filetype=binary
tran 25p 400n 0 25p
write enable_step.raw
rusage time tranpoints traniter
.endc
.end
