wigtone startup bench: settling of the amplitude from enable
* ------------------------------------------------------------------------------
* startup.sp    Amplitude settling from enable
* ------------------------------------------------------------------------------

.param code=4 vtune=0.6 vreference=0.25 seed_level=10n
.param en_start=0 enable_at=20n step_up_at=1 step_down_at=2

.include blocks.sp
.include harness.sp

.control
set num_threads=1
save lp ln en xdut.vg
tran 2p 2u 0 7p

let tank = v(lp) - v(ln)
let vg = v(xdut.vg)
set filetype=binary
write wave.raw tank v(en) vg
.endc

.end
