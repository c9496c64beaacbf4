* Regulator start-up from a 10 us ramp of VIN into both load ends
* written by 'omegapole emit' from sizing/ldo.json; do not edit

* SUPPLY, REFERENCE AND LOAD
VIN vin 0 pwl(0 0 10u {vdd})
VSS vss 0 0
VREF vref 0 0.6
IBIAS vin ibias 5e-06
* resistors, because a current source cannot start from 0 V
RLOAD vout 0 12000

* DEVICE UNDER TEST
XDUT vin vss vout vref ibias vg_drv vg x_drv x ea_drv vmir ldo
* the three probe breaks, closed outside the loop bench
VJMAIN vg vg_drv 0
VJESSF x x_drv 0
VJEA vmir ea_drv 0

* VIN starts from 0 V, so the run has no nodesets
.options rshunt=1e12 gminsteps=0
* partial pivoting down to a millionth of a column's largest entry, because with the default
* thousandth the source stepping of the R/C extraction stops on a singular matrix in some samples
.options pivrel=1e-6
* KLU, because the R/C extraction runs three times slower on ngspice's default sparse solver
.options klu
* gear integration, because with trap ngspice stops on a time step too small while VOUT rings
.options method=gear

.control
* reset before each analysis, so that every operating point starts from the nodesets; on the R/C
* extraction the source stepping failed in some mismatch samples from the states of the run before
* LIGHT LOAD
reset
alter rload = 12000
tran 1n 52u 0 10n
meas tran vout_settled_v find v(vout) at=50u
meas tran vout_peak_v max v(vout)

* FULL LOAD
reset
alter rload = 240
tran 1n 52u 0 10n
meas tran vout_settled_v find v(vout) at=50u
meas tran vout_peak_v max v(vout)
.endc
.end
