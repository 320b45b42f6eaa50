wt_bank and wt_varactor bench: capacitance and Q per side at 2.44 GHz
* ------------------------------------------------------------------------------
* tank.sp    Tank capacitance, Q and tuning coverage
* ------------------------------------------------------------------------------

.include ../ip/wt_bank.sp
.include ../ip/wt_varactor.sp
.include ../ip/wt_tune.sp
.include ../ip/wt_bias.sp

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsup  sup   0     {vdd}
rsup  sup   vdd   0.2

* code and tuning pins, set from the control block
vb0   b0s   0     0
vb1   b1s   0     0
vb2   b2s   0     0
rb0   b0s   b0    1k
rb1   b1s   b1    1k
rb2   b2s   b2    1k
vvt   vts   0     0.1
rvt   vts   vtune 1k

* differential probe, tank nodes held at vdd as by the coil centre tap
vplp  lp    vdd   dc 0  ac 0.5
vpln  ln    vdd   dc 0  ac 0.5  180

* ------------------------------------------------------------------------------
* Tank capacitance
* ------------------------------------------------------------------------------

xbank lp    ln    b0    b1    b2    vdd   0     wt_bank
xvar  lp    ln    t0    t1    t2    t3    t4    t5    vdd   wt_varactor

* tuning port and its bias
xtune vtune itune t0    t1    t2    t3    t4    t5    vdd   0     wt_tune
iiref vdd   iref  20u
riref vdd   iref  1meg
ven   en    0     {vdd}
xbias iref  en    ipre  idet  iota  ibuf  itune vdd   0     wt_bias
ripre ipre  0     1meg
ridet idet  0     100k
riota vdd   iota  100k
ribuf ibuf  0     10k

.control
set num_threads=1
save v(sup) v(lp) v(xbank.a0) v(xbank.a1) v(xbank.a2) i(vplp) i(vpln)

* The varactors follow the whole swing, so each point is the describing-function
* average over a 250 mV peak a node, taken at five offsets of both nodes and
* weighted by sin^2 of the phase.
set offsets = ( 0.21651 0.125 0 -0.125 -0.21651 )
set weights = ( 0.083333 0.25 0.333333 0.25 0.083333 )
set tunes   = ( 0.1 1.1 )

op
let high = v(sup)
set high = "$&high"

setplot new
set results = $curplot
let c_side   = vector(16)
let c_rest   = vector(16)
let q_side   = vector(16)
let c_common = vector(16)
let q_bit0   = vector(16)
let q_bit1   = vector(16)
let q_bit2   = vector(16)

* ------------------------------------------------------------------------------
* Sweep of code and vtune
* ------------------------------------------------------------------------------

foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      let level = $bit0 * $high
      alter vb0 dc = $&level
      let level = $bit1 * $high
      alter vb1 dc = $&level
      let level = $bit2 * $high
      alter vb2 dc = $&level

      foreach tune 1 2
        alter vvt dc = $tunes[$tune]

        * differential, averaged over the swing
        alter vpln acphase = 180
        set g_sum = 0
        set b_sum = 0
        foreach k 1 2 3 4 5
          alter vplp dc = $offsets[$k]
          alter vpln dc = $offsets[$k]
          ac lin 1 2.44e9 2.44e9
          let y_side = (i(vpln) - i(vplp)) / 2 / 0.5
          let sum = $g_sum + $weights[$k] * real(y_side)
          set g_sum = "$&sum"
          let sum = $b_sum + $weights[$k] * imag(y_side)
          set b_sum = "$&sum"

          * rest point, and the Q of each switched branch from the voltage
          * that its switch leaves across the series capacitor
          if $k = 3
            let rest = imag(y_side)
            set b_rest = "$&rest"
            let ratio = v(xbank.a0) / v(lp)
            let branch = (1 - real(ratio)) / imag(ratio)
            set q_branch0 = "$&branch"
            let ratio = v(xbank.a1) / v(lp)
            let branch = (1 - real(ratio)) / imag(ratio)
            set q_branch1 = "$&branch"
            let ratio = v(xbank.a2) / v(lp)
            let branch = (1 - real(ratio)) / imag(ratio)
            set q_branch2 = "$&branch"
          end
        end

        * common mode at the rest point
        alter vplp dc = 0
        alter vpln dc = 0
        alter vpln acphase = 0
        ac lin 1 2.44e9 2.44e9
        let y_common = -(i(vplp) + i(vpln)) / 2 / 0.5
        let y_common = imag(y_common)
        set b_common = "$&y_common"

        let index = 2 * (4 * $bit2 + 2 * $bit1 + $bit0) + $tune - 1
        set index = "$&index"
        setplot $results
        let c_side[$index]   = $b_sum / (2 * pi * 2.44e9)
        let c_rest[$index]   = $b_rest / (2 * pi * 2.44e9)
        let q_side[$index]   = $b_sum / $g_sum
        let c_common[$index] = $b_common / (2 * pi * 2.44e9)
        let q_bit0[$index]   = $q_branch0
        let q_bit1[$index]   = $q_branch1
        let q_bit2[$index]   = $q_branch2
      end
    end
  end
