.subckt cell A B
Cw0 A B 1e-15
Cw1 A VSS 2.0x-15
.ends cell
