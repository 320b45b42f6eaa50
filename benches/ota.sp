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
xdc   fbdi std  vgd  wdc  wbdc iotad vdd1 vdd1 0   wt_ota
xcdc  vgd  0         cap_cmim  w=57.5u l=57.5u

* ------------------------------------------------------------------------------
* Loop-gain estimate
* ------------------------------------------------------------------------------

* An ideal gain block stands in for the core and detector, with the gate
* network pole at 16 MHz. It closes the loop at DC about vgo and is used in this
* bench only. The loop is broken for .ac at a unity buffer, so the injection
* sees a zero source impedance. The loop filter is wt_core's, device for
* device, with its bypass driven by the OTA's own window signals.
.subckt loopfix vg vfb vset cm vgref iota win winb vdd plant=0.4
xcc    vg   0          cap_cmim  w=51.5u l=51.5u
xrz1   vg   nz1  0     rppd  w=0.5u  l=22u
xrz2   nz1  nz2  0     rppd  w=0.5u  l=22u
xrz3   nz2  nz3  0     rppd  w=0.5u  l=22u
xrz4   nz3  vgp  0     rppd  w=0.5u  l=22u
xmzn   vg   win  vgp   0    sg13_lv_nmos  w=4u    l=0.13u
xmzp   vg   winb vgp   vdd  sg13_lv_pmos  w=10u   l=0.13u
xcg    vgp  0          cap_cmim  w=103u l=103u
eplant pl   cm   vgp  vgref {plant}
rpole  pl   pr   1k   noisy=0
cpole  pr   0    10.1p
ebuf   y    0    pr   0    1
vinj   x    y    dc 0 ac 1
rfb    x    vfb  {rsrc} noisy=0
rst    cm   vset {rsrc} noisy=0
iiota  iota 0    5u
riota  iota 0    10meg
.ends loopfix

* The plant dvfb/dvg spans the row core_plant_gain (1.9 to 3.8 V/V) times the
* detector's gain d(vfb - vset)/dA. The detector bench gives 0.173 (ff_hot) to
* 0.202 V/V (ss_cold), so both ends are rounded outward to bound every corner.
.param det_low  = 0.17
.param det_high = 0.21
.param plant_lo = {1.9 * det_low}
.param plant_hi = {3.8 * det_high}

xsl   fbsl stsl vgsl wsl wbsl iosl vdd1 vdd1 0 wt_ota
xpsl  vgsl fbsl stsl cm vgref iosl wsl wbsl vdd1 loopfix plant={plant_lo}
xsh   fbsh stsh vgsh wsh wbsh iosh vdd1 vdd1 0 wt_ota
xpsh  vgsh fbsh stsh cm vgref iosh wsh wbsh vdd1 loopfix plant={plant_hi}
xfl   fbfl stfl vgfl wfl wbfl iofl vdd1 vdd1 0 wt_ota
xpfl  vgfl fbfl stfl cm vgref iofl wfl wbfl vdd1 loopfix plant={plant_lo}
xfh   fbfh stfh vgfh wfh wbfh iofh vdd1 vdd1 0 wt_ota
xpfh  vgfh fbfh stfh cm vgref iofh wfh wbfh vdd1 loopfix plant={plant_hi}

* The timer holds the start window only in a transient. These two copies have
* their timer node tied low, so their DC point is the start-window mode.
vtfl  xfl.tmr 0 0
vtfh  xfh.tmr 0 0

* Four high-gain loops in one matrix defeat gmin and source stepping, and ngspice
* then falls back to a transient operating point. Newton starts at the balanced
* loops instead, and the open-loop copy at the top of its output range, where
* the DC sweep below begins.
.nodeset v(vgsl)={vgo} v(vgsh)={vgo} v(vgfl)={vgo} v(vgfh)={vgo}
.nodeset v(xpsl.vgp)={vgo} v(xpsh.vgp)={vgo} v(xpfl.vgp)={vgo} v(xpfh.vgp)={vgo}
.nodeset v(fbsl)={vcm} v(fbsh)={vcm} v(fbfl)={vcm} v(fbfh)={vcm}
.nodeset v(stsl)={vcm} v(stsh)={vcm} v(stfl)={vcm} v(stfh)={vcm}
.nodeset v(vgd)={vdd - 0.2}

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
xtp   fbpi stp  vgp  wtp  wbtp iotp en   vddp 0   wt_ota

vfn   fbn  0    {vcm - 0.5m}
rfn   fbn  fbni {rsrc}
rsn   cm   stn  {rsrc}
von   vgn  0    {vgo}
xtn   fbni stn  vgn  wtn  wbtn iotn en   vdd1 0   wt_ota

.save v(vgd) v(fbdi) v(en) v(cm) v(vgref) v(vdd) v(vgsh) v(vgfh)
.save i(vmp) i(vop) i(von)
.save v(xpsl.x) v(xpsl.y) v(xpsh.x) v(xpsh.y) v(xpfl.x) v(xpfl.y) v(xpfh.x) v(xpfh.y)
.save @n.xdc.xm1.nsg13_lv_pmos[vds] @n.xdc.xm1.nsg13_lv_pmos[vdss]
.save inoise_spectrum onoise_spectrum

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Common-mode window at the regulated point
* ------------------------------------------------------------------------------

op
let ota_cm_top_mv = 1000*(@n.xsh.xmts.nsg13_lv_pmos[vds] - @n.xsh.xmts.nsg13_lv_pmos[vdss])
let ota_cm_bottom_mv = 1000*(@n.xsh.xm2.nsg13_lv_pmos[vds] - @n.xsh.xm2.nsg13_lv_pmos[vdss])
let ota_vg_slow_v = v(vgsh)
let ota_vg_fast_v = v(vgfh)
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

let loop = -v(xpsl.y)/v(xpsl.x)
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

let loop = -v(xpsh.y)/v(xpsh.x)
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

let loop = -v(xpfl.y)/v(xpfl.x)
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

let loop = -v(xpfh.y)/v(xpfh.x)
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

let ota_plant_lo_vv = @e.xpsl.eplant[gain]
let ota_plant_hi_vv = @e.xpsh.eplant[gain]
print ota_plant_lo_vv ota_plant_hi_vv
print ota_fc_slow_lo_khz ota_pm_slow_lo_deg ota_fc_slow_hi_khz ota_pm_slow_hi_deg
print ota_fc_fast_lo_khz ota_pm_fast_lo_deg ota_fc_fast_hi_khz ota_pm_fast_hi_deg

* ------------------------------------------------------------------------------
* Input noise
* ------------------------------------------------------------------------------

* referred to the injection source of the slow loop, with noiseless source
* resistors, so only the OTA and its bias mirror count
noise v(vgsh) v.xpsh.vinj lin 1 1meg 1meg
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
