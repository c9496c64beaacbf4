.subckt cell A B VSS
X0 A g B VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u
+ w=5u l=1u pre_layout=0
Cw0 A B 1e-15
.ends cell
