* fingers.spice: a cut of an extracted core, for the finger folding test
.subckt part lp gp tail nref vg vss
X0 tail nref vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X1 tail nref vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X2 vss nref tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X3 tail nref vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X4 lp gp tail vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.3u pre_layout=0
X5 lp nref tail vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.3u pre_layout=0
X9 gp vg vss rppd l=15u w=0.5u b=0
C0 tail vss 12.5f
.ends part
