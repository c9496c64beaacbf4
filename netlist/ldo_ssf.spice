* ldo_ssf: written by 'omegapole emit' from sizing/ldo_ssf.json; do not edit
.subckt ldo_ssf VIN VSS IN OUT PB NB
XMT OUT PB VIN VIN sg13_hv_pmos w=45u l=1u ng=12
XM4 X IN OUT OUT sg13_hv_pmos w=13.8u l=0.4u ng=3
XMXS XC NB VSS VSS sg13_hv_nmos w=6.5u l=1u ng=2
XMXC X NC XC VSS sg13_hv_nmos w=10.65u l=1u ng=3
XMNCP NC PB VIN VIN sg13_hv_pmos w=11.25u l=1u ng=3
XMNC NC NC VSS VSS sg13_hv_nmos w=2u l=5.12u ng=1
XM6 OUT X VSS VSS sg13_hv_nmos w=2.35u l=3u ng=1
.ends
