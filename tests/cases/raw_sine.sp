raw reader case: 1 GHz sine of 0.3 V peak
* ------------------------------------------------------------------------------
* raw_sine.sp    Known sine for the raw reader test
* ------------------------------------------------------------------------------

vsine tank 0 sin(0 0.3 1g)
rload tank 0 1k
ven   en   0 pwl(0 0 1n 0 1.1n 1.2)
ren   en   0 1k

.control
set num_threads=1
tran 5p 10n 0 5p
set filetype=binary
write wave.raw v(tank) v(en)
.endc
.end
