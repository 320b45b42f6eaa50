wt_ota bench: gain, output range, gm, start window, noise and loop estimate
* ------------------------------------------------------------------------------
* ota.sp    Error amplifier at the regulated operating point
* ------------------------------------------------------------------------------

.include ../ip/wt_ota.sp

* ------------------------------------------------------------------------------
* Operating point by corner
* ------------------------------------------------------------------------------

* Input common mode from the ratio network and regulated vg from the core, both
* chosen from the corner's supply (1.08, 1.20 and 1.32 V).
.param vcm = {vdd < 1.14 ? 0.45 : vdd < 1.26 ? 0.53 : 0.63}
.param vgo = {vdd < 1.14 ? 0.72 : vdd < 1.26 ? 0.61 : 0.49}

* ratio network source impedance, 83 and 117 kohm in parallel
.param rsrc = 49k

vsup  vdd  0    {vdd}
rsup  vdd  vdd1 0.2

vcm   cm   0    {vcm}
vgo   vgref 0   {vgo}

* ------------------------------------------------------------------------------
* Open-loop DC transfer
* ------------------------------------------------------------------------------

iidc  iotad 0   5u
ridc  iotad 0   10meg
vfdc  fbd  0    {vcm}
rfdc  fbd  fbdi {rsrc}
rsdc  cm   std  {rsrc}
xdc   fbdi std  vgd  iotad vdd1 vdd1 0   wt_ota
xcdc  vgd  0         cap_cmim  w=115u l=115u

* ------------------------------------------------------------------------------
* Loop-gain estimate
* ------------------------------------------------------------------------------

* An ideal gain block stands in for the core and detector (dvfb/dvg = 0.4 or
* 0.6 V/V, a detector gain of 0.2 V/V on an open-loop plant of 2 to 3 V/V)
* with the gate network pole at 16 MHz. It closes the loop at DC about vgo and
* is used in this bench only. The loop is broken for .ac at a unity
* buffer, so the injection sees a zero source impedance.
.subckt loopfix vg vfb vset cm vgref iota plant=0.4
eplant pl   cm   vg   vgref {plant}
rpole  pl   pr   1k   noisy=0
cpole  pr   0    10.1p
ebuf   y    0    pr   0    1
vinj   x    y    dc 0 ac 1
rfb    x    vfb  {rsrc} noisy=0
rst    cm   vset {rsrc} noisy=0
iiota  iota 0    5u
riota  iota 0    10meg
xcg    vg   0          cap_cmim  w=115u l=115u
.ends loopfix

xls5  fbs5 sts5 vgs5 iots5 vdd1 vdd1 0 wt_ota
xfs5  vgs5 fbs5 sts5 cm vgref iots5 loopfix plant=0.4
xls7  fbs7 sts7 vgs7 iots7 vdd1 vdd1 0 wt_ota
xfs7  vgs7 fbs7 sts7 cm vgref iots7 loopfix plant=0.6
xlf5  fbf5 stf5 vgf5 iotf5 vdd1 vdd1 0 wt_ota
xff5  vgf5 fbf5 stf5 cm vgref iotf5 loopfix plant=0.4
xlf7  fbf7 stf7 vgf7 iotf7 vdd1 vdd1 0 wt_ota
xff7  vgf7 fbf7 stf7 cm vgref iotf7 loopfix plant=0.6

* The timer holds the start window only in a transient. These two copies have
* their timer node tied low, so their DC point is the start-window mode.
vtf5  xlf5.tmr 0 0
vtf7  xlf7.tmr 0 0

* ------------------------------------------------------------------------------
* Transconductance and start window
* ------------------------------------------------------------------------------

* en rises at 100 ns through 1 kohm, and wt_bias starts sinking iota with it.
* The outputs are held at vgo and read as currents, with +/- 0.5 mV inputs.
ven   ens  0    pulse(0 {vdd} 100n 1n 1n 10u 20u)
ren   ens  en   1k
iitp  iotp 0    pwl(0 0 100n 0 101n 5u)
ritp  iotp 0    10meg
iitn  iotn 0    pwl(0 0 100n 0 101n 5u)
ritn  iotn 0    10meg

vfp   fbp  0    {vcm + 0.5m}
rfp   fbp  fbpi {rsrc}
rsp   cm   stp  {rsrc}
vmp   vdd1 vddp 0
vop   vgp  0    {vgo}
xtp   fbpi stp  vgp  iotp en   vddp 0   wt_ota

vfn   fbn  0    {vcm - 0.5m}
rfn   fbn  fbni {rsrc}
rsn   cm   stn  {rsrc}
von   vgn  0    {vgo}
xtn   fbni stn  vgn  iotn en   vdd1 0   wt_ota

.save v(vgd) v(fbdi) v(en) v(cm) v(vgref) v(vdd) v(vgs7) v(vgf7)
.save i(vmp) i(vop) i(von)
.save v(xfs5.x) v(xfs5.y) v(xfs7.x) v(xfs7.y) v(xff5.x) v(xff5.y) v(xff7.x) v(xff7.y)
.save @n.xdc.xm1.nsg13_lv_pmos[vds] @n.xdc.xm1.nsg13_lv_pmos[vdss]
.save inoise_spectrum onoise_spectrum

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Common-mode window at the regulated point
* ------------------------------------------------------------------------------

op
let ota_cm_top_mv = 1000*(@n.xls7.xmts.nsg13_lv_pmos[vds] - @n.xls7.xmts.nsg13_lv_pmos[vdss])
let ota_cm_bottom_mv = 1000*(@n.xls7.xm2.nsg13_lv_pmos[vds] - @n.xls7.xm2.nsg13_lv_pmos[vdss])
let ota_vg_slow_v = v(vgs7)
let ota_vg_fast_v = v(vgf7)
print ota_cm_top_mv ota_cm_bottom_mv ota_vg_slow_v ota_vg_fast_v

