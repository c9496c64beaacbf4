* Regulator load step from 0.1 to 5 mA and back with 100 ns edges
* written by 'omegapole emit' from sizing/ldo.json; do not edit

* SUPPLY, REFERENCE AND LOAD
VIN vin 0 dc {vdd}
VSS vss 0 0
VREF vref 0 0.6
IBIAS vin ibias 5e-06
* Each level is held for 10 us, 25 time constants of the outer loop at its lowest crossover
* (0.4 MHz), so VOUT has settled before the next edge.
ILOAD vout 0 pwl(0 0.0001 2u 0.0001 2.1u 0.005 12.1u 0.005 12.2u 0.0001 22.2u 0.0001)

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
tran 1n 22.2u 0 1n
let point = vector(length(time))
let last = length(time) - 1
let rise = vecmax(point * (time le 2u))
let fall = vecmax(point * (time le 12.1u))

* REST AT THE LIGHT LOAD
let iq_ua = -i(vin)[rise] * 1e6 - 100
print iq_ua

* VOUT AND VMIR AGAINST THEIR VALUES AT EACH EDGE
let drop_rise = v(vout)[rise] - vecmin(v(vout)[rise, fall])
let rise_rise = vecmax(v(vout)[rise, fall]) - v(vout)[rise]
let vmir_rise = vecmax(abs(v(vmir)[rise, fall] - v(vmir)[rise]))
let drop_fall = v(vout)[fall] - vecmin(v(vout)[fall, last])
let rise_fall = vecmax(v(vout)[fall, last]) - v(vout)[fall]
let vmir_fall = vecmax(abs(v(vmir)[fall, last] - v(vmir)[fall]))
let undershoot_mv = (drop_rise + drop_fall + abs(drop_rise - drop_fall)) / 2 * 1000
print undershoot_mv
let overshoot_mv = (rise_rise + rise_fall + abs(rise_rise - rise_fall)) / 2 * 1000
print overshoot_mv
let vmir_dev_mv = (vmir_rise + vmir_fall + abs(vmir_rise - vmir_fall)) / 2 * 1000
print vmir_dev_mv
.endc
.end
