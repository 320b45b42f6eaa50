wt_varactor slice bench: quasi-static against rfmode=1 at 2.44 GHz
* ------------------------------------------------------------------------------
* tank_rf.sp    Varactor slice loss and noise, rfmode=0 and 1
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsup  vdd   0     {vdd}

* tap of the slice, set from the control block, with its own resistor to each
* copy so that the copies share no gate node
vtap  tap   0     0
rgq   tap   gq    1k
rgr   tap   gr    1k
rgs   tap   gs    1k

* differential probes, tank nodes held at vdd as by the coil centre tap
vqlp  qlp   vdd   dc 0  ac 0.5
vqln  qln   vdd   dc 0  ac 0.5  180
vrlp  rlp   vdd   dc 0  ac 0.5
vrln  rln   vdd   dc 0  ac 0.5  180
vslp  slp   vdd   dc 0  ac 0.5
vsln  sln   vdd   dc 0  ac 0.5  180

* The noise output is a voltage, so each probe current is copied onto a
* noiseless node at 0.5 V/A. v(oqp, oqn) is then the differential current
* (i_lp - i_ln) / 2 of the shorted tank port, in A.
hqp   oqp   0     vqlp  0.5
hqn   oqn   0     vqln  0.5
hrp   orp   0     vrlp  0.5
hrn   orn   0     vrln  0.5
hsp   osp   0     vslp  0.5
hsn   osn   0     vsln  0.5

* corner temperature, for the Nyquist check
btemp ntemp 0     v = temper
rtemp ntemp 0     1k

* ------------------------------------------------------------------------------
* Slices
* ------------------------------------------------------------------------------

* Every copy carries the devices of one slice of wt_varactor (lp and ln halves
* on one gate). The second copy selects the kit's non-quasi-static model.
xqp   qlp   gq    qlp   vdd   sg13_lv_pmos  w=112.5u  l=0.2u  ng=45
xqn   qln   gq    qln   vdd   sg13_lv_pmos  w=112.5u  l=0.2u  ng=45
xrp   rlp   gr    rlp   vdd   sg13_lv_pmos  w=112.5u  l=0.2u  ng=45  rfmode=1
xrn   rln   gr    rln   vdd   sg13_lv_pmos  w=112.5u  l=0.2u  ng=45  rfmode=1

* The third copy is the slice in rfmode=1 as 45 single-finger instances a half
* (w=2.5u ng=1, every gate on gs), which stands for a varactor whose gate is
* contacted on every finger. The kit fixes the gate, bulk and well resistances
* per instance, so this copy has them 45 times in parallel. A deck cannot loop
* over instances, so scripts/tank_rf.py writes them in place of the marker line
* below into its run copy under build/. Run this deck through that script only.
* @single-finger instances@

.control
set num_threads=1
set width=200

* describing-function average over a 250 mV peak a node, as in the tank bench
set offsets = ( 0.21651 0.125 0 -0.125 -0.21651 )
set weights = ( 0.083333 0.25 0.333333 0.25 0.083333 )
set taps    = ( 0.0 0.3 0.5 0.7 0.9 1.1 )

op
let kt = 1.380649e-23 * (v(ntemp) + 273.15)
set kt = "$&kt"

setplot new
set results = $curplot
let tap_v        = vector(6)
let c_qs_ff      = vector(6)
let c_rf_ff      = vector(6)
let c_single_ff  = vector(6)
let q_qs         = vector(6)
let q_rf         = vector(6)
let q_single     = vector(6)
let g_qs_us      = vector(6)
let g_rf_us      = vector(6)
let g_single_us  = vector(6)
let g0_qs_us     = vector(6)
let g0_rf_us     = vector(6)
let g0_single_us = vector(6)
let in_qs_pa     = vector(6)
let in_rf_pa     = vector(6)
let in_single_pa = vector(6)
let gn_qs_us     = vector(6)
let gn_rf_us     = vector(6)
let gn_single_us = vector(6)

* ------------------------------------------------------------------------------
* Sweep of the tap voltage
* ------------------------------------------------------------------------------

