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
* every node at the typical operating point of the sizing report, VIN-relative above VIN/2;
* the control lines move them to each load before its reset, and the first load is set here
.param ns_ead=0.73692 ns_eao=0.45845 ns_eat=1.3499 ns_ea_drv=1.21487 ns_fb=0.60188 ns_ibias=0.77541 ns_nbf=0.72124 ns_nbias=0.72124 ns_nsf=0.65102 ns_pb0=0.80564 ns_pbias=0.75078 ns_sns2=0.65103 ns_va1=0.62229 ns_va1r=0.59369 ns_va2=0.57597 ns_vb1=1.35927 ns_vb2=1.31662 ns_vbd=1.30154 ns_vbf=1.30155 ns_vbuf=1.48516 ns_vg=0.64411 ns_vg_drv=0.64411 ns_vls=1.25707 ns_vmir=1.21487 ns_vout=1.20377 ns_vr=0.5417 ns_vrr=0.54203 ns_vrt=1.50794 ns_vset=0.67661 ns_x=0.7507 ns_x_drv=0.7507 ns_yr=0.55738
.nodeset v(xdut.ead)={ns_ead} v(xdut.eao)={ns_eao} v(xdut.eat)={ns_eat} v(ea_drv)={ns_ea_drv} v(xdut.fb)={ns_fb} v(ibias)={ns_ibias} v(xdut.nbf)={ns_nbf} v(xdut.nbias)={ns_nbias} v(xdut.nsf)={ns_nsf} v(xdut.pb0)={vdd-ns_pb0} v(xdut.pbias)={vdd-ns_pbias} v(xdut.sns2)={ns_sns2} v(xdut.va1)={ns_va1} v(xdut.va1r)={ns_va1r} v(xdut.va2)={vdd-ns_va2} v(xdut.vb1)={ns_vb1} v(xdut.vb2)={ns_vb2} v(xdut.vbd)={vdd-ns_vbd} v(xdut.vbf)={vdd-ns_vbf} v(xdut.vbuf)={vdd-ns_vbuf} v(vg)={vdd-ns_vg} v(vg_drv)={vdd-ns_vg_drv} v(xdut.vls)={vdd-ns_vls} v(vmir)={ns_vmir} v(vout)={ns_vout} v(xdut.vr)={vdd-ns_vr} v(xdut.vrr)={vdd-ns_vrr} v(xdut.vrt)={vdd-ns_vrt} v(xdut.vset)={ns_vset} v(x)={ns_x} v(x_drv)={ns_x_drv} v(xdut.yr)={ns_yr}
* partial pivoting down to a millionth of a column's largest entry, because with the default
* thousandth the source stepping of the R/C extraction stops on a singular matrix in some samples
.options pivrel=1e-6
* KLU, because the R/C extraction runs three times slower on ngspice's default sparse solver
.options klu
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
