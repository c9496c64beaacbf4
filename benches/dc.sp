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
* every node at the typical operating point of the sizing report, VIN-relative above VIN/2;
* the control lines move them to each load before its reset, and the first load is set here
.param ns_ead=0.73692 ns_eao=0.45845 ns_eat=1.3499 ns_ea_drv=1.21487 ns_fb=0.60188 ns_ibias=0.77541 ns_nbf=0.72124 ns_nbias=0.72124 ns_nsf=0.65102 ns_pb0=0.80564 ns_pbias=0.75078 ns_sns2=0.65103 ns_va1=0.62229 ns_va1r=0.59369 ns_va2=0.57597 ns_vb1=1.35927 ns_vb2=1.31662 ns_vbd=1.30154 ns_vbf=1.30155 ns_vbuf=1.48516 ns_vg=0.64411 ns_vg_drv=0.64411 ns_vls=1.25707 ns_vmir=1.21487 ns_vout=1.20377 ns_vr=0.5417 ns_vrr=0.54203 ns_vrt=1.50794 ns_vset=0.67661 ns_x=0.7507 ns_x_drv=0.7507 ns_yr=0.55738
.nodeset v(xdut.ead)={ns_ead} v(xdut.eao)={ns_eao} v(xdut.eat)={ns_eat} v(ea_drv)={ns_ea_drv} v(xdut.fb)={ns_fb} v(ibias)={ns_ibias} v(xdut.nbf)={ns_nbf} v(xdut.nbias)={ns_nbias} v(xdut.nsf)={ns_nsf} v(xdut.pb0)={vdd-ns_pb0} v(xdut.pbias)={vdd-ns_pbias} v(xdut.sns2)={ns_sns2} v(xdut.va1)={ns_va1} v(xdut.va1r)={ns_va1r} v(xdut.va2)={vdd-ns_va2} v(xdut.vb1)={ns_vb1} v(xdut.vb2)={ns_vb2} v(xdut.vbd)={vdd-ns_vbd} v(xdut.vbf)={vdd-ns_vbf} v(xdut.vbuf)={vdd-ns_vbuf} v(vg)={vdd-ns_vg} v(vg_drv)={vdd-ns_vg_drv} v(xdut.vls)={vdd-ns_vls} v(vmir)={ns_vmir} v(vout)={ns_vout} v(xdut.vr)={vdd-ns_vr} v(xdut.vrr)={vdd-ns_vrr} v(xdut.vrt)={vdd-ns_vrt} v(xdut.vset)={ns_vset} v(x)={ns_x} v(x_drv)={ns_x_drv} v(xdut.yr)={ns_yr}
* partial pivoting down to a millionth of a column's largest entry, because with the default
* thousandth the source stepping of the R/C extraction stops on a singular matrix in some samples
.options pivrel=1e-6
* KLU, because the R/C extraction runs three times slower on ngspice's default sparse solver
.options klu

