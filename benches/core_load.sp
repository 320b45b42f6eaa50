wt_core load bench: capacitance on the tank nodes, disabled
* ------------------------------------------------------------------------------
* core_load.sp    Capacitance of the drawn core on lp and ln
* ------------------------------------------------------------------------------

.include ../ip/wt_core.sp

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsup  sup   0     {vdd}
rsup  sup   vdd   0.2

* en held low, so vg is grounded inside the core and the pair and tail are off
ven   ens   0     0
ren   ens   en    1k
ripre ipre  0     1meg

* probes, tank nodes held at vdd as by the coil centre tap
vplp  lp    vdd   dc 0  ac 0.5
vpln  ln    vdd   dc 0  ac 0.5  180

* disabled, so the loop filter's bypass is closed as the OTA leaves it
xcore lp    ln    vg    vc    vdd   0     ipre  en    vdd   0     wt_core

.control
set num_threads=1
save i(vplp) i(vpln)

* differential, per side
ac lin 1 2.44e9 2.44e9
let c = imag((i(vpln) - i(vplp)) / 2 / 0.5) / (2 * pi * 2.44e9) * 1e15
set c_side = "$&c"

* each node alone, the other held
alter vpln ac = 0
ac lin 1 2.44e9 2.44e9
let c = imag(-i(vplp) / 0.5) / (2 * pi * 2.44e9) * 1e15
set c_lp = "$&c"
alter vplp ac = 0
alter vpln ac = 0.5
alter vpln acphase = 0
ac lin 1 2.44e9 2.44e9
let c = imag(-i(vpln) / 0.5) / (2 * pi * 2.44e9) * 1e15
set c_ln = "$&c"

let c_node = $c_lp
if $c_ln > $c_lp
  let c_node = $c_ln
end
echo "c_side_ff = $c_side"
echo "c_lp_ff = $c_lp"
echo "c_ln_ff = $c_ln"
echo "c_node_ff = $&c_node"
.endc
.end
