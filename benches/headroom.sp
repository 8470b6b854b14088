tandem_vane headroom, codes 1 and 0 and the sign step, LO common mode at its low edge
.include ../circuits/tandem_vane.spice
.include harness.spice
.include stimulus/headroom_codes.spice
.param lo_cm=1.35

* RF port idle
vrf rf_drive vss 0

* vds, vdsat and id of every transistor, from python3 -m measure.headroom probes
.include ../build/headroom/probes.spice

.option num_threads=1 klu abstol=1e-10
.control
set num_threads=1
set filetype=binary
tran 5p 69n 0 5p
write headroom.raw
rusage time tranpoints traniter
.endc
.end
