* Regulator output voltage, load and line regulation
* written by 'omegapole emit' from sizing/ldo.json; do not edit

* SUPPLY, REFERENCE AND LOAD
VIN vin 0 dc {vdd}
VSS vss 0 0
VREF vref 0 0.6
IBIAS vin ibias 5e-06
ILOAD vout 0 0.0001

* DEVICE UNDER TEST
XDUT vin vss vout vref ibias vg_drv vg x_drv x ea_drv vmir ldo
* the three probe breaks, closed outside the loop bench
VJMAIN vg vg_drv 0
VJESSF x x_drv 0
VJEA vmir ea_drv 0

* Newton from the nodesets, then source stepping; gmin stepping fails on this block
.options rshunt=1e12 gminsteps=0
.nodeset v(vout)=1.2 v(vmir)=1.2 v(ea_drv)=1.2 v(xdut.fb)=0.6 v(vg)={vdd-0.8} v(vg_drv)={vdd-0.8} v(xdut.va2)={vdd-0.5} v(xdut.vbuf)={vdd-1.4} v(xdut.vls)={vdd-1.2} v(xdut.vset)=0.6 v(xdut.va1)=0.65

.control
alter iload dc = 0.0001
op
let vout_v = v(vout)
print vout_v
alter iload dc = 0.001
op
let vout_v = v(vout)
print vout_v
alter iload dc = 0.002
op
let vout_v = v(vout)
print vout_v
alter iload dc = 0.005
op
let vout_v = v(vout)
print vout_v
let load_reg_mv = abs(op1.v(vout) - op4.v(vout)) * 1000
print load_reg_mv
alter iload dc = 0.0001
alter vin dc = 3.0
op
alter vin dc = 3.6
op
let line_reg_mv = abs(op6.v(vout) - op5.v(vout)) * 1000
print line_reg_mv
.endc
.end
