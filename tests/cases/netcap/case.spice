.subckt cell FB OUT
Cw0 FB OUT 1e-15
Cw1 fb OUT 2e-15
Cw2 eao OUT 3e-15
.ends cell
