.subckt cell A B
Cw0 A B 1e-15
Cw1 A 2e-15
.ends cell
