* ------------------------------------------------------------------------------
* coil.sp    Lumped 2 nH centre-tapped coil, Q 10
* ------------------------------------------------------------------------------

* Both halves are written along the winding, from lp through the tap to ln, so
* the differential current aids the coupling (2 x 0.588 nH x 1.7 = 2.0 nH) and a
* common-mode current sees 0.588 nH x 0.3 = 0.18 nH from each end to the tap.

.subckt coil lp ln ct

l1    lp   n1    0.588n
r1    n1   ct    1.53
r2    ct   n2    1.53
l2    n2   ln    0.588n
k12   l1   l2    0.7

.ends coil
