* fingers_two_cells.spice: equal fingers in two subcircuits, which must stay apart
.subckt left tail nref vss
X0 tail nref vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X1 tail nref vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
.ends left
.subckt right tail nref vss
X0 tail nref vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
.ends right
