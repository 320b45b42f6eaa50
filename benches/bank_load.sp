wt_bank load bench: capacitance on the tank nodes at codes 0 and 7
* ------------------------------------------------------------------------------
* bank_load.sp    Capacitance of the drawn bank on lp and ln
* ------------------------------------------------------------------------------

.include ../ip/wt_bank.sp

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsup  sup   0     {vdd}
rsup  sup   vdd   0.2

* code pins, set from the control block
vb0   b0s   0     0
vb1   b1s   0     0
vb2   b2s   0     0
rb0   b0s   b0    1k
rb1   b1s   b1    1k
rb2   b2s   b2    1k

* probes, tank nodes held at vdd as by the coil centre tap
vplp  lp    vdd   dc 0  ac 0.5
vpln  ln    vdd   dc 0  ac 0.5  180

xbank lp    ln    b0    b1    b2    vdd   0     wt_bank

.control
set num_threads=1
save v(sup) i(vplp) i(vpln)

* code 7, differential per side
op
let high = v(sup)
alter vb0 dc = $&high
alter vb1 dc = $&high
alter vb2 dc = $&high
ac lin 1 2.44e9 2.44e9
let c = imag((i(vpln) - i(vplp)) / 2 / 0.5) / (2 * pi * 2.44e9) * 1e15
set c_code7 = "$&c"

* code 0, differential per side, then each node alone with the other held
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
ac lin 1 2.44e9 2.44e9
let c = imag((i(vpln) - i(vplp)) / 2 / 0.5) / (2 * pi * 2.44e9) * 1e15
set c_code0 = "$&c"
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
echo "c_code0_side_ff = $c_code0"
echo "c_code7_side_ff = $c_code7"
echo "c_lp_ff = $c_lp"
echo "c_ln_ff = $c_ln"
echo "c_node_ff = $&c_node"
.endc
.end
