* ------------------------------------------------------------------------------
* wt_varactor.sp    Staggered inversion-mode pMOS tuning varactors
* ------------------------------------------------------------------------------

.subckt wt_varactor lp ln t0 t1 t2 t3 t4 t5 vdd

* ------------------------------------------------------------------------------
* Slices
* ------------------------------------------------------------------------------

* Six equal slices, each gate on its own tap of wt_tune, 0.24 V apart, so the
* C-V steps of the slices overlap into one near-linear curve over vtune. The lp
* and ln halves of a slice share their gate, which is a virtual ground for the
* differential swing. 1.5 times the area of a single varactor, because the
* outer slices are only half swept over vtune 0.1 to 1.1 V.
* Short fingers (2.5 um) and L = 0.2 um keep gate and channel resistance low,
* which the quasi-static model does not show.
xv0p  lp   t0   lp   vdd  sg13_lv_pmos  w=112.5u  l=0.2u  ng=45
xv0n  ln   t0   ln   vdd  sg13_lv_pmos  w=112.5u  l=0.2u  ng=45
xv1p  lp   t1   lp   vdd  sg13_lv_pmos  w=112.5u  l=0.2u  ng=45
xv1n  ln   t1   ln   vdd  sg13_lv_pmos  w=112.5u  l=0.2u  ng=45
xv2p  lp   t2   lp   vdd  sg13_lv_pmos  w=112.5u  l=0.2u  ng=45
xv2n  ln   t2   ln   vdd  sg13_lv_pmos  w=112.5u  l=0.2u  ng=45
xv3p  lp   t3   lp   vdd  sg13_lv_pmos  w=112.5u  l=0.2u  ng=45
xv3n  ln   t3   ln   vdd  sg13_lv_pmos  w=112.5u  l=0.2u  ng=45
xv4p  lp   t4   lp   vdd  sg13_lv_pmos  w=112.5u  l=0.2u  ng=45
xv4n  ln   t4   ln   vdd  sg13_lv_pmos  w=112.5u  l=0.2u  ng=45
xv5p  lp   t5   lp   vdd  sg13_lv_pmos  w=112.5u  l=0.2u  ng=45
xv5n  ln   t5   ln   vdd  sg13_lv_pmos  w=112.5u  l=0.2u  ng=45

.ends wt_varactor
