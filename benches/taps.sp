wt_tune bench: tap offsets, noise, bandwidth, doublet, buffer margin and current
* ------------------------------------------------------------------------------
* taps.sp    Tuning buffer and offset taps into the varactor slices
* ------------------------------------------------------------------------------

.include ../ip/wt_tune.sp
.include ../ip/wt_varactor.sp
.include ../ip/wt_bias.sp

* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------

vsup  vs    0     {vdd}
rsup  vs    vdd   0.2

* tuning network supply, measured apart from the bias block
vmdd  vdd   vddt  0

iref  vdd   iref  20u
rref  vdd   iref  1meg
ven   ens   0     {vdd}
ren   ens   en    1k

xbias iref  en    ipo   ido   ioo   ibo   itune vdd   0     wt_bias

* the other outputs into stand-ins for their loads, as in the bias testbench
xmip  ipo   0     vgl   vdd   sg13_lv_pmos  w=10u  l=0.13u ng=2
xmrp  vgl   vgl   srp   0     sg13_lv_nmos  w=120u l=0.3u  ng=24
xrrp  srp   srs   0     rppd  w=2u  l=3.5u
xmrs  srs   vdd   0     0     sg13_lv_nmos  w=10u  l=0.13u ng=2
xmdl  ido   ido   0     0     sg13_lv_nmos  w=1u   l=4u
xmol  ioo   ioo   vdd   vdd   sg13_lv_pmos  w=4u   l=1u
xmbl  ibo   ibo   bsl   0     sg13_lv_nmos  w=20u  l=0.13u ng=4
xrbl  bsl   0     0     rppd  w=1u  l=16u

* ------------------------------------------------------------------------------
* Tuning pin and load
* ------------------------------------------------------------------------------

* The 1 kohm is noiseless, because the source's own noise belongs to the PLL
* that drives the pin.
vvt   vts   0     dc 0.6 ac 1
rvt   vts   vtune 1k    noisy=0
vmvt  vtune vtp   0

xdut  vtp   itune t0    t1    t2    t3    t4    t5    vddt  0     wt_tune

* tank nodes held at vdd, as by the coil centre tap
xvar  vdd   vdd   t0    t1    t2    t3    t4    t5    vdd   wt_varactor

* Loop-gain fixture, in this testbench only. For the last analysis the
* feedback strap xrfb is altered open, the inductor closes the loop at DC and
* the capacitor drives the feedback gates. Until then both do nothing: the
* inductor lies across the 5 ohm strap and the capacitor is 1 aF.
lbrk  xdut.out xdut.fb 1e6
cinj  inj   xdut.fb 1e-18
vinj  inj   0     dc 0 ac 0

.control
set num_threads=1

setplot new
set results = $curplot
let noise_030 = vector(6)
let noise_060 = vector(6)
let noise_090 = vector(6)
let bw_030    = vector(6)
let bw_060    = vector(6)
let bw_090    = vector(6)
let pole_khz  = vector(6)
let depth_db  = vector(6)
let margin    = vector(3)
let crossover = vector(3)
set taps   = ( t0 t1 t2 t3 t4 t5 )
set points = ( 0.3 0.6 0.9 )

* ------------------------------------------------------------------------------
* Disabled
* ------------------------------------------------------------------------------

op
let supply = v(vs)
set supply = "$&supply"
alter ven dc = 0
op
let tune_off_ua = i(vmdd) * 1e6
set off_ua = "$&tune_off_ua"
alter ven dc = $supply

* ------------------------------------------------------------------------------
* DC sweep: taps, buffer error, vtune current and supply current
* ------------------------------------------------------------------------------

dc vvt 0.1 1.1 0.01
let err_mv = (v(xdut.out) - v(vtune)) * 1000
let idd_ua = i(vmdd) * 1e6
let vtune_na = vecmax(abs(i(vmvt))) * 1e9
let tune_idd_ua = vecmax(idd_ua)
meas dc tune_idd_mid_ua find idd_ua at=0.6
print vtune_na tune_idd_ua tune_idd_mid_ua

meas dc buf_err_010_mv find err_mv at=0.1
meas dc buf_err_030_mv find err_mv at=0.3
meas dc buf_err_060_mv find err_mv at=0.6
meas dc buf_err_090_mv find err_mv at=0.9
meas dc buf_err_100_mv find err_mv at=1.0
meas dc buf_err_110_mv find err_mv at=1.1
print buf_err_010_mv buf_err_030_mv buf_err_060_mv buf_err_090_mv buf_err_100_mv buf_err_110_mv

