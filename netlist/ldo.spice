* ldo: written by 'omegapole emit' from sizing/ldo.json; do not edit
.subckt ldo_pass VIN VG VOUT SNS SNS2
XMP VOUT VG VIN VIN sg13_hv_pmos w=250u l=0.4u ng=125
XMPS SNS VG VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMPS2 SNS2 VG VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
.ends

.subckt ldo_cap PLUS MINUS
XCL0 PLUS MINUS cap_cmim w=71.56u l=71.56u
XCL1 PLUS MINUS cap_cmim w=71.56u l=71.56u
XCL2 PLUS MINUS cap_cmim w=71.56u l=71.56u
XCL3 PLUS MINUS cap_cmim w=71.56u l=71.56u
XCL4 PLUS MINUS cap_cmim w=71.56u l=71.56u
XCL5 PLUS MINUS cap_cmim w=71.56u l=71.56u
XCL6 PLUS MINUS cap_cmim w=71.56u l=71.56u
XCL7 PLUS MINUS cap_cmim w=71.56u l=71.56u
XCL8 PLUS MINUS cap_cmim w=71.56u l=71.56u
XCL9 PLUS MINUS cap_cmim w=71.56u l=71.56u
XCL10 PLUS MINUS cap_cmim w=71.56u l=71.56u
XCL11 PLUS MINUS cap_cmim w=71.56u l=71.56u
XCL12 PLUS MINUS cap_cmim w=71.56u l=71.56u
.ends

.subckt ldo_essf_adaptive VIN VSS IN OUT PB NB VB X_DRV X
XMT OUT PB VIN VIN sg13_hv_pmos w=112.5u l=1u ng=30
XMXS XC PB VIN VIN sg13_hv_pmos w=22.5u l=1u ng=6
XMXC X_DRV PC XC VIN sg13_hv_pmos w=60u l=0.6u ng=12
XMPC PC PC VIN VIN sg13_hv_pmos w=4u l=2u ng=1
XMPCN PC NB VSS VSS sg13_hv_nmos w=3.25u l=1u ng=1
XMNCP NBY PB VIN VIN sg13_hv_pmos w=11.25u l=1u ng=3
XMNBY NBY NBY VSS VSS sg13_hv_nmos w=3.25u l=1.5u ng=1
XM4 Y IN OUT OUT sg13_hv_pmos w=80u l=0.4u ng=16
XM5 X_DRV VB Y VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMYS Y NBY VSS VSS sg13_hv_nmos w=26u l=1.5u ng=8
XM6 OUT X VSS VSS sg13_hv_nmos w=12u l=1u ng=2
.ends

