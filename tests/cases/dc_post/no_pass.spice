* ldo without MP
.subckt ldo VIN VSS VOUT VG
X0 VOUT VG VSS VSS sg13_hv_nmos w=2u l=0.4u ng=1
.ends ldo
