* ------------------------------------------------------------------------------
* wt_ota.sp    Amplitude error amplifier with start window
* ------------------------------------------------------------------------------

.subckt wt_ota vfb vset vg win winb iota en vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* 12 units of 1u/1u at 5 uA from wt_bias
xmd   iota iota  vdd  vdd  sg13_lv_pmos  w=12u  l=1u  ng=2

* steady tail, 8 units (3.3 uA), for a slow-mode crossover near 140 kHz
xmts  tail iota  vdd  vdd  sg13_lv_pmos  w=8u   l=1u

* start-window tail, 69 more units, so the tail runs at ten times its steady
* current and the loop crosses near 1 MHz
xmtf  tail pfast vdd  vdd  sg13_lv_pmos  w=69u  l=1u  ng=7

* held off while en is low, so the output leaves vg to the core's switch
xmoff iota en    vdd  vdd  sg13_lv_pmos  w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Input pair and mirror
* ------------------------------------------------------------------------------

* near weak inversion, so gm rises with the tail current in the start window;
* 60 um keeps the gates' load on the detector's ratio network near 0.2 pF
xm1   vg   vfb   tail vdd  sg13_lv_pmos  w=60u  l=1u  ng=6
xm2   mir  vset  tail vdd  sg13_lv_pmos  w=60u  l=1u  ng=6

* Strong inversion at 1.7 uA puts the mirror gate near 0.62 V, where vg
* regulates, so the output sits close to the balanced point and the finite gain
* leaves little offset.
xm3   mir  mir   vss  vss  sg13_lv_nmos  w=0.55u l=10u
xm4   vg   mir   vss  vss  sg13_lv_nmos  w=0.55u l=10u

* Mirror halves of nearly nine times the width, switched in at their drains
* during the start window, so the mirror gate stays near 0.62 V at the window
* current and the balanced point does not move when the window closes. Drain
* switches, because a source switch let the wide output half charge its own
* source node from vg as the window closed and kicked vg down by 8 mV.
xm3f  d3f  mir   vss  vss  sg13_lv_nmos  w=4.7u l=10u
xm4f  d4f  mir   vss  vss  sg13_lv_nmos  w=4.7u l=10u
xms3  mir  win   d3f  vss  sg13_lv_nmos  w=4u   l=0.13u
xms4  vg   win   d4f  vss  sg13_lv_nmos  w=4u   l=0.13u

* ------------------------------------------------------------------------------
* Start-window tail switch
* ------------------------------------------------------------------------------

xmps  pfast winb iota vdd  sg13_lv_pmos  w=1u   l=0.13u
xmpu  pfast win  vdd  vdd  sg13_lv_pmos  w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Start-window timer
* ------------------------------------------------------------------------------

* one unit, 0.42 uA into 0.6 pF, trips near half of vdd after 0.6 us
xmtm  tmr  iota  vdd  vdd  sg13_lv_pmos  w=1u   l=1u
xct   tmr  vss         cap_cmim  w=20u  l=20u

* discharged while en is low
xmrs  tmr  enb   vss  vss  sg13_lv_nmos  w=0.5u l=0.13u

xi1p  enb  en    vdd  vdd  sg13_lv_pmos  w=0.5u l=0.13u
xi1n  enb  en    vss  vss  sg13_lv_nmos  w=0.5u l=0.13u

* long channel to limit the crowbar current on the slow ramp
xi2p  wslow tmr  vdd  vdd  sg13_lv_pmos  w=0.3u l=2u
xi2n  wslow tmr  vss  vss  sg13_lv_nmos  w=0.3u l=2u

* Two more stages square the edge, so the fast tail and the fast mirror halves
* change over within a nanosecond of each other.
* A slow edge left the tail and the mirror unbalanced for tens of ns and
* kicked vg by 10 mV as the window closed.
xi3p  winb wslow vdd  vdd  sg13_lv_pmos  w=0.5u l=0.13u
xi3n  winb wslow vss  vss  sg13_lv_nmos  w=0.5u l=0.13u
xi4p  win  winb  vdd  vdd  sg13_lv_pmos  w=1u   l=0.13u
xi4n  win  winb  vss  vss  sg13_lv_nmos  w=0.5u l=0.13u

.ends wt_ota
