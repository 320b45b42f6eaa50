wigtone core bench: open-loop amplitude against vg
* ------------------------------------------------------------------------------
* core.sp    Open-loop amplitude against vg, up and down
* ------------------------------------------------------------------------------

* The loop is opened at vg, which a 100 ohm source steps up by 0.4 V and back
* in 20 mV steps, from 0.35 V, or from 0.45 V at the low supply, where code 7
* needs more than 0.75 V for 500 mV. The tank carries every block but the OTA.

.param code=0 vtune=0.1 seed_level=10n
.param bit0='code - 2*floor(code/2)' bit1='floor(code/2) - 2*floor(code/4)' bit2='floor(code/4)'
.param vg_low={vdd < 1.14 ? 0.45 : 0.35} vg_step=20m dwell=30n settle=300n

.include ../ip/wt_core.sp
.include ../ip/wt_bank.sp
.include ../ip/wt_varactor.sp
.include ../ip/wt_tune.sp
.include ../ip/wt_detector.sp
.include ../ip/wt_buffer.sp
.include ../ip/wt_bias.sp
.include coil.sp
.include mixer_quad.sp
.include seed.sp

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsup  vsup 0    {vdd}
rsup  vsup vdd  0.2
iiref vdd  iref 20u
riref vdd  iref 1meg
vvref vrefs 0   0.25
rvref vrefs vref 50
vvt   vts  0    {vtune}
rvt   vts  vtn  1k

* en is high from the operating point, so the varactor taps start at their
* offsets, which take up to 0.2 ms to build after an enable edge
ven   ens  0    {vdd}
ren   ens  en   1k
vb0   b0s  0    {bit0*vdd}
rb0   b0s  b0   1k
vb1   b1s  0    {bit1*vdd}
rb1   b1s  b1   1k
vb2   b2s  0    {bit2*vdd}
rb2   b2s  b2   1k

* staircase of 20 pulse sources in series: step k rises after k dwells and
* falls 2 (20 - k) + 1 dwells later, so vg climbs 20 steps and comes back down
vvg   vg0  0    {vg_low}
vst1  vg1  vg0  pulse(0 {vg_step} {settle+1*dwell} 1n 1n {39*dwell-1n})
vst2  vg2  vg1  pulse(0 {vg_step} {settle+2*dwell} 1n 1n {37*dwell-1n})
vst3  vg3  vg2  pulse(0 {vg_step} {settle+3*dwell} 1n 1n {35*dwell-1n})
vst4  vg4  vg3  pulse(0 {vg_step} {settle+4*dwell} 1n 1n {33*dwell-1n})
vst5  vg5  vg4  pulse(0 {vg_step} {settle+5*dwell} 1n 1n {31*dwell-1n})
vst6  vg6  vg5  pulse(0 {vg_step} {settle+6*dwell} 1n 1n {29*dwell-1n})
vst7  vg7  vg6  pulse(0 {vg_step} {settle+7*dwell} 1n 1n {27*dwell-1n})
vst8  vg8  vg7  pulse(0 {vg_step} {settle+8*dwell} 1n 1n {25*dwell-1n})
vst9  vg9  vg8  pulse(0 {vg_step} {settle+9*dwell} 1n 1n {23*dwell-1n})
vst10 vg10 vg9  pulse(0 {vg_step} {settle+10*dwell} 1n 1n {21*dwell-1n})
vst11 vg11 vg10 pulse(0 {vg_step} {settle+11*dwell} 1n 1n {19*dwell-1n})
vst12 vg12 vg11 pulse(0 {vg_step} {settle+12*dwell} 1n 1n {17*dwell-1n})
vst13 vg13 vg12 pulse(0 {vg_step} {settle+13*dwell} 1n 1n {15*dwell-1n})
vst14 vg14 vg13 pulse(0 {vg_step} {settle+14*dwell} 1n 1n {13*dwell-1n})
vst15 vg15 vg14 pulse(0 {vg_step} {settle+15*dwell} 1n 1n {11*dwell-1n})
vst16 vg16 vg15 pulse(0 {vg_step} {settle+16*dwell} 1n 1n {9*dwell-1n})
vst17 vg17 vg16 pulse(0 {vg_step} {settle+17*dwell} 1n 1n {7*dwell-1n})
vst18 vg18 vg17 pulse(0 {vg_step} {settle+18*dwell} 1n 1n {5*dwell-1n})
vst19 vg19 vg18 pulse(0 {vg_step} {settle+19*dwell} 1n 1n {3*dwell-1n})
vst20 vg20 vg19 pulse(0 {vg_step} {settle+20*dwell} 1n 1n {1*dwell-1n})
rvg   vg20 vg   100

* ------------------------------------------------------------------------------
* Open-loop tank
* ------------------------------------------------------------------------------

* steady mode, so the loop filter's bypass is open
xcore lp   ln   vg   vc   0    vdd  ipre en   vdd  0 wt_core
xbank lp   ln   b0   b1   b2   vdd  0                wt_bank
xvar  lp   ln   t0   t1   t2   t3   t4   t5   vdd  wt_varactor
xtune vtn  itune t0  t1   t2   t3   t4   t5   vdd  0 wt_tune
xdet  lp   ln   vdd  vref vfb  vset idet vdd  0      wt_detector
xbuf  lp   ln   lop  lon  ibuf vdd  0                wt_buffer
xbias iref en   ipre idet iota ibuf itune vdd 0      wt_bias
xcoil lp   ln   vdd  coil

* the OTA's input gates, its bias and the top-level wire loads
cfb   vfb  0    110f
cst   vset 0    110f
riota vdd  iota 100k
cwlp  lp   0    100f
cwln  ln   0    100f

vmb   vmbs 0    0.75
rmb   vmbs vmb  100
vmc   vmcs 0    0.3
rmc   vmcs vmc  10
xmix  lop  lon  vmb  vmc  mixer_quad

xseed lp   ln   seed level={seed_level}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Trapezoidal integration holds the envelope where gear damps it, so the run
* can take 40 ps steps (ten a cycle). The kit's reltol of 1e-4 would hold the
* step near 17 ps by the truncation error, so the run takes ngspice's 1e-3.
.options method=trap reltol=1e-3

.control
set num_threads=1
save lp ln vg en
tran 2p 1.55u 0 40p

let tank = v(lp) - v(ln)
set filetype=binary
write wave.raw tank v(vg) v(en)
.endc

.end
