tandem_vane headroom, operating point of code 0 at t = 0 (lo4 at its peak), LO common mode at its low edge
.include ../circuits/tandem_vane.spice
.include harness.spice
.include stimulus/code0.spice
.param lo_cm=1.35

* RF port idle
vrf rf_drive vss 0

.option num_threads=1 klu abstol=1e-10
.control
set num_threads=1
op
.endc
.include ../build/headroom/probes.ctl
.end