end

* ------------------------------------------------------------------------------
* Capacitance and Q per side
* ------------------------------------------------------------------------------

setplot $results

let c_code0_vt01_ff = c_side[0] * 1e15
let c_code0_vt11_ff = c_side[1] * 1e15
let c_code7_vt01_ff = c_side[14] * 1e15
let c_code7_vt11_ff = c_side[15] * 1e15
echo "c_code0_vt01_ff = $&c_code0_vt01_ff"
echo "c_code0_vt11_ff = $&c_code0_vt11_ff"
echo "c_code7_vt01_ff = $&c_code7_vt01_ff"
echo "c_code7_vt11_ff = $&c_code7_vt11_ff"

let q_code0_vt01 = q_side[0]
let q_code0_vt11 = q_side[1]
let q_code7_vt01 = q_side[14]
let q_code7_vt11 = q_side[15]
echo "q_code0_vt01 = $&q_code0_vt01"
echo "q_code0_vt11 = $&q_code0_vt11"
echo "q_code7_vt01 = $&q_code7_vt01"
echo "q_code7_vt11 = $&q_code7_vt11"

* small-signal value at the rest point, for comparison
let c_rest_code0_vt11_ff = c_rest[1] * 1e15
let c_rest_code7_vt11_ff = c_rest[15] * 1e15
echo "c_rest_code0_vt11_ff = $&c_rest_code0_vt11_ff"
echo "c_rest_code7_vt11_ff = $&c_rest_code7_vt11_ff"

let c_step_ff = (c_side[14] - c_side[0]) / 7 * 1e15
echo "c_step_ff = $&c_step_ff"

* switched branches
let q_switch_bit0 = q_bit0[14]
let q_switch_bit1 = q_bit1[14]
let q_switch_bit2 = q_bit2[14]
echo "q_switch_bit0 = $&q_switch_bit0"
echo "q_switch_bit1 = $&q_switch_bit1"
echo "q_switch_bit2 = $&q_switch_bit2"

* ------------------------------------------------------------------------------
* Frequency with the 2 nH coil
* ------------------------------------------------------------------------------

* other tank loads per side, held at their typical values: core 190 fF,
* detector and buffer inputs 150 fF, wiring 200 fF
let c_other = 540e-15
let f_mhz = 1 / (2 * pi * sqrt(1e-9 * (c_side + c_other))) / 1e6

let f_code0_vt01_mhz = f_mhz[0]
let f_code0_vt11_mhz = f_mhz[1]
let f_code7_vt01_mhz = f_mhz[14]
let f_code7_vt11_mhz = f_mhz[15]
echo "f_code0_vt01_mhz = $&f_code0_vt01_mhz"
echo "f_code0_vt11_mhz = $&f_code0_vt11_mhz"
echo "f_code7_vt01_mhz = $&f_code7_vt01_mhz"
echo "f_code7_vt11_mhz = $&f_code7_vt11_mhz"

let span_code0_pct = (f_mhz[1] / f_mhz[0] - 1) * 100
let span_code7_pct = (f_mhz[15] / f_mhz[14] - 1) * 100
let range_pct = (f_mhz[1] / f_mhz[14] - 1) * 100
echo "span_code0_pct = $&span_code0_pct"
echo "span_code7_pct = $&span_code7_pct"
echo "range_pct = $&range_pct"

* best code for 2400 to 2483.5 MHz, judged at its worse band edge
let best_code = -1
let cover_margin_mhz = -1e3
let margin_low_mhz = 0
let margin_high_mhz = 0
foreach code 0 1 2 3 4 5 6 7
  let low  = 2400 - f_mhz[2 * $code]
  let high = f_mhz[2 * $code + 1] - 2483.5
  let worse = low
  if high < low
    let worse = high
  end
  if worse > cover_margin_mhz
    let cover_margin_mhz = worse
    let best_code = $code
    let margin_low_mhz = low
    let margin_high_mhz = high
  end
end
echo "best_code = $&best_code"
echo "margin_low_mhz = $&margin_low_mhz"
echo "margin_high_mhz = $&margin_high_mhz"
echo "cover_margin_mhz = $&cover_margin_mhz"

* ------------------------------------------------------------------------------
* Common mode
* ------------------------------------------------------------------------------

* 0.18 nH a node to the tap, with the other loads counted as common mode in full
let f_common = 1 / (2 * pi * sqrt(0.18e-9 * (c_common + c_other))) / 1e6
let common_ratio = f_common / (2 * f_mhz)
let c_common_max_ff = vecmax(c_common) * 1e15
let common_ratio_min = vecmin(common_ratio)
echo "c_common_max_ff = $&c_common_max_ff"
echo "common_ratio_min = $&common_ratio_min"
.endc

.end
