* cell, extracted by Magic with wire resistance, with one net written in two cases
.subckt cell A B VSS
Rw0 A a__label0xn0 2.5
Cw0 a__label0xn0 VSS 2e-15
Cw1 A B 1e-15
.ends cell
