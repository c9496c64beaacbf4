* MP's drain pieces 2 mV and 5 mV above VOUT, for the raw files that tests/test_dc_post.py reads
.subckt ldo VIN VSS VOUT VG
V85 VOUT__label2xt85 VOUT 0.002
V86 VOUT__label2xt86 VOUT 0.005
R85 VOUT__label2xt85 VSS 1k
R86 VOUT__label2xt86 VSS 1k
.ends ldo
VIN vin 0 3.3
VOUT vout 0 1.2
VG vg 0 2.6
XDUT vin 0 vout vg ldo
* tests/test_dc_post.py runs this deck with ngspice in a folder of its own and reads the two raw files
.control
op
set filetype=ascii
write pieces.raw
dc vout 1.2 1.3 0.1
write sweep.raw
.endc
.end
