decaying tone, 2.4 GHz, damping 1e8 per second
v1 a 0 sin(0 0.2 2.4g 0 1e8 0)
r1 a 0 1k
.control
set filetype=binary
tran 5p 6n 0 5p
write decay.raw v(a)
.endc
.end
