* ------------------------------------------------------------------------------
* wt_buffer.sp    CML LO buffer for the mixer quad
* ------------------------------------------------------------------------------

.subckt wt_buffer lp ln lop lon ibuf vdd vss

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------

* 14:1 from the 50 uA reference, wide for a low Vdsat
xmbd  ibuf ibuf  vss  vss  sg13_lv_nmos  w=10u  l=0.5u ng=2
xmt   tail ibuf  vss  vss  sg13_lv_nmos  w=140u l=0.5u ng=28

* ------------------------------------------------------------------------------
* Input bias
* ------------------------------------------------------------------------------

* 25 uA turned around to feed the replica from vdd
xmbs  pb   ibuf  vss  vss  sg13_lv_nmos  w=5u   l=0.5u
xmpd  pb   pb    vdd  vdd  sg13_lv_pmos  w=4u   l=0.5u
xmpm  vb   pb    vdd  vdd  sg13_lv_pmos  w=4u   l=0.5u

* Replica at the pair's current density over a 0.2 V rppd drop, so the gates
* sit one pair Vgs above a tail node of about 0.24 V at every corner.
xmrep vb   vb    rs   vss  sg13_lv_nmos  w=0.72u l=0.13u
xrd   rs   vss   vss  rppd  w=0.5u l=19u

* 20 kohm against 0.49 pF, a 16 MHz corner
xrbp  vb   gp    vss  rppd  w=0.5u l=38.5u
xrbn  vb   gn    vss  rppd  w=0.5u l=38.5u

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------

xccp  lp   gp          cap_cmim  w=18u  l=18u
xccn  ln   gn          cap_cmim  w=18u  l=18u

* ------------------------------------------------------------------------------
* Pair and loads
* ------------------------------------------------------------------------------

xm1   lon  gp    tail vss  sg13_lv_nmos  w=10u  l=0.13u ng=2
xm2   lop  gn    tail vss  sg13_lv_nmos  w=10u  l=0.13u ng=2

* about 0.95 kohm, a pole near 3 GHz with the quad and wiring
xrlp  vdd  lop   vss  rppd  w=2u   l=7u
xrln  vdd  lon   vss  rppd  w=2u   l=7u

.ends wt_buffer
