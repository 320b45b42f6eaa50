wigtone amp bench: regulated amplitude, power and LO swing
* ------------------------------------------------------------------------------
* amp.sp    Regulated amplitude, supply power and LO swing
* ------------------------------------------------------------------------------

.param code=4 vtune=0.6 vreference=0.25 seed_level=10n
.param en_start=0 enable_at=20n step_up_at=1 step_down_at=2

.include blocks.sp
.include harness.sp

.control
set num_threads=1
save lp ln en vsup xmix.gp xmix.gn xdut.vg vsup#branch
tran 2p 1u 0 7p

meas tran isup avg i(vsup) from=800n to=1u
meas tran vsupply avg v(vsup) from=800n to=1u
let power_mw = -isup * vsupply * 1000
print power_mw

let tank = v(lp) - v(ln)
let lo = v(xmix.gp) - v(xmix.gn)
let vg = v(xdut.vg)
set filetype=binary
write wave.raw tank lo v(lp) v(en) vg
.endc

.end
