* ------------------------------------------------------------------------------
* mixer_quad.sp    Passive mixer quad, the LO load
* ------------------------------------------------------------------------------

* The switches conduct for about half the LO cycle, with gates at 0.75 V and
* channels held at 0.3 V, so the buffer sees their on and off capacitance.

.subckt mixer_quad lop lon vbias vchan

* ------------------------------------------------------------------------------
* Gate coupling and bias
* ------------------------------------------------------------------------------

xcp   lop  gp         cap_cmim  w=18u  l=18u
xcn   lon  gn         cap_cmim  w=18u  l=18u
xrp   vbias gp   0     rppd  w=0.5u  l=38.5u
xrn   vbias gn   0     rppd  w=0.5u  l=38.5u

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------

xm1   vchan gp   vchan 0     sg13_lv_nmos  w=10u  l=0.13u ng=4
xm2   vchan gn   vchan 0     sg13_lv_nmos  w=10u  l=0.13u ng=4
xm3   vchan gn   vchan 0     sg13_lv_nmos  w=10u  l=0.13u ng=4
xm4   vchan gp   vchan 0     sg13_lv_nmos  w=10u  l=0.13u ng=4

.ends mixer_quad