.subckt ldo VIN VSS VOUT VREF IBIAS VG_DRV VG X_DRV X EA_DRV VMIR
XMNB IBIAS IBIAS VSS VSS sg13_hv_nmos w=3.25u l=1u ng=1
XMNB0 PB0 IBIAS VSS VSS sg13_hv_nmos w=3.25u l=1u ng=1
XMPB0 PB0 PB0 VIN VIN sg13_hv_pmos w=11.25u l=1u ng=3
XMPI0 NBIAS PB0 VIN VIN sg13_hv_pmos w=3.375u l=1u ng=1
XMNBIAS NBIAS NBIAS VSS VSS sg13_hv_nmos w=3.25u l=1u ng=1
XMNP PBIAS NBIAS VSS VSS sg13_hv_nmos w=3.25u l=1u ng=1
XMPBIAS PBIAS PBIAS VIN VIN sg13_hv_pmos w=11.25u l=1u ng=3
XMNSN SNS2 SNS2 VSS VSS sg13_hv_nmos w=3.25u l=1u ng=1
XRF NBIAS NBF VSS rppd w=0.5u l=384.615u
XCF NBF VSS cap_cmim w=36.46u l=36.46u
XRF2 SNS2 NSF VSS rppd w=0.5u l=384.615u
XCF2 NSF VSS cap_cmim w=36.46u l=36.46u
XPASS VIN VG VOUT NBIAS SNS2 ldo_pass
XM1 VA1 VSET VOUT VOUT sg13_hv_pmos w=180u l=0.4u ng=36
XMN1 VA1 NBIAS VSS VSS sg13_hv_nmos w=19.5u l=1u ng=6
XM2 VA2 VB1 VA1 VSS sg13_hv_nmos w=15u l=0.45u ng=3
XMP2 VA2 PBIAS VIN VIN sg13_hv_pmos w=33.75u l=1u ng=9
XCA20 VA2 VR cap_cmim w=72.975u l=72.975u
XCA21 VA2 VR cap_cmim w=72.975u l=72.975u
XMRD VR VR VIN VIN sg13_hv_pmos w=80u l=0.4u ng=16
XMNRD VR NSF VSS VSS sg13_hv_nmos w=9.75u l=1u ng=3
XMRDR VRR VRR VIN VIN sg13_hv_pmos w=25u l=0.4u ng=5
XMNRDR VRR NSF VSS VSS sg13_hv_nmos w=3.25u l=1u ng=1
XMCA VR VR VRT VSS sg13_hv_nmos w=5u l=1u ng=1
XMCB VIN VRR VRT VSS sg13_hv_nmos w=40u l=1u ng=8
XMCT VRT NSF VSS VSS sg13_hv_nmos w=6.5u l=1u ng=2
XMPBB VBD PB0 VIN VIN sg13_hv_pmos w=0.3u l=8u ng=1
XMBR VBD VBD VMIR VSS sg13_hv_nmos w=5u l=1u ng=1
XRB VBD VBF VSS rppd w=0.5u l=384.615u
XCB VBF VSS cap_cmim w=57.68u l=57.68u
XMB VG VBF VOUT VSS sg13_hv_nmos w=320u l=1u ng=64
XMPBC VG PB0 VIN VIN sg13_hv_pmos w=11.25u l=1u ng=1
XM1R VSET VSET VMIR VMIR sg13_hv_pmos w=60u l=0.4u ng=12
XMN1R VSET NBIAS VSS VSS sg13_hv_nmos w=3.25u l=1u ng=1
XMPF VMIR PBIAS VIN VIN sg13_hv_pmos w=11.25u l=1u ng=3
XMPVB1 VB1 PBIAS VIN VIN sg13_hv_pmos w=11.25u l=1u ng=3
XM2R VB1 VB1 VA1R VSS sg13_hv_nmos w=5u l=0.45u ng=1
XMBS1 VA1R VA1R VSS VSS sg13_hv_nmos w=40u l=1u ng=8
XM3 VIN VA2 VBUF VSS sg13_hv_nmos w=20u l=0.45u ng=4
XMN3 VBUF NBF VSS VSS sg13_hv_nmos w=9.75u l=1u ng=3
XMNLS VBUF IBIAS VSS VSS sg13_hv_nmos w=3.25u l=1u ng=1
XMPLS VLS PB0 VIN VIN sg13_hv_pmos w=11.25u l=1u ng=3
XRLS VLS VBUF VSS rppd w=0.5u l=76.925u
XCLS VLS VBUF cap_cmim w=25.765u l=25.765u
XESSF VIN VSS VLS VG_DRV PBIAS NBIAS VB2 X_DRV X ldo_essf_adaptive
XCX X VSS cap_cmim w=28.23u l=28.23u
XMPVB2 VB2 PBIAS VIN VIN sg13_hv_pmos w=11.25u l=1u ng=3
XM5R VB2 VB2 YR VSS sg13_hv_nmos w=5u l=0.45u ng=1
XMBS2 YR YR VSS VSS sg13_hv_nmos w=100u l=1u ng=20
XMEAT EAT PB0 VIN VIN sg13_hv_pmos w=9u l=1u ng=2
XMEA1 EAD VREF EAT EAT sg13_hv_pmos w=20u l=2u ng=4
XMEA2 EAO FB EAT EAT sg13_hv_pmos w=20u l=2u ng=4
XMEAN1 EAD EAD VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMEAN2 EAO EAD VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XCC EAO VSS cap_cmim w=72.975u l=72.975u
XMEAF VSS EAO EA_DRV EA_DRV sg13_hv_pmos w=10u l=0.6u ng=2
XMEAFT EA_DRV PB0 VIN VIN sg13_hv_pmos w=11.25u l=1u ng=3
XC1 VMIR VSS cap_cmim w=36.46u l=36.46u
XR1 VOUT FB VSS rppd w=0.5u l=230.77u
XR2 FB VSS VSS rppd w=0.5u l=230.77u
XCAP VOUT VSS ldo_cap
.ends
