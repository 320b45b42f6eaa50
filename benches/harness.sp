* ------------------------------------------------------------------------------
* harness.sp    Whole-circuit sources, coil and mixer load
* ------------------------------------------------------------------------------

* The including deck sets code, vtune, vreference, seed_level, en_start,
* enable_at, step_at, step_ratio and vref_ohms, and brings in the blocks and
* the top level. en starts at en_start and rises at enable_at.

.include coil.sp
.include mixer_quad.sp
.include seed.sp

.param bit0='code - 2*floor(code/2)' bit1='floor(code/2) - 2*floor(code/4)' bit2='floor(code/4)'

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------

vsup  vsup 0    {vdd}
rsup  vsup vdd  0.2

iiref vdd  iref 20u
riref vdd  iref 1meg

* one step of vref by step_ratio, in 10 ns
vvref vrefs 0   pwl(0 {vreference} {step_at} {vreference} {step_at+10n} {step_ratio*vreference})
rvref vrefs vref {vref_ohms}

vvt   vts  0    {vtune}
rvt   vts  vtn  1k

* ------------------------------------------------------------------------------
* Control pins
* ------------------------------------------------------------------------------

* the bank pins are static, so they hold their level from the operating point
ven   ens  0    pwl(0 {en_start} {enable_at} {en_start} {enable_at+1n} {vdd})
ren   ens  en   1k
vb0   b0s  0    {bit0*vdd}
rb0   b0s  b0   1k
vb1   b1s  0    {bit1*vdd}
rb1   b1s  b1   1k
vb2   b2s  0    {bit2*vdd}
rb2   b2s  b2   1k

* ------------------------------------------------------------------------------
* Oscillator, coil and mixer load
* ------------------------------------------------------------------------------

xdut  lp   ln   vdd  lop  lon  en   b0   b1   b2   vtn  vref iref vdd 0 wigtone
xcoil lp   ln   vdd  coil

vmb   vmbs 0    0.75
rmb   vmbs vmb  100
vmc   vmcs 0    0.3
rmc   vmcs vmc  10
xmix  lop  lon  vmb  vmc  mixer_quad

* Seeded noise across the tank for the whole run, since a seed given once
* decays in the tank before the pair has gain. Runs that start the tank with
* a kick set seed_level to 0 and go without it.
.if (seed_level > 0)
xseed lp   ln   seed level={seed_level}
.endif
