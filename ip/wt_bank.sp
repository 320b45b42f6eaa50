* ------------------------------------------------------------------------------
* wt_bank.sp    Binary switched capacitor bank of the tank
* ------------------------------------------------------------------------------

.subckt wt_bank lp ln b0 b1 b2 vdd vss

* ------------------------------------------------------------------------------
* Fixed capacitance
* ------------------------------------------------------------------------------

* 0.64 pF across the tank, about 1.3 pF a side. Sized so that at ff_hot the
* band starts near vtune 0.5 V, above the top slices' knee, where the AM-to-FM
* coefficient passes 35 MHz/V. Placed across the nodes so it adds no
* common-mode capacitance, and in antiparallel so each node sees one top and
* one bottom plate.
xcf1  lp   ln        cap_cmim  w=14.6u  l=14.6u
xcf2  ln   lp        cap_cmim  w=14.6u  l=14.6u

* ------------------------------------------------------------------------------
* Switched capacitors
* ------------------------------------------------------------------------------

* Each bit puts its switch between two series capacitors, one from each tank
* node. A set bit grounds the switch nodes through the rppd bias and turns the
* switch on. A clear bit lifts them to vdd, so the switch is held off with
* reverse-biased junctions. The bottom plates sit on the switch nodes.

* bit 0, 177 fF a side, about 150 fF step at tt
xc0p  lp   a0        cap_cmim  w=10u  l=11.7u
xc0n  ln   c0        cap_cmim  w=10u  l=11.7u
xs0   a0   b0   c0   vss  sg13_lv_nmos  w=60u   l=0.13u ng=8

* bit 1
xc1p  lp   a1        cap_cmim  w=10u  l=23.4u
xc1n  ln   c1        cap_cmim  w=10u  l=23.4u
xs1   a1   b1   c1   vss  sg13_lv_nmos  w=120u  l=0.13u ng=16

* bit 2
xc2p  lp   a2        cap_cmim  w=10u  l=46.8u
xc2n  ln   c2        cap_cmim  w=10u  l=46.8u
xs2   a2   b2   c2   vss  sg13_lv_nmos  w=240u  l=0.13u ng=32

* ------------------------------------------------------------------------------
* Switch bias
* ------------------------------------------------------------------------------

* 20 kohm, so the off-state loss stays far below the coil loss
xr0p  a0   nb0  vss  rppd  w=0.5u  l=40u
xr0n  c0   nb0  vss  rppd  w=0.5u  l=40u
xr1p  a1   nb1  vss  rppd  w=0.5u  l=40u
xr1n  c1   nb1  vss  rppd  w=0.5u  l=40u
xr2p  a2   nb2  vss  rppd  w=0.5u  l=40u
xr2n  c2   nb2  vss  rppd  w=0.5u  l=40u

* inverters
xi0p  nb0  b0   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u
xi0n  nb0  b0   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u
xi1p  nb1  b1   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u
xi1n  nb1  b1   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u
xi2p  nb2  b2   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u
xi2n  nb2  b2   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u

.ends wt_bank
