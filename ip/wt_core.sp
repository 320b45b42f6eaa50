* ------------------------------------------------------------------------------
* wt_core.sp    Class-C pair, tail, gate bias and pre-bias
* ------------------------------------------------------------------------------

.subckt wt_core lp ln vg vc win winb ipre en vdd vss

* ------------------------------------------------------------------------------
* Pair
* ------------------------------------------------------------------------------

* 0.3 um sits past the reverse short-channel peak, 90 mV lower in threshold
* at ss_cold, which keeps the regulated vg inside the OTA output range; wide, so
* the pulse peak needs little overdrive and the tail node stays high
xm1   lp   gp   tail vss  sg13_lv_nmos  w=150u  l=0.3u  ng=50
xm2   ln   gn   tail vss  sg13_lv_nmos  w=150u  l=0.3u  ng=50

* ------------------------------------------------------------------------------
* Gate network
* ------------------------------------------------------------------------------

* 1.0 pF against about 0.3 pF of Cgs passes three quarters of the swing
xcc1  gp   ln        cap_cmim  w=26u  l=26u
xcc2  gn   lp        cap_cmim  w=26u  l=26u

* 7.8 kohm puts the Rb (Cc + Cgs) pole near 16 MHz, over five times the fast crossover
xrb1  vg   gp   vss  rppd  w=0.5u  l=15u
xrb2  vg   gn   vss  rppd  w=0.5u  l=15u

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------

* shapes the pair current into pulses at the gate peaks
xct   tail vss       cap_cmim  w=52u  l=52u

* 5.5:1 from a 0.4 mA reference branch, whose relative noise reaches the tail
* unfiltered; weak inversion for a Vdsat near 0.16 V at ff_hot
xmt   tail nref vss  vss  sg13_lv_nmos  w=990u  l=0.5u  ng=198
xmr   nref nref vss  vss  sg13_lv_nmos  w=180u  l=0.5u  ng=36

* ------------------------------------------------------------------------------
* V-to-I
* ------------------------------------------------------------------------------

* pair length, so vg follows the pair threshold over corners
xmv   nvi  vg   svi  vss  sg13_lv_nmos  w=120u  l=0.3u  ng=24

* 0.49 kohm sets 0.4 mA near vg = 0.62 V at tt and holds back the device
* 1/f noise
xrv   svi  vss  vss  rppd  w=2u  l=3.5u

* pMOS turn-around, 1:1, wide so the V-to-I keeps its drain headroom at
* 1.08 V, and 1 um long so its 1/f noise stays below its thermal noise at 1 MHz
xmpd  nvi  nvi  vdd  vdd  sg13_lv_pmos  w=240u l=1u    ng=24
xmpm  nref nvi  vdd  vdd  sg13_lv_pmos  w=240u l=1u    ng=24

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------

* The OTA integrates on 4 pF at vc, and 46 kohm into 16 pF on vg adds a pole
* near 1.1 MHz, 3.6 times the steady crossover at the highest plant gain, so
* the OTA and detector noise at 1 MHz falls by about 3 dB. Four fifths of the
* capacitance sits on vg, so the resistor's own noise reaches vg divided by five.
xcc   vc   vss       cap_cmim  w=51.5u l=51.5u
xcg   vg   vss       cap_cmim  w=103u l=103u

* four straight segments of about 11.5 kohm
xrz1  vc   nz1  vss  rppd  w=0.5u  l=22u
xrz2  nz1  nz2  vss  rppd  w=0.5u  l=22u
xrz3  nz2  nz3  vss  rppd  w=0.5u  l=22u
xrz4  nz3  vg   vss  rppd  w=0.5u  l=22u

* Bypass during the start window and while disabled, so the pre-bias and the
* fast loop see the whole 20 pF as one node. The pMOS carries the switch at
* ss_cold, where vg sits 0.3 V below vdd and the nMOS barely turns on.
xmzn  vc   win  vg   vss  sg13_lv_nmos  w=4u    l=0.13u
xmzp  vc   winb vg   vdd  sg13_lv_pmos  w=10u   l=0.13u

* grounds vg while disabled
xmgs  vg   enb  vss  vss  sg13_lv_nmos  w=2u    l=0.13u

* ------------------------------------------------------------------------------
* Pre-bias
* ------------------------------------------------------------------------------

* a copy of the V-to-I at its nominal current, so vg charges to the nominal
* bias in well under the pulse
xmrp  vg   vg   srp  vss  sg13_lv_nmos  w=120u  l=0.3u  ng=24

* 0.8 um shorter than xrv, about 110 ohm, for the drop of xmrs, so the replica
* holds vg on the regulated vg at tt. At the full length it held vg about 50 mV
* high at tt, and the first peak reached 755 mV at ff_hot.
xrrp  srp  srs  vss  rppd  w=2u  l=2.7u
xmrs  srs  pulse vss vss  sg13_lv_nmos  w=10u   l=0.13u ng=2
xmip  ipre pulseb vg vdd  sg13_lv_pmos  w=10u   l=0.13u ng=2

* ------------------------------------------------------------------------------
* Pulse of about 100 ns from the rising edge of en
* ------------------------------------------------------------------------------

xi1p  enb  en   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u
xi1n  enb  en   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u

* RC of about 145 ns, the pulse ends at half of vdd
xrd   enb  nd   vss  rppd  w=0.5u  l=100u
xcd   nd   vss       cap_cmim  w=43u  l=43u

* NAND of en and nd
xn1p  edgeb  en  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u
xn2p  edgeb  nd  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u
xn1n  edgeb  en  nn   vss  sg13_lv_nmos  w=1u    l=0.13u
xn2n  nn     nd  vss  vss  sg13_lv_nmos  w=1u    l=0.13u

* Three inverters square the NAND's edge, which follows the slow ramp of nd,
* so xmip and xmrs open within a gate delay of each other. Driven from the
* NAND directly, xmip closed over 25 ns at ss_cold while xmrs still conducted,
* and the replica pulled the amplitude down to half its final value.
xi2p  edge  edgeb  vdd vdd sg13_lv_pmos  w=1u    l=0.13u
xi2n  edge  edgeb  vss vss sg13_lv_nmos  w=0.5u  l=0.13u
xi3p  pulseb edge  vdd vdd sg13_lv_pmos  w=1u    l=0.13u
xi3n  pulseb edge  vss vss sg13_lv_nmos  w=0.5u  l=0.13u
xi4p  pulse pulseb vdd vdd sg13_lv_pmos  w=1u    l=0.13u
xi4n  pulse pulseb vss vss sg13_lv_nmos  w=0.5u  l=0.13u

.ends wt_core
