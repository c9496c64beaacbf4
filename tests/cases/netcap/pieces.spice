* cell, extracted by Magic with wire resistance
.subckt cell A B VSS
X0 A__label0xt1 g B__label1xt0 VSS__label2xt0 sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
Rw0 A A__label0xn0 2.5
Rw1 A__label0xn0 A__label0xt1 40.1
Rw2 B B__label1xt0 3.0
Rw3 VSS VSS__label2xt0 1.0
Cw0 A__label0xn0 VSS 2e-15
Cw1 A__label0xt1 VSS__label2xt0 3e-15
Cw2 A B__label1xt0 1e-15
Cw3 A__label0xn0 A__label0xt1 4e-15
Cw4 g A__label0xt1 0.5e-15
Cw5 B g 0.25e-15
.ends cell
