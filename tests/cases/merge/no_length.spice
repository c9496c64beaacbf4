.subckt cell A B G VSS
X0 A G B VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u pre_layout=0
.ends
