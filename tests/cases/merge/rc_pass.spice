* pass, extracted by Magic with wire resistance
.subckt pass VIN VG VOUT
X0 VOUT__label2xt0 VG__label1xt0 VIN__label0xt0 VIN__label0xt9 sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.4u pre_layout=0
X1 VIN__label0xt0 VG__label1xt0 VOUT__label2xt1 VIN__label0xt9 sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.4u pre_layout=0
X2 VOUT__label2xt1 VG__label1xt1 VIN__label0xt1 VIN__label0xt9 sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.4u pre_layout=0
X3 VIN__label0xt1 VG__label1xt1 VOUT__label2xt2 VIN__label0xt9 sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.4u pre_layout=0
X4 VOUT__label2xt2 VG__label1xt2 VIN__label0xt2 VIN__label0xt9 sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.4u pre_layout=0
X5 VIN__label0xt2 VG__label1xt2 VOUT__label2xt3 VIN__label0xt9 sg13_hv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.4u pre_layout=0
Rw0 VIN VIN__label0xn0 1.1
Rw1 VIN__label0xn0 VIN__label0xn1 0.6
Rw2 VIN__label0xn0 VIN__label0xt0 4.2
Rw3 VIN__label0xn0 VIN__label0xt1 3.8
Rw4 VIN__label0xn1 VIN__label0xt2 4.5
Rw5 VIN__label0xt0 VIN__label0xt1 310.4
Rw6 VIN__label0xn1 VIN__label0xt9 25.3
Rw7 VOUT VOUT__label2xn1 0.9
Rw8 VOUT__label2xn0 VOUT__label2xn1 0.8
Rw9 VOUT__label2xn0 VOUT__label2xt0 5.1
Rw10 VOUT__label2xn0 VOUT__label2xt1 4.7
Rw11 VOUT__label2xn1 VOUT__label2xt2 4.9
Rw12 VOUT__label2xn1 VOUT__label2xt3 5.3
Rw13 VOUT__label2xt1 VOUT__label2xt2 421.7
Rw14 VG VG__label1xn0 6.5
Rw15 VG__label1xn0 VG__label1xt0 38.2
Rw16 VG__label1xn0 VG__label1xt1 12.4
Rw17 VG__label1xn0 VG__label1xt2 41.3
Rfloat0 net_12_3 0 1e15
Cw0 VG__label1xn0 VOUT__label2xn1 3.52e-16
Cw1 VG__label1xt0 VOUT__label2xt1 1.21e-16
Cw2 VG__label1xt2 VIN__label0xt2 9.8e-17
Cw3 VIN__label0xn0 VOUT__label2xn0 2.14e-16
Cw4 VIN__label0xn1 net_12_3 4.1e-17
Cw5 VOUT__label2xt3 net_12_3 2.6e-17
.ends pass
