* ldo_essf: written by 'omegapole emit' from sizing/ldo_essf.json; do not edit
.subckt ldo_essf VIN VSS IN OUT PB NB VB X_DRV X
XMT OUT PB VIN VIN sg13_hv_pmos w=45u l=1u ng=12
XMXS XC PB VIN VIN sg13_hv_pmos w=22.5u l=1u ng=6
XMXC X_DRV PC XC VIN sg13_hv_pmos w=36.4u l=1u ng=8
XMPC PC PC VIN VIN sg13_hv_pmos w=2.85u l=2u ng=1
XMPCN PC NB VSS VSS sg13_hv_nmos w=3.25u l=1u ng=1
XMNCP NC PB VIN VIN sg13_hv_pmos w=11.25u l=1u ng=3
XMNC NC NC VSS VSS sg13_hv_nmos w=2u l=5.24u ng=1
XM4 Y IN OUT OUT sg13_hv_pmos w=13.8u l=0.4u ng=3
XM5 X_DRV VB Y VSS sg13_hv_nmos w=10.5u l=1u ng=3
XMYS YC NB VSS VSS sg13_hv_nmos w=13u l=1u ng=4
XMYC Y NC YC VSS sg13_hv_nmos w=21.5u l=1u ng=5
XM6 OUT X VSS VSS sg13_hv_nmos w=2.35u l=3u ng=1
.ends