meas dc t0_010_v find v(t0) at=0.1
meas dc t1_010_v find v(t1) at=0.1
meas dc t2_010_v find v(t2) at=0.1
meas dc t3_010_v find v(t3) at=0.1
meas dc t4_010_v find v(t4) at=0.1
meas dc t5_010_v find v(t5) at=0.1
meas dc t0_030_v find v(t0) at=0.3
meas dc t1_030_v find v(t1) at=0.3
meas dc t2_030_v find v(t2) at=0.3
meas dc t3_030_v find v(t3) at=0.3
meas dc t4_030_v find v(t4) at=0.3
meas dc t5_030_v find v(t5) at=0.3
meas dc t0_060_v find v(t0) at=0.6
meas dc t1_060_v find v(t1) at=0.6
meas dc t2_060_v find v(t2) at=0.6
meas dc t3_060_v find v(t3) at=0.6
meas dc t4_060_v find v(t4) at=0.6
meas dc t5_060_v find v(t5) at=0.6
meas dc t0_090_v find v(t0) at=0.9
meas dc t1_090_v find v(t1) at=0.9
meas dc t2_090_v find v(t2) at=0.9
meas dc t3_090_v find v(t3) at=0.9
meas dc t4_090_v find v(t4) at=0.9
meas dc t5_090_v find v(t5) at=0.9
meas dc t0_110_v find v(t0) at=1.1
meas dc t1_110_v find v(t1) at=1.1
meas dc t2_110_v find v(t2) at=1.1
meas dc t3_110_v find v(t3) at=1.1
meas dc t4_110_v find v(t4) at=1.1
meas dc t5_110_v find v(t5) at=1.1
meas dc vtune_060 find v(vtune) at=0.6
print t0_010_v t1_010_v t2_010_v t3_010_v t4_010_v t5_010_v
print t0_030_v t1_030_v t2_030_v t3_030_v t4_030_v t5_030_v
print t0_060_v t1_060_v t2_060_v t3_060_v t4_060_v t5_060_v
print t0_090_v t1_090_v t2_090_v t3_090_v t4_090_v t5_090_v
print t0_110_v t1_110_v t2_110_v t3_110_v t4_110_v t5_110_v

* Offsets at vtune 0.6 V, as a share of the nominal. The worst is taken over
* the taps whose nominal voltage lies at least 0.1 V inside the rails; t0
* (nominal 0 V) and, below vdd 1.3 V, t5 (nominal 1.2 V) clip by design.
let nominal = vector(6)
let nominal[0] = -0.60
let nominal[1] = -0.36
let nominal[2] = -0.12
let nominal[3] = 0.12
let nominal[4] = 0.36
let nominal[5] = 0.60
let tap_060 = vector(6)
let tap_060[0] = t0_060_v
let tap_060[1] = t1_060_v
let tap_060[2] = t2_060_v
let tap_060[3] = t3_060_v
let tap_060[4] = t4_060_v
let tap_060[5] = t5_060_v
let deviation = ((tap_060 - vtune_060) - nominal) / nominal * 100
let target = vtune_060 + nominal
let inside = (target ge 0.1) and (target le $supply - 0.1)
let offset_error_pct = vecmax(abs(deviation) * inside)
let offset_taps = mean(inside) * 6
let offset_t0_pct = deviation[0]
let offset_t1_pct = deviation[1]
let offset_t2_pct = deviation[2]
let offset_t3_pct = deviation[3]
let offset_t4_pct = deviation[4]
let offset_t5_pct = deviation[5]
print offset_error_pct offset_taps
print offset_t0_pct offset_t1_pct offset_t2_pct offset_t3_pct offset_t4_pct offset_t5_pct

* ------------------------------------------------------------------------------
* Noise at 1 MHz and bandwidth, vtune 0.3, 0.6 and 0.9 V
* ------------------------------------------------------------------------------

* The bandwidth is the highest frequency on a grid of 100 points a decade at
* which the tap is within 3 dB of vtune, so it reads up to 2.3% low. A tap
* clipped at a rail follows only through its bypass capacitor and reads there.
foreach point 1 2 3
  alter vvt dc = $points[$point]
  foreach k 1 2 3 4 5 6
    noise v($taps[$k]) vvt lin 1 1meg 1meg
    let value = onoise_spectrum * 1e9
    set value = "$&value"
    let index = $k - 1
    set index = "$&index"
    setplot $results
    if $point = 1
      let noise_030[$index] = $value
    end
    if $point = 2
      let noise_060[$index] = $value
    end
    if $point = 3
      let noise_090[$index] = $value
    end
  end

  ac dec 100 1k 1g
  set sweep = $curplot
  foreach k 1 2 3 4 5 6
    setplot $sweep
    let gain = db(v($taps[$k]) / v(vtune))
    let above = gain ge -3
    let value = vecmax(above * frequency) / 1e6
    set value = "$&value"
    let index = $k - 1
    set index = "$&index"
    setplot $results
    if $point = 1
      let bw_030[$index] = $value
    end
    if $point = 2
      let bw_060[$index] = $value
    end
    if $point = 3
      let bw_090[$index] = $value
    end
  end
end

setplot $results
let tap_noise_030_nv = vecmax(noise_030)
let tap_noise_060_nv = vecmax(noise_060)
let tap_noise_090_nv = vecmax(noise_090)
let tap_noise_nv = vecmax(tap_noise_030_nv)
if tap_noise_060_nv > tap_noise_nv
  let tap_noise_nv = tap_noise_060_nv
