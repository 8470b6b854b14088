tandem_vane phase sweep, 32 codes at the sign-stage output
.include ../circuits/tandem_vane.spice
.include harness.spice
.include stimulus/phase_codes.spice

* RF port idle
vrf rf_drive vss 0

.option num_threads=1 klu abstol=1e-10
.save time v(vdd) i(vvdd) v(x1.lo_p) v(x1.lo_n) v(x1.sel_p) v(x1.xmix.qg_p)
.save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) v(lo8) v(lo9) v(lo10) v(lo11) v(lo12) v(lo13) v(lo14) v(lo15) 
.control
set num_threads=1
set filetype=binary
tran 25p 129n 0 25p
write phase_sweep.raw
rusage time tranpoints traniter
.endc
.end