.control
* reset before each analysis, so that every operating point starts from the nodesets; on the R/C
* extraction the source stepping failed in some mismatch samples from the states of the run before
alterparam ns_ead = 0.73692
alterparam ns_eao = 0.45845
alterparam ns_eat = 1.3499
alterparam ns_ea_drv = 1.21487
alterparam ns_fb = 0.60188
alterparam ns_ibias = 0.77541
alterparam ns_nbf = 0.72124
alterparam ns_nbias = 0.72124
alterparam ns_nsf = 0.65102
alterparam ns_pb0 = 0.80564
alterparam ns_pbias = 0.75078
alterparam ns_sns2 = 0.65103
alterparam ns_va1 = 0.62229
alterparam ns_va1r = 0.59369
alterparam ns_va2 = 0.57597
alterparam ns_vb1 = 1.35927
alterparam ns_vb2 = 1.31662
alterparam ns_vbd = 1.30154
alterparam ns_vbf = 1.30155
alterparam ns_vbuf = 1.48516
alterparam ns_vg = 0.64411
alterparam ns_vg_drv = 0.64411
alterparam ns_vls = 1.25707
alterparam ns_vmir = 1.21487
alterparam ns_vout = 1.20377
alterparam ns_vr = 0.5417
alterparam ns_vrr = 0.54203
alterparam ns_vrt = 1.50794
alterparam ns_vset = 0.67661
alterparam ns_x = 0.7507
alterparam ns_x_drv = 0.7507
alterparam ns_yr = 0.55738
reset
alter iload dc = 0.0001
op
let vout_v = v(vout)
print vout_v
alterparam ns_ead = 0.737
alterparam ns_eao = 0.44164
alterparam ns_eat = 1.34997
alterparam ns_ea_drv = 1.21063
alterparam ns_fb = 0.60203
alterparam ns_ibias = 0.77541
alterparam ns_nbf = 0.85791
alterparam ns_nbias = 0.85791
alterparam ns_nsf = 0.83386
alterparam ns_pb0 = 0.80563
alterparam ns_pbias = 0.88928
alterparam ns_sns2 = 0.83386
alterparam ns_va1 = 0.67435
alterparam ns_va1r = 0.65448
alterparam ns_va2 = 0.89802
alterparam ns_vb1 = 1.50437
alterparam ns_vb2 = 1.45058
alterparam ns_vbd = 1.30668
alterparam ns_vbf = 1.30668
alterparam ns_vbuf = 1.82049
alterparam ns_vg = 0.88621
alterparam ns_vg_drv = 0.88621
alterparam ns_vls = 1.59159
alterparam ns_vmir = 1.21063
alterparam ns_vout = 1.20405
alterparam ns_vr = 0.65184
alterparam ns_vrr = 0.65207
alterparam ns_vrt = 1.67989
alterparam ns_vset = 0.60912
alterparam ns_x = 0.88818
alterparam ns_x_drv = 0.88818
alterparam ns_yr = 0.60844
reset
alter iload dc = 0.001
op
let vout_v = v(vout)
print vout_v
alterparam ns_ead = 0.73705
alterparam ns_eao = 0.43022
alterparam ns_eat = 1.35001
alterparam ns_ea_drv = 1.209
alterparam ns_fb = 0.60213
alterparam ns_ibias = 0.77541
alterparam ns_nbf = 0.94531
alterparam ns_nbias = 0.94532
alterparam ns_nsf = 0.92876
alterparam ns_pb0 = 0.80563
alterparam ns_pbias = 0.97875
alterparam ns_sns2 = 0.92876
alterparam ns_va1 = 0.70341
alterparam ns_va1r = 0.68889
alterparam ns_va2 = 1.07554
alterparam ns_vb1 = 1.58921
alterparam ns_vb2 = 1.52679
alterparam ns_vbd = 1.30865
alterparam ns_vbf = 1.30865
alterparam ns_vbuf = 2.00727
alterparam ns_vg = 1.01701
alterparam ns_vg_drv = 1.01701
alterparam ns_vls = 1.77795
alterparam ns_vmir = 1.209
alterparam ns_vout = 1.20425
alterparam ns_vr = 0.70068
alterparam ns_vrr = 0.70085
alterparam ns_vrt = 1.75751
alterparam ns_vset = 0.57349
alterparam ns_x = 0.97908
alterparam ns_x_drv = 0.97908
alterparam ns_yr = 0.63532
reset
alter iload dc = 0.002
op
let vout_v = v(vout)
print vout_v
alterparam ns_ead = 0.73719
alterparam ns_eao = 0.40153
alterparam ns_eat = 1.35013
alterparam ns_ea_drv = 1.20604
alterparam ns_fb = 0.60238
alterparam ns_ibias = 0.77541
alterparam ns_nbf = 1.11117
alterparam ns_nbias = 1.11117
alterparam ns_nsf = 1.1012
alterparam ns_pb0 = 0.80563
alterparam ns_pbias = 1.15113
alterparam ns_sns2 = 1.1012
alterparam ns_va1 = 0.75346
alterparam ns_va1r = 0.74984
alterparam ns_va2 = 1.41029
alterparam ns_vb1 = 1.74285
alterparam ns_vb2 = 1.66291
alterparam ns_vbd = 1.31221
alterparam ns_vbf = 1.31221
alterparam ns_vbuf = 2.35591
alterparam ns_vg = 1.26319
alterparam ns_vg_drv = 1.26319
alterparam ns_vls = 2.12583
alterparam ns_vmir = 1.20604
alterparam ns_vout = 1.20476
alterparam ns_vr = 0.78444
alterparam ns_vrr = 0.78448
alterparam ns_vrt = 1.89159
alterparam ns_vset = 0.51281
alterparam ns_x = 1.15568
alterparam ns_x_drv = 1.15568
alterparam ns_yr = 0.68095
reset
alter iload dc = 0.005
op
let vout_v = v(vout)
print vout_v
set filetype=ascii
write dc_full_load.raw
let load_reg_mv = abs(op1.v(vout) - op4.v(vout)) * 1000
print load_reg_mv
alterparam ns_ead = 0.73692
alterparam ns_eao = 0.45845
alterparam ns_eat = 1.3499
alterparam ns_ea_drv = 1.21487
alterparam ns_fb = 0.60188
alterparam ns_ibias = 0.77541
alterparam ns_nbf = 0.72124
alterparam ns_nbias = 0.72124
alterparam ns_nsf = 0.65102
alterparam ns_pb0 = 0.80564
alterparam ns_pbias = 0.75078
alterparam ns_sns2 = 0.65103
alterparam ns_va1 = 0.62229
alterparam ns_va1r = 0.59369
alterparam ns_va2 = 0.57597
alterparam ns_vb1 = 1.35927
alterparam ns_vb2 = 1.31662
alterparam ns_vbd = 1.30154
alterparam ns_vbf = 1.30155
alterparam ns_vbuf = 1.48516
alterparam ns_vg = 0.64411
alterparam ns_vg_drv = 0.64411
alterparam ns_vls = 1.25707
alterparam ns_vmir = 1.21487
alterparam ns_vout = 1.20377
alterparam ns_vr = 0.5417
alterparam ns_vrr = 0.54203
alterparam ns_vrt = 1.50794
alterparam ns_vset = 0.67661
alterparam ns_x = 0.7507
alterparam ns_x_drv = 0.7507
alterparam ns_yr = 0.55738
reset
alter iload dc = 0.0001
let vin_v = @vin[dc]
dc vin $&vin_v 3 -0.1
let vout_low = mean(v(vout) * (v(vin) lt 3.05)) * length(v(vout))
set line_low = $curplot
alterparam ns_ead = 0.73692
alterparam ns_eao = 0.45845
alterparam ns_eat = 1.3499
alterparam ns_ea_drv = 1.21487
alterparam ns_fb = 0.60188
alterparam ns_ibias = 0.77541
alterparam ns_nbf = 0.72124
alterparam ns_nbias = 0.72124
alterparam ns_nsf = 0.65102
alterparam ns_pb0 = 0.80564
alterparam ns_pbias = 0.75078
alterparam ns_sns2 = 0.65103
alterparam ns_va1 = 0.62229
alterparam ns_va1r = 0.59369
alterparam ns_va2 = 0.57597
alterparam ns_vb1 = 1.35927
alterparam ns_vb2 = 1.31662
alterparam ns_vbd = 1.30154
alterparam ns_vbf = 1.30155
alterparam ns_vbuf = 1.48516
alterparam ns_vg = 0.64411
alterparam ns_vg_drv = 0.64411
alterparam ns_vls = 1.25707
alterparam ns_vmir = 1.21487
alterparam ns_vout = 1.20377
alterparam ns_vr = 0.5417
alterparam ns_vrr = 0.54203
alterparam ns_vrt = 1.50794
alterparam ns_vset = 0.67661
alterparam ns_x = 0.7507
alterparam ns_x_drv = 0.7507
alterparam ns_yr = 0.55738
reset
alter iload dc = 0.0001
let vin_v = @vin[dc]
dc vin $&vin_v 3.6 0.1
let vout_high = mean(v(vout) * (v(vin) gt 3.55)) * length(v(vout))
let line_reg_mv = abs(vout_high - {$line_low}.vout_low) * 1000
print line_reg_mv
.endc
.end
