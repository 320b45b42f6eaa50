* fingers_three_nets.spice: a transistor line with its bulk missing
.subckt part tail nref vss
X0 tail nref vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X1 tail nref vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
.ends part