let value = v(cm) - 0.06
set sweep_lo = "$&value"
let value = v(cm) + 0.06
set sweep_hi = "$&value"
let value = v(vgref) + 0.05
set sat_level = "$&value"
let value = v(vgref)
set vg_level = "$&value"
let value = v(vgref) - 0.1
set vg_low = "$&value"
let value = v(vdd)/2
set en_half = "$&value"

* ------------------------------------------------------------------------------
* Gain and output range
* ------------------------------------------------------------------------------

* Where the output cannot reach a level, the figure is read at 1 mV below the
* top of the output range, so it shows the collapsed gain there.
dc vfdc $sweep_lo $sweep_hi 10u
let vo = v(vgd)
let gain = db(abs(deriv(vo)/deriv(v(fbdi))) + 1m)
let margin = 1000*(@n.xdc.xm1.nsg13_lv_pmos[vds] - @n.xdc.xm1.nsg13_lv_pmos[vdss])
let ota_vout_max_v = vecmax(vo)
let top = ota_vout_max_v - 1m

let level = $vg_level
if level > top
  let level = top
end
meas dc ota_gain_db find gain when vo=$&level

let level = $sat_level
if level > top
  let level = top
end
meas dc ota_sat_margin_mv find margin when vo=$&level

* lowest gain from 0.1 V below the regulated vg to 0.05 V above it, including
* the collapse below the top of the range when the output stops short
let inside = (vo ge $vg_low) and (vo le $sat_level)
let ota_gain_min_db = vecmin(gain*inside + 200*(1 - inside))
if ota_vout_max_v < $vg_low
  let ota_gain_min_db = ota_gain_db
end
print ota_gain_db ota_gain_min_db ota_sat_margin_mv ota_vout_max_v

* ------------------------------------------------------------------------------
* Loop-gain estimate
* ------------------------------------------------------------------------------

* A loop whose gain stays below unity (output at its limit) prints 0 for both.
ac dec 40 100 1g

let loop = -v(xfs5.y)/v(xfs5.x)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let ota_fc_slow_lo_khz = 0
let ota_pm_slow_lo_deg = 0
if vecmax(loop_db) > 0
  meas ac fc_slow_lo when loop_db=0
  meas ac ph_slow_lo find loop_ph when loop_db=0
  let ota_fc_slow_lo_khz = fc_slow_lo/1000
  let ota_pm_slow_lo_deg = 180 + ph_slow_lo
end

let loop = -v(xfs7.y)/v(xfs7.x)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let ota_fc_slow_hi_khz = 0
let ota_pm_slow_hi_deg = 0
if vecmax(loop_db) > 0
  meas ac fc_slow_hi when loop_db=0
  meas ac ph_slow_hi find loop_ph when loop_db=0
  let ota_fc_slow_hi_khz = fc_slow_hi/1000
  let ota_pm_slow_hi_deg = 180 + ph_slow_hi
end

let loop = -v(xff5.y)/v(xff5.x)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let ota_fc_fast_lo_khz = 0
let ota_pm_fast_lo_deg = 0
if vecmax(loop_db) > 0
  meas ac fc_fast_lo when loop_db=0
  meas ac ph_fast_lo find loop_ph when loop_db=0
  let ota_fc_fast_lo_khz = fc_fast_lo/1000
  let ota_pm_fast_lo_deg = 180 + ph_fast_lo
end

let loop = -v(xff7.y)/v(xff7.x)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let ota_fc_fast_hi_khz = 0
let ota_pm_fast_hi_deg = 0
if vecmax(loop_db) > 0
  meas ac fc_fast_hi when loop_db=0
  meas ac ph_fast_hi find loop_ph when loop_db=0
  let ota_fc_fast_hi_khz = fc_fast_hi/1000
  let ota_pm_fast_hi_deg = 180 + ph_fast_hi
end

print ota_fc_slow_lo_khz ota_pm_slow_lo_deg ota_fc_slow_hi_khz ota_pm_slow_hi_deg
print ota_fc_fast_lo_khz ota_pm_fast_lo_deg ota_fc_fast_hi_khz ota_pm_fast_hi_deg

* ------------------------------------------------------------------------------
* Input noise
* ------------------------------------------------------------------------------

* referred to the injection source of the slow loop, with noiseless source
* resistors, so only the OTA and its bias mirror count
noise v(vgs7) v.xfs7.vinj lin 1 1meg 1meg
let ota_noise_nv = inoise_spectrum*1e9
print ota_noise_nv

* ------------------------------------------------------------------------------
* Transconductance, supply current and start window
* ------------------------------------------------------------------------------

tran 1n 2u 0 2n
let gm_us = (i(von) - i(vop))*1e6/1m
let idd_ua = i(vmp)*1e6
meas tran ota_gm_fast_us find gm_us at=400n
meas tran ota_gm_us find gm_us at=1.9u
meas tran ota_idd_fast_ua find idd_ua at=400n
meas tran ota_idd_ua find idd_ua at=1.9u
let idd_mid = (ota_idd_fast_ua + ota_idd_ua)/2
meas tran t_en when v(en)=$en_half rise=1
meas tran t_end when idd_ua=$&idd_mid fall=1
let ota_window_ns = (t_end - t_en)*1e9
print ota_gm_us ota_gm_fast_us ota_idd_ua ota_idd_fast_ua ota_window_ns
.endc

.end
