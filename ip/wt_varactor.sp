* ------------------------------------------------------------------------------
* wt_varactor.sp    Inversion-mode pMOS tuning varactors
* ------------------------------------------------------------------------------

.subckt wt_varactor lp ln vtune vdd

* ------------------------------------------------------------------------------
* Varactors
* ------------------------------------------------------------------------------

* Sized on the ff_hot curve, whose C-V transition has only half crossed at
* vtune = 1.1 V. About 1.48 pF inverted and 0.65 pF depleted per side.
* Short fingers (2.5 um) and L = 0.2 um keep gate and channel resistance low,
* which the quasi-static model does not show.
xvp   lp   vtune lp   vdd  sg13_lv_pmos  w=450u  l=0.2u  ng=180
xvn   ln   vtune ln   vdd  sg13_lv_pmos  w=450u  l=0.2u  ng=180

.ends wt_varactor
