.subckt cell P Q R S
Cw0 P T 4e-15
Cw1 P S 3e-15
Cw2 P R 2e-15
Cw3 P Q 1e-15
.ends cell
