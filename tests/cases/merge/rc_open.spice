* three fingers, the last one joined to the others only through Magic's leakage path
.subckt open A B G VSS
X0 A__a_10_20t0 G B VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 A__a_10_20t1 G B VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X2 A__a_10_20t2 G B VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
Rw0 A A__a_10_20t0 0.5
Rw1 A__a_10_20t0 A__a_10_20t1 0.3
Rw2 A__a_10_20t1 A__a_10_20t2 2.85262e+10
Rfloat0 net_5_5 0 1e15
Cw0 A__a_10_20t2 G 2.2e-16
Cw1 A__a_10_20t2 net_5_5 3.1e-17
.ends open
