* three fingers of one device, one turned round, a finger of another width and a wiring capacitor
.subckt cell A B G VSS
X0 A G B VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 B G A VSS sg13_hv_nmos ad=0.5p pd=2.2u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X2 A G B VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.5p ps=2.2u w=5u l=1u pre_layout=0
X3 A G B VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=4u l=1u pre_layout=0
X4 A G B VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X5 A B VSS rppd l=19.23u w=0.5u b=0
Cw0 A G 1.5e-16
.ends
