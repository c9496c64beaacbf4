* ldo as the schematic draws it
.subckt ldo VIN VSS VOUT VG
XPASS VIN VG VOUT ldo_pass
XMP VOUT VG VIN VIN sg13_hv_pmos w=250u l=0.4u ng=125
.ends ldo