end
if tap_noise_090_nv > tap_noise_nv
  let tap_noise_nv = tap_noise_090_nv
end
let tap_bw_030_mhz = vecmin(bw_030)
let tap_bw_060_mhz = vecmin(bw_060)
let tap_bw_090_mhz = vecmin(bw_090)
let tap_bw_mhz = tap_bw_030_mhz
if tap_bw_060_mhz < tap_bw_mhz
  let tap_bw_mhz = tap_bw_060_mhz
end
if tap_bw_090_mhz < tap_bw_mhz
  let tap_bw_mhz = tap_bw_090_mhz
end
print tap_noise_nv tap_noise_030_nv tap_noise_060_nv tap_noise_090_nv
print tap_bw_mhz tap_bw_030_mhz tap_bw_060_mhz tap_bw_090_mhz

* ------------------------------------------------------------------------------
* Doublet of each tap
* ------------------------------------------------------------------------------

* The bypass capacitor gives each tap a pole and a zero close together below
* 10 kHz. Each tap is taken where it sits inside the rails (t0 to t2 at vtune
* 0.9 V, t3 to t5 at 0.3 V). The step is the gain at 100 kHz, above the doublet
* and below the buffer's roll-off, against the gain at 10 Hz; the frequency is
* where the response has gone halfway, in dB. The 10 Hz gain sits a little
* below 0 dB, because the source's output conductance loads the resistor.
foreach point 1 3
  alter vvt dc = $points[$point]
  ac dec 100 10 10meg
  set sweep = $curplot
  foreach k 1 2 3 4 5 6
    let wanted = ($point eq 3 and $k lt 4) or ($point eq 1 and $k gt 3)
    if wanted
      setplot $sweep
      let gain = db(v($taps[$k]) / v(vtune))
      let low = gain[0]
      let plateau = gain[400]
      let middle = (low + plateau) / 2
      let band = frequency le 1e6
      let past = ((gain - middle) * (plateau - low) gt 0) and band
      let half = vecmin(frequency * past + 1e12 * (1 - past)) / 1e3
      let step = plateau - low
      set depth = "$&step"
      set half = "$&half"
      let index = $k - 1
      set index = "$&index"
      setplot $results
      let depth_db[$index] = $depth
      let pole_khz[$index] = $half
    end
  end
end

setplot $results
let doublet_t0_khz = pole_khz[0]
let doublet_t1_khz = pole_khz[1]
let doublet_t2_khz = pole_khz[2]
let doublet_t3_khz = pole_khz[3]
let doublet_t4_khz = pole_khz[4]
let doublet_t5_khz = pole_khz[5]
let doublet_t0_db = depth_db[0]
let doublet_t1_db = depth_db[1]
let doublet_t2_db = depth_db[2]
let doublet_t3_db = depth_db[3]
let doublet_t4_db = depth_db[4]
let doublet_t5_db = depth_db[5]
* the largest step of the six, with its frequency
let doublet_db = depth_db[0]
let doublet_khz = pole_khz[0]
foreach index 1 2 3 4 5
  if abs(depth_db[$index]) > abs(doublet_db)
    let doublet_db = depth_db[$index]
    let doublet_khz = pole_khz[$index]
  end
end
print doublet_khz doublet_db
print doublet_t0_khz doublet_t1_khz doublet_t2_khz doublet_t3_khz doublet_t4_khz doublet_t5_khz
print doublet_t0_db doublet_t1_db doublet_t2_db doublet_t3_db doublet_t4_db doublet_t5_db

* ------------------------------------------------------------------------------
* Buffer loop gain, loop opened at the feedback strap
* ------------------------------------------------------------------------------

alter @n.xdut.xrfb.nr1[l] = 1
alter @n.xdut.xrfb.nr1[w] = 0.5e-6
alter cinj = 1
alter vinj ac = 1
alter vvt ac = 0

foreach point 1 2 3
  alter vvt dc = $points[$point]
  ac dec 40 10k 1g
  let loop = -v(xdut.out) / v(xdut.fb)
  let loop_db = db(loop)
  let loop_ph = 180 / pi * cph(loop)
  meas ac unity when loop_db=0
  meas ac phase find loop_ph when loop_db=0
  let value = phase + 180
  let value = value - 360 * floor((value + 180) / 360)
  set value = "$&value"
  let unity = unity / 1e6
  set unity = "$&unity"
  let index = $point - 1
  set index = "$&index"
  setplot $results
  let margin[$index] = $value
  let crossover[$index] = $unity
end

setplot $results
let buffer_pm_deg = vecmin(margin)
let buffer_pm_030_deg = margin[0]
let buffer_pm_060_deg = margin[1]
let buffer_pm_090_deg = margin[2]
let buffer_fu_mhz = vecmin(crossover)
let tune_off_ua = $off_ua
print buffer_pm_deg buffer_pm_030_deg buffer_pm_060_deg buffer_pm_090_deg buffer_fu_mhz
print tune_off_ua
.endc

.end
