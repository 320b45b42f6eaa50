wigtone startup bench: settling of the amplitude from enable
* ------------------------------------------------------------------------------
* startup.sp    Amplitude settling from enable
* ------------------------------------------------------------------------------

.param code=4 vtune=0.6 vreference=0.25 seed_level=10n
.param en_start=0 enable_at=20n step_at=1 step_ratio=1 vref_ohms=50

.include blocks.sp
.include harness.sp

* The start window closes about 0.6 us after enable, and the steady loop then
* moves the amplitude to its balance point with a time constant of up to
* 1.35 us (the slowest steady crossover of the OTA bench, 125 kHz, at the
* lowest plant gain that the row core_plant_gain allows). 7.5 us gives five of those after the
* window, so the final value is the settled one. The
* 10 ps step keeps 40 points a cycle, plenty for a 10% band.

.control
set num_threads=1
save lp ln en xdut.vg
tran 2p 7.5u 0 10p

let tank = v(lp) - v(ln)
let vg = v(xdut.vg)
set filetype=binary
write wave.raw tank v(en) vg
.endc

.end
