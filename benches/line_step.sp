* Regulator line step from 3.0 to 3.6 V and back with 1 us edges at both load ends
* written by 'omegapole emit' from sizing/ldo.json; do not edit

* SUPPLY, REFERENCE AND LOAD
* VIN is the step itself, so the corner's vdd sets only the nodesets in this bench
VIN vin 0 pwl(0 3 2u 3 3u 3.6 13u 3.6 14u 3 24u 3)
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
* gear integration, because with trap ngspice stops on a time step too small while VOUT rings
.options method=gear

.control
* LIGHT LOAD
alter iload dc = 0.0001
tran 1n 24u 0 10n
let point = vector(length(time))
let last = length(time) - 1
let rise = vecmax(point * (time le 2u))
let fall = vecmax(point * (time le 13u))
let dev_rise = vecmax(abs(v(vout)[rise, fall] - v(vout)[rise]))
let dev_fall = vecmax(abs(v(vout)[fall, last] - v(vout)[fall]))
let dev = (dev_rise + dev_fall + abs(dev_rise - dev_fall)) / 2

* FULL LOAD
alter iload dc = 0.005
tran 1n 24u 0 10n
let point = vector(length(time))
let last = length(time) - 1
let rise = vecmax(point * (time le 2u))
let fall = vecmax(point * (time le 13u))
let dev_rise = vecmax(abs(v(vout)[rise, fall] - v(vout)[rise]))
let dev_fall = vecmax(abs(v(vout)[fall, last] - v(vout)[fall]))
let dev = (dev_rise + dev_fall + abs(dev_rise - dev_fall)) / 2

let dev_mv = (tran1.dev + tran2.dev + abs(tran1.dev - tran2.dev)) / 2 * 1000
print dev_mv
.endc
.end
