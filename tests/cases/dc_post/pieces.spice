* ldo, two clusters of MP fingers on pieces of VOUT, one turned round, and a finger of MPS
.subckt ldo VIN VSS VOUT VG
X0 VOUT__label2xt85 VG__label6xt35 VIN__label0xt154 VIN__label0xt92 sg13_hv_pmos w=100u l=0.4u ng=50
X1 VIN__label0xt162 VG__label6xt34 VOUT__label2xt86 VIN__label0xt92 sg13_hv_pmos w=150u l=0.4u ng=75
X2 sns VG__label6xt34 VIN__label0xt162 VIN__label0xt92 sg13_hv_pmos w=2u l=0.4u ng=1
Rw0 VOUT__label2xt85 VOUT 0.5
Rw1 VOUT__label2xt86 VOUT 1.0
.ends ldo
