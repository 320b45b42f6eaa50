wt_detector bench: balance amplitude, common mode, settling and current
* ------------------------------------------------------------------------------
* detector.sp    Amplitude detector driven from a 2.44 GHz source
* ------------------------------------------------------------------------------

.include ../ip/wt_detector.sp
.include ../ip/wt_bias.sp
.include ../ip/wt_ota.sp

.param freq=2.44g

* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------

vsup  vs   0    {vdd}
rsup  vs   vdd  0.2

vrs   vrs  0    0.25
vmref vrs  vrp  0
rvref vrp  vref 50

iref  vdd  iref 20u
rref  vdd  iref 1meg
ven   ens  0    {vdd}
ren   ens  en   1k

xbias iref en   ipre idb  iota ibuf itune vdd 0 wt_bias
ritun vdd  itune 50k
vmidt idb  idet 0

* ------------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------------

* differential peak of 450, 500 and 550 mV, then a step down and a step up
venv  env  0    pwl(0 0.45 500n 0.45 501n 0.50 700n 0.50 701n 0.55
+                   900n 0.55 901n 0.45 1100n 0.45 1101n 0.55 1300n 0.55)

bsp   sp   0    v = v(vdd) + 0.5*v(env)*sin(2*pi*freq*time)
bsn   sn   0    v = v(vdd) - 0.5*v(env)*sin(2*pi*freq*time)
rsp   sp   lp   20
rsn   sn   ln   20

* ------------------------------------------------------------------------------
* Detector and its load
* ------------------------------------------------------------------------------

vmdet vdd  vddd 0
xdet  lp   ln   vdd  vref vfb  vset idet vddd 0   wt_detector

* wire estimates of the top level
cwfb  vfb  0    10f
cwst  vset 0    10f

* Probe for the settling measure only. The followers' gate capacitance couples
* several mV of the carrier into vfb, so three poles at 0.3 ns take it out.
berr  ep   0    v = v(vfb) - v(vset)
rpf1  ep   ef1  1k
cpf1  ef1  0    0.3p
rpf2  ef1  ef2  10k
cpf2  ef2  0    30f
rpf3  ef2  ef3  100k
cpf3  ef3  0    3f

* The OTA loads vfb and vset with its own input pair, in its steady mode (en
* is high from the operating point on), with its output held at the corner's
* regulated vg.
.param vgo = {vdd < 1.14 ? 0.72 : vdd < 1.26 ? 0.61 : 0.49}
xota  vfb  vset vgo  win  winb iota en   vdd  0    wt_ota
vvgo  vgo  0    {vgo}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* A 10 ps step reads the balance within 10 uV of a 6 ps run (tt); 15 ps moved
* it by 2 mV.
.control
set num_threads=1
save vfb vset ef3 lp sp vmdet#branch vmidt#branch vmref#branch
tran 10p 1300n 0 10p

let err = v(vfb) - v(vset)
let mid = (v(vfb) + v(vset))/2
let iin = (v(sp) - v(lp))/20
let iq  = iin*cos(2*pi*2.44e9*time)

* settled error at 450, 500 and 550 mV
meas tran e450 avg err from=450n to=500n
meas tran e500 avg err from=650n to=700n
meas tran e550 avg err from=850n to=900n
meas tran cm   avg mid from=650n to=700n

* supply, idet and vref currents, and the tank-node current in quadrature
meas tran idd  avg vmdet#branch from=650n to=700n
meas tran idt  avg vmidt#branch from=650n to=700n
meas tran iref avg vmref#branch from=650n to=700n
meas tran qin  integ iq from=650n to=700n

* balance by linear interpolation between the two amplitudes that bracket it
let det_balance_mv = 500 - 50*e500/(e550 - e500)
if e500 > 0
  let det_balance_mv = 450 - 50*e450/(e500 - e450)
end

* settling to 5% of the step, after the step down at 900 ns and up at 1100 ns
meas tran elo avg v(ef3) from=1050n to=1100n
meas tran ehi avg v(ef3) from=1250n to=1300n
let tol  = 0.05*(ehi - elo)
let outf = abs(v(ef3) - elo) - tol
let outr = abs(v(ef3) - ehi) - tol
meas tran tf when outf=0 fall=last from=901n to=1100n
meas tran tr when outr=0 fall=last from=1101n to=1300n

let det_settle_fall_ns = (tf - 900.5e-9)*1e9
let det_settle_rise_ns = (tr - 1100.5e-9)*1e9
let det_settle_ns = det_settle_fall_ns
if det_settle_rise_ns > det_settle_fall_ns
  let det_settle_ns = det_settle_rise_ns
end

let det_cm_mv      = cm*1000
let det_gain       = (e550 - e450)/0.1
let det_current_ua = (idd + idt)*1e6
let det_vref_ua    = iref*1e6
* input capacitance on each tank node from the quadrature current
let det_cin_ff     = 2*qin/50e-9/(2*pi*2.44e9*0.25)*1e15
print det_balance_mv det_cm_mv det_gain det_settle_ns det_settle_fall_ns det_settle_rise_ns
print det_current_ua det_vref_ua det_cin_ff
.endc

.end
