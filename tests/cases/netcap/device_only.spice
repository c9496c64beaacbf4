.subckt cell A B
Cload A B 1e-12
.ends cell
