* ------------------------------------------------------------------------------
* wt_bias.sp    Bias mirrors from iref with enable
* ------------------------------------------------------------------------------

.subckt wt_bias iref en ipre idet iota ibuf itune vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

xi1p  enb  en   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u
xi1n  enb  en   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* 20 uA, long and narrow, so the mirrors sit in strong inversion where the
* output current moves least with drain voltage
xm0   iref iref vss  vss  sg13_lv_nmos  w=4u    l=4u    ng=4

* While disabled, iref is steered into the pull-down, which holds every nMOS
* gate at vss. A pass device between the diode and the mirror gates would have
* only 0.5 V of drive at ss_cold and charge the gates too slowly.
xmd   iref enb  vss  vss  sg13_lv_nmos  w=1u    l=0.13u

* ------------------------------------------------------------------------------
* nMOS mirrors
* ------------------------------------------------------------------------------

* 5 uA
xmo   iota iref vss  vss  sg13_lv_nmos  w=1u    l=4u

* 10 uA for the tuning port
xmt   itune iref vss vss  sg13_lv_nmos  w=2u    l=4u    ng=2

* 10 uA and 20 uA for the pMOS reference diodes
xk1   pb1  iref vss  vss  sg13_lv_nmos  w=2u    l=4u    ng=2
xk2   pb2  iref vss  vss  sg13_lv_nmos  w=4u    l=4u    ng=4

* ------------------------------------------------------------------------------
* pMOS mirrors for ibuf and idet
* ------------------------------------------------------------------------------

* off while disabled
xmu1  pb1  en   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u

xp1   pb1  pb1  vdd  vdd  sg13_lv_pmos  w=10u   l=1u    ng=5

* 50 uA
xpb   ibuf pb1  vdd  vdd  sg13_lv_pmos  w=50u   l=1u    ng=25

* 2 uA
xpd   idet pb1  vdd  vdd  sg13_lv_pmos  w=2u    l=1u

* ------------------------------------------------------------------------------
* pMOS mirror for ipre
* ------------------------------------------------------------------------------

* off while disabled
xmu2  pb2  en   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u

xp2   pb2  pb2  vdd  vdd  sg13_lv_pmos  w=8u    l=0.5u

* 23:1, so 0.4 mA still reaches the core's pre-bias node at 0.94 V at ss_cold.
* The gate area is kept down because pb2 slews from vdd after enable and the
* pre-bias pulse lasts only about 100 ns.
xpp   ipre pb2  vdd  vdd  sg13_lv_pmos  w=188u  l=0.5u  ng=23

.ends wt_bias
