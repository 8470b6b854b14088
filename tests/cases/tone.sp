known tone, 2.4 GHz, 200 mV peak, sine phase 30 deg
v1 a 0 sin(0.5 0.2 2.4g 0 0 30)
r1 a 0 1k
.control
set filetype=binary
tran 5p 6n 0 5p
write tone.raw v(a)
.endc
.end
