* three fingers in a row, the last one far along the drain wire
.subckt row A B G VSS
X0 A__a_10_20t0 G B VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 A__a_10_20t1 G B VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X2 A__a_10_20t2 G B VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X3 A__a_10_20t0 VSS VSS rppd l=19.23u w=0.5u b=0 postsim=1
X4 A__a_10_20t1 VSS VSS rppd l=19.23u w=0.5u b=0 postsim=1
X5 A__a_10_20t2 VSS VSS rppd l=19.23u w=0.5u b=0 postsim=1
Rw0 A A__a_10_20t1 0.5
Rw1 A__a_10_20t0 A__a_10_20t1 0.3
Rw2 A__a_10_20t1 A__a_10_20t2 5.0
Cw0 A__a_10_20t2 G 2.2e-16
.ends row
