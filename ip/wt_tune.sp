* ------------------------------------------------------------------------------
* wt_tune.sp    Offset ladder and servo for the varactor slices
* ------------------------------------------------------------------------------

.subckt wt_tune vtune itune t0 t1 t2 t3 t4 t5 vdd vss

* ------------------------------------------------------------------------------
* Bias from itune
* ------------------------------------------------------------------------------

* 10 uA diode; every mirror from it and from nref keeps its 10 um length, so
* the ratios hold
xdi   itune itune vdd   vdd   sg13_lv_pmos  w=50u   l=10u   ng=10

* 2 uA into the nMOS reference
xpr   nref  itune vdd   vdd   sg13_lv_pmos  w=10u   l=10u   ng=2
xdn   nref  nref  vss   vss   sg13_lv_nmos  w=10u   l=10u   ng=2

* ------------------------------------------------------------------------------
* Servo
* ------------------------------------------------------------------------------

* Two five-transistor OTAs with their outputs joined hold the ladder's middle
* on vtune, the pMOS pair from 0.1 V up and the nMOS pair up to vdd, so vtune
* drives only their gates. The servo carries no signal at 1 MHz, because
* vtune reaches the taps through the bypass capacitors, so it runs at 2 uA a
* side and its noise is filtered by the ladder.
xtp   ptail itune vdd   vdd   sg13_lv_pmos  w=10u   l=10u   ng=2
xp1   pm    vtune ptail vdd   sg13_lv_pmos  w=10u   l=1u
xp2   out   fb    ptail vdd   sg13_lv_pmos  w=10u   l=1u
xl1   pm    pm    vss   vss   sg13_lv_nmos  w=2u    l=2u
xl2   out   pm    vss   vss   sg13_lv_nmos  w=2u    l=2u

xtn   ntail nref  vss   vss   sg13_lv_nmos  w=10u   l=10u   ng=2
xn1   nm    vtune ntail vss   sg13_lv_nmos  w=10u   l=1u
xn2   out   fb    ntail vss   sg13_lv_nmos  w=10u   l=1u
xl3   nm    nm    vdd   vdd   sg13_lv_pmos  w=16u   l=2u
xl4   out   nm    vdd   vdd   sg13_lv_pmos  w=16u   l=2u

* dominant pole, near 3 MHz with 20 uS
xco   out   vss         cap_cmim  w=26u   l=26u

* feedback strap, about 260 ohm
xrfb  out   fb    vss   rppd  w=1u    l=1u

* ------------------------------------------------------------------------------
* Offset taps
* ------------------------------------------------------------------------------

* Each tap is fb plus or minus its own I x R drop, so a tap that clips at a
* rail leaves the others where they are. Where a tap would go below about 0 V
* or above about vdd it clips; that slice is then fully inverted or depleted,
* and the servo takes up the difference in current. Offsets move with the rppd
* corner but not with any threshold.

* Sinks of 0.3 uA for the negative taps, three times the sources, because the
* slice gates leak up to about 30 nA into a tap near 0 V at ff_hot and shrink
* its offset.
xs0   t0    nref  vss   vss   sg13_lv_nmos  w=1.85u  l=10u
xs1   t1    nref  vss   vss   sg13_lv_nmos  w=1.85u  l=10u
xs2   t2    nref  vss   vss   sg13_lv_nmos  w=1.85u  l=10u
xr0   fb    t0    vss   rppd  w=0.5u  l=3840u
xr1   fb    t1    vss   rppd  w=0.5u  l=2300u
xr2   fb    t2    vss   rppd  w=0.5u  l=765u

* sources of 0.1 uA for the positive taps
xs3   t3    itune vdd   vdd   sg13_lv_pmos  w=0.4u  l=10u
xs4   t4    itune vdd   vdd   sg13_lv_pmos  w=0.4u  l=10u
xs5   t5    itune vdd   vdd   sg13_lv_pmos  w=0.4u  l=10u
xr3   t3    fb    vss   rppd  w=0.5u  l=2300u
xr4   t4    fb    vss   rppd  w=0.5u  l=6900u
xr5   t5    fb    vss   rppd  w=0.5u  l=11500u

* ------------------------------------------------------------------------------
* Bypass
* ------------------------------------------------------------------------------

* 20 pF from each tap to vtune carries the tuning signal past the offset
* resistors and filters their noise and the sources' at 1 MHz. vtune then sees
* the slices' gates in series with these, and no DC path.
xb0   vtune t0          cap_cmim  w=115u  l=115u
xb1   vtune t1          cap_cmim  w=115u  l=115u
xb2   vtune t2          cap_cmim  w=115u  l=115u
xb3   vtune t3          cap_cmim  w=115u  l=115u
xb4   vtune t4          cap_cmim  w=115u  l=115u
xb5   vtune t5          cap_cmim  w=115u  l=115u

.ends wt_tune
