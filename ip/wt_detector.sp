* ------------------------------------------------------------------------------
* wt_detector.sp    Peak detector, centre-tap replica and ratio network
* ------------------------------------------------------------------------------

.subckt wt_detector lp ln ct vref vfb vset idet vdd vss

* ------------------------------------------------------------------------------
* Bias and enable
* ------------------------------------------------------------------------------

* 2 uA from wt_bias
xmb   idet idet vss  vss  sg13_lv_nmos  w=1u    l=4u

* The followers conduct whenever the tank sits at vdd, so their drains are
* switched from idet. Without idet the weak pull-up opens the switches and the
* block draws only leakage.
xme   swg  idet vss  vss  sg13_lv_nmos  w=1u    l=4u
xmel  swg  vss  vdd  vdd  sg13_lv_pmos  w=0.15u l=20u
xsf   df   swg  vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u ng=2
xsr   dr   swg  vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u

* ------------------------------------------------------------------------------
* Peak followers
* ------------------------------------------------------------------------------

* long against DIBL, area for matching to the replica
xmp   df   lp   pk   vss  sg13_lv_nmos  w=6u    l=2u    ng=3
xmn   df   ln   pk   vss  sg13_lv_nmos  w=6u    l=2u    ng=3

* 6 uA sink
xmf   pk   idet vss  vss  sg13_lv_nmos  w=3u    l=4u    ng=2

* hold
xch   pk   vss       cap_cmim  w=14u  l=14u

* ------------------------------------------------------------------------------
* Centre-tap replica
* ------------------------------------------------------------------------------

* 12.8 uA sink. Both sinks are mirrors of idet and carry most of the current,
* so the density ratio between followers and replica holds against vdd, rppd
* corner and the value of idet. The replica density, near the followers'
* density at their conduction peak, was trimmed for an equal balance at
* ss_cold, tt and ff_hot.
xmr   dr   ct   rep  vss  sg13_lv_nmos  w=6.75u l=2u    ng=3
xmm   rep  idet vss  vss  sg13_lv_nmos  w=6.4u  l=4u    ng=4

* ------------------------------------------------------------------------------
* Ratio network
* ------------------------------------------------------------------------------

* vfb = 0.585 pk, so the OTA's input common mode sits 65 mV higher than a
* halving puts it, which its output range needs at ss_cold; 200 kohm in all,
* so the network settles in tens of ns whatever the OTA's input capacitance
* does between its two modes
xrd1  pk   vfb  vss  rppd  w=1u    l=319.6u
xrd2  vfb  vss  vss  rppd  w=1u    l=450.5u

* vset = 0.585 rep + 0.415 vref, so vfb equals vset where pk - rep is
* 0.709 vref. The weight below one corrects for the followers' slope against
* amplitude and for the pulsed current that they carry into the ratio network,
* which lowers pk against rep. It was set on the whole circuit at tt.
xr1   rep  vset vss  rppd  w=1u    l=319.6u
xr2   vref vset vss  rppd  w=1u    l=450.5u

* Compensation of both dividers, for an OTA input of 0.3 pF between its two
* modes, 10 fF of wire and the rppd ends. The mismatch of either mode settles
* in about 40 ns.
xct1  pk   vfb       cap_cmim  w=22.4u  l=22.4u
xcb1  vfb  vss       cap_cmim  w=10.8u  l=10.8u
xct2  rep  vset      cap_cmim  w=22.4u  l=22.4u
xcb2  vset vss       cap_cmim  w=10.8u  l=10.8u

.ends wt_detector