let index = 0
foreach tap $taps
  alter vtap dc = $tap

  * admittance per side, averaged over the swing
  set gq_sum = 0
  set bq_sum = 0
  set gr_sum = 0
  set br_sum = 0
  set gs_sum = 0
  set bs_sum = 0
  foreach k 1 2 3 4 5
    alter vqlp dc = $offsets[$k]
    alter vqln dc = $offsets[$k]
    alter vrlp dc = $offsets[$k]
    alter vrln dc = $offsets[$k]
    alter vslp dc = $offsets[$k]
    alter vsln dc = $offsets[$k]
    ac lin 1 2.44e9 2.44e9
    let yq = (i(vqln) - i(vqlp)) / 2 / 0.5
    let yr = (i(vrln) - i(vrlp)) / 2 / 0.5
    let ys = (i(vsln) - i(vslp)) / 2 / 0.5
    let sum = $gq_sum + $weights[$k] * real(yq)
    set gq_sum = "$&sum"
    let sum = $bq_sum + $weights[$k] * imag(yq)
    set bq_sum = "$&sum"
    let sum = $gr_sum + $weights[$k] * real(yr)
    set gr_sum = "$&sum"
    let sum = $br_sum + $weights[$k] * imag(yr)
    set br_sum = "$&sum"
    let sum = $gs_sum + $weights[$k] * real(ys)
    set gs_sum = "$&sum"
    let sum = $bs_sum + $weights[$k] * imag(ys)
    set bs_sum = "$&sum"
    if $k = 3
      let rest = real(yq)
      set gq_rest = "$&rest"
      let rest = real(yr)
      set gr_rest = "$&rest"
      let rest = real(ys)
      set gs_rest = "$&rest"
    end
  end

  * differential noise current at the rest point
  alter vqlp dc = 0
  alter vqln dc = 0
  alter vrlp dc = 0
  alter vrln dc = 0
  alter vslp dc = 0
  alter vsln dc = 0
  noise v(oqp,oqn) vqlp lin 1 2.44e9 2.44e9
  let density = onoise_spectrum
  set nq = "$&density"
  noise v(orp,orn) vrlp lin 1 2.44e9 2.44e9
  let density = onoise_spectrum
  set nr = "$&density"
  noise v(osp,osn) vslp lin 1 2.44e9 2.44e9
  let density = onoise_spectrum
  set ns = "$&density"

  setplot $results
  set index = "$&index"
  let tap_v[$index]        = $tap
  let c_qs_ff[$index]      = $bq_sum / (2 * pi * 2.44e9) * 1e15
  let c_rf_ff[$index]      = $br_sum / (2 * pi * 2.44e9) * 1e15
  let c_single_ff[$index]  = $bs_sum / (2 * pi * 2.44e9) * 1e15
  let q_qs[$index]         = $bq_sum / $gq_sum
  let q_rf[$index]         = $br_sum / $gr_sum
  let q_single[$index]     = $bs_sum / $gs_sum
  let g_qs_us[$index]      = $gq_sum * 1e6
  let g_rf_us[$index]      = $gr_sum * 1e6
  let g_single_us[$index]  = $gs_sum * 1e6
  let g0_qs_us[$index]     = $gq_rest * 1e6
  let g0_rf_us[$index]     = $gr_rest * 1e6
  let g0_single_us[$index] = $gs_rest * 1e6
  let in_qs_pa[$index]     = $nq * 1e12
  let in_rf_pa[$index]     = $nr * 1e12
  let in_single_pa[$index] = $ns * 1e12

  * At equilibrium the density is 4kT Re(Y_diff), with Y_diff = Y_side / 2.
  let gn_qs_us[$index]     = $nq^2 / (2 * $kt) * 1e6
  let gn_rf_us[$index]     = $nr^2 / (2 * $kt) * 1e6
  let gn_single_us[$index] = $ns^2 / (2 * $kt) * 1e6
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Slice table
* ------------------------------------------------------------------------------

setplot $results
echo "slice per side, swing-averaged; noise and g0 at the rest point"
print tap_v c_qs_ff c_rf_ff c_single_ff q_qs q_rf q_single
print tap_v g_qs_us g_rf_us g_single_us g0_qs_us g0_rf_us g0_single_us
print tap_v gn_qs_us gn_rf_us gn_single_us in_qs_pa in_rf_pa in_single_pa

* ------------------------------------------------------------------------------
* Extra loss of rfmode=1
* ------------------------------------------------------------------------------

let loss_ratio = g_rf_us / g_qs_us
let g_extra_us = g_rf_us - g_qs_us
let loss_ratio_max = vecmax(loss_ratio)
let g_extra_slice_us = vecmax(g_extra_us)
let worst_tap_v = 0
foreach k 0 1 2 3 4 5
  if g_extra_us[$k] = g_extra_slice_us
    let worst_tap_v = tap_v[$k]
  end
end

* Six slices, each at the worst tap, bound the varactor's extra loss from
* above, and each at the least lossy tap from below.
let g_extra_var_us = 6 * g_extra_slice_us
let g_least_var_us = 6 * vecmin(g_extra_us)

* coil alone: 2 nH differential at Q 10
let rp_coil_ohm = 10 * 2 * pi * 2.44e9 * 2e-9
let rp_tank_ohm = 1 / (1 / rp_coil_ohm + g_extra_var_us * 1e-6 / 2)
let rp_drop_pct = (1 - rp_tank_ohm / rp_coil_ohm) * 100
let coil_loss_pct = g_extra_var_us * 1e-6 / 2 * rp_coil_ohm * 100
let rp_least_ohm = 1 / (1 / rp_coil_ohm + g_least_var_us * 1e-6 / 2)

* single-finger form against the same quasi-static copy
let g_extra_single_us = g_single_us - g_qs_us
let g_extra_single_slice_us = vecmax(g_extra_single_us)
let worst_single_tap_v = 0
foreach k 0 1 2 3 4 5
  if g_extra_single_us[$k] = g_extra_single_slice_us
    let worst_single_tap_v = tap_v[$k]
  end
end
let rf_extra_single_us = 6 * g_extra_single_slice_us
let rf_least_single_us = 6 * vecmin(g_extra_single_us)
let rp_single_ohm = 1 / (1 / rp_coil_ohm + rf_extra_single_us * 1e-6 / 2)
let single_loss_pct = rf_extra_single_us * 1e-6 / 2 * rp_coil_ohm * 100

print loss_ratio_max worst_tap_v g_extra_slice_us g_extra_var_us g_least_var_us
print rp_coil_ohm rp_tank_ohm rp_drop_pct coil_loss_pct rp_least_ohm
print worst_single_tap_v g_extra_single_slice_us rf_extra_single_us rf_least_single_us
print rp_single_ohm single_loss_pct
.endc

.end
