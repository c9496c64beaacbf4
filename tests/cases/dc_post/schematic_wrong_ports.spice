* the instance of ldo_pass has one net too few for its five ports
.subckt ldo_pass VIN VG VOUT SNS SNS2
XMP VOUT VG VIN VIN sg13_hv_pmos w=250u l=0.4u ng=125
.ends ldo_pass
.subckt ldo VIN VSS VOUT VG NBIAS
XPASS VIN VG VOUT NBIAS ldo_pass
.ends ldo
