.subckt cell A B
Cw0 A B 1e-15
Cw1 A VSS 2e-15 m=2
.ends cell
