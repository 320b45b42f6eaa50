* fingers_other_model.spice: a kit transistor name that the fold does not know
.subckt part lp gp tail vss
X0 lp gp tail vss sg13_lv_nmos_rf ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.3u
.ends part
