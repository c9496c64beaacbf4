* cell, extracted by Magic
.subckt cell A B VSS
X0 A g B VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
Cw0 A B 2e-15
Cw1 A VSS 5e-15
Cw2 B g 1e-15
Cw3 VSS A 3e-15
Cw4 g A 1.5f
Rfloat0 n1 0 1e15
Cw5 n1 VSS 0.25e-15
Cload A VSS 1e-12
.ends cell
