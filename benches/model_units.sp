tandem_vane model unit runs, each selector unit alone
.include ../circuits/tandem_vane.spice
.include harness.spice
.include stimulus/unit_slots.spice

* RF port idle
vrf rf_drive vss 0

.option num_threads=1 klu abstol=1e-10
.save time v(x1.sel_p) v(x1.sel_n) v(x1.lo_p) v(x1.lo_n)
.save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) v(lo8) v(lo9) v(lo10) v(lo11) v(lo12) v(lo13) v(lo14) v(lo15)
.save v(lo0_drive) v(lo1_drive) v(lo2_drive) v(lo3_drive) v(lo4_drive) v(lo5_drive) v(lo6_drive) v(lo7_drive) v(lo8_drive) v(lo9_drive) v(lo10_drive) v(lo11_drive) v(lo12_drive) v(lo13_drive) v(lo14_drive) v(lo15_drive)
.save v(x1.tail_a0) v(x1.tail_a1) v(x1.tail_a2) v(x1.tail_a3) v(x1.tail_a4) v(x1.tail_a5) v(x1.tail_a6) v(x1.tail_a7) v(x1.tail_a8) v(x1.tail_b0) v(x1.tail_b1) v(x1.tail_b2) v(x1.tail_b3) v(x1.tail_b4) v(x1.tail_b5) v(x1.tail_b6) v(x1.tail_b7) v(x1.tail_b8)
.control
set num_threads=1
set filetype=binary
tran 25p 81n 0 25p
write model_units.raw
rusage time tranpoints traniter
.endc
.end
