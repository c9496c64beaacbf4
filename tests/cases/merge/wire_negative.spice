.subckt cell A B G VSS
X0 A__a_10_20t0 G B VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 A__a_10_20t1 G B VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
Rw0 A A__a_10_20t0 0.5
Rw1 A__a_10_20t0 A__a_10_20t1 -0.3
.ends
