* ldo as netlist/ldo.spice draws it: MP inside ldo_pass, one level below the regulator
.subckt ldo_pass VIN VG VOUT SNS SNS2
XMP VOUT VG VIN VIN sg13_hv_pmos w=250u l=0.4u ng=125
XMPS SNS VG VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
.ends ldo_pass
.subckt ldo VIN VSS VOUT VG NBIAS SNS2
XPASS VIN VG VOUT NBIAS SNS2 ldo_pass
.ends ldo
