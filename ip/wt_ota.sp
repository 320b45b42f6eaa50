* ------------------------------------------------------------------------------
* wt_ota.sp    Amplitude error amplifier with start window
* ------------------------------------------------------------------------------

.subckt wt_ota vfb vset vg iota en vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* 12 units of 1u/1u at 5 uA from wt_bias
xmd   iota iota  vdd  vdd  sg13_lv_pmos  w=12u  l=1u  ng=2

* steady tail, 3 units
xmts  tail iota  vdd  vdd  sg13_lv_pmos  w=3u   l=1u

* start-window tail, 69 units, so the tail runs at 24 times its steady current
xmtf  tail pfast vdd  vdd  sg13_lv_pmos  w=69u  l=1u  ng=7

* held off while en is low, so the output leaves vg to the core's switch
xmoff iota en    vdd  vdd  sg13_lv_pmos  w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Input pair and mirror
* ------------------------------------------------------------------------------

* near weak inversion, so gm rises about 16 times in the start window
xm1   vg   vfb   tail vdd  sg13_lv_pmos  w=160u l=1u  ng=16
xm2   mir  vset  tail vdd  sg13_lv_pmos  w=160u l=1u  ng=16

* long channel for output resistance at 0.6 uA
xm3   mir  mir   vss  vss  sg13_lv_nmos  w=0.5u l=16u
xm4   vg   mir   vss  vss  sg13_lv_nmos  w=0.5u l=16u

* Wide mirror halves switched in at their sources during the start window. The
* long halves alone would need over 1 V of Vgs at the window current.
xm3f  mir  mir   s3f  vss  sg13_lv_nmos  w=4u   l=1u
xm4f  vg   mir   s4f  vss  sg13_lv_nmos  w=4u   l=1u
xms3  s3f  win   vss  vss  sg13_lv_nmos  w=2u   l=0.13u
xms4  s4f  win   vss  vss  sg13_lv_nmos  w=2u   l=0.13u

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
xi2p  win  tmr   vdd  vdd  sg13_lv_pmos  w=0.3u l=2u
xi2n  win  tmr   vss  vss  sg13_lv_nmos  w=0.3u l=2u

xi3p  winb win   vdd  vdd  sg13_lv_pmos  w=0.5u l=0.13u
xi3n  winb win   vss  vss  sg13_lv_nmos  w=0.5u l=0.13u

.ends wt_ota
