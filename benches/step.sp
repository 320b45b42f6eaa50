wigtone step bench: loop response to a 10% reference step
* ------------------------------------------------------------------------------
* step.sp    Loop response to a 10% reference step
* ------------------------------------------------------------------------------

.param code=4 vtune=0.6 vreference=0.25 seed_level=10n
.param en_start=0 enable_at=20n step_up_at=6u step_down_at=11u

.include blocks.sp
.include harness.sp

.control
set num_threads=1
save lp ln en vref
tran 2p 16u 0 10p

let tank = v(lp) - v(ln)
set filetype=binary
write wave.raw tank v(en) v(vref)
.endc

.end
