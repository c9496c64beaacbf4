* Plain SSF output impedance at the light-load and full-load bias
* written by 'omegapole emit' from sizing/ldo_ssf.json; do not edit

* SUPPLY AND DRIVE
VIN vin 0 {vdd}
VSS vss 0 0
VDRIVE vin in 1.5

* BIAS REFERENCES
IREFN vin nb 5e-06
XREFN nb nb vss vss sg13_hv_nmos w=3.25u l=1u ng=1
IREFP pb vss 5e-06
XREFP pb pb vin vin sg13_hv_pmos w=11.25u l=1u ng=3

* GATE OF MP AS THE LOAD
XLOAD vin out vin vin sg13_hv_pmos w=250u l=0.4u ng=25

* DEVICE UNDER TEST
XDUT vin vss in out pb nb ldo_ssf
ITEST vss out dc 0 ac 1

.control
* LIGHT-LOAD BIAS
* v() in an AC measure is the real part, which at 100 Hz is the output resistance
ac dec 10 10 1k
meas ac rout_ohm find v(out) at=100
ac lin 3 3377672.1 3445907.9
let zout = mag(v(out))
meas ac zout_fc_light_ohm find zout at=3411790

* FULL-LOAD BIAS
* 15.92 times the light-load references, the adaptive unit's rise in the regulator
alter irefn dc = 7.961e-05
alter irefp dc = 7.961e-05
ac dec 10 10 1k
meas ac rout_heavy_ohm find v(out) at=100
ac lin 3 24942753 25446647
let zout = mag(v(out))
meas ac zout_fc_heavy_ohm find zout at=25194700
.endc
.end
