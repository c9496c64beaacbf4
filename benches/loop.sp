* Regulator loop gains by Tian's probe over the load sweep
* written by 'omegapole emit' from sizing/ldo.json; do not edit

* SUPPLY, REFERENCE AND LOAD
VIN vin 0 dc {vdd}
VSS vss 0 0
VREF vref 0 0.6
IBIAS vin ibias 5e-06
ILOAD vout 0 0.0001

* DEVICE UNDER TEST
XDUT vin vss vout vref ibias vg_drv vg x_drv x ea_drv vmir ldo
* the three probe breaks, each a voltage and a current injection
VPRB_MAIN vg_drv vg dc 0 ac 0
IPRB_MAIN 0 vg dc 0 ac 0
EPRB_MAIN prb_main 0 vg 0 1
VPRB_ESSF x_drv x dc 0 ac 0
IPRB_ESSF 0 x dc 0 ac 0
EPRB_ESSF prb_essf 0 x 0 1
VPRB_EA ea_drv vmir dc 0 ac 0
IPRB_EA 0 vmir dc 0 ac 0
EPRB_EA prb_ea 0 vmir 0 1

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
* each loop's sweep starts a decade below its lowest predicted pole
set wr_singlescale
set wr_vecnames

* LOAD 0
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
destroy all
reset
alter iload dc = 0.0001
alter @vprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_main[acmag] = 0
reset
alter iload dc = 0.0001
alter @iprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_main[acmag] = 0
let vload_re = real(ac1.v(prb_main))
let vload_im = imag(ac1.v(prb_main))
let iload_re = real(i(vprb_main)) + 1
let iload_im = imag(i(vprb_main))
wrdata loop_main_0.txt vload_re vload_im iload_re iload_im
destroy all
reset
alter iload dc = 0.0001
alter @vprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_essf[acmag] = 0
reset
alter iload dc = 0.0001
alter @iprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_essf[acmag] = 0
let vload_re = real(ac1.v(prb_essf))
let vload_im = imag(ac1.v(prb_essf))
let iload_re = real(i(vprb_essf)) + 1
let iload_im = imag(i(vprb_essf))
wrdata loop_essf_0.txt vload_re vload_im iload_re iload_im
destroy all
reset
alter iload dc = 0.0001
alter @vprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_ea[acmag] = 0
reset
alter iload dc = 0.0001
alter @iprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_ea[acmag] = 0
let vload_re = real(ac1.v(prb_ea))
let vload_im = imag(ac1.v(prb_ea))
let iload_re = real(i(vprb_ea)) + 1
let iload_im = imag(i(vprb_ea))
wrdata loop_ea_0.txt vload_re vload_im iload_re iload_im

* LOAD 1
alterparam ns_ead = 0.73693
alterparam ns_eao = 0.45588
alterparam ns_eat = 1.34991
alterparam ns_ea_drv = 1.21397
alterparam ns_fb = 0.60191
alterparam ns_ibias = 0.77541
alterparam ns_nbf = 0.74183
alterparam ns_nbias = 0.74183
alterparam ns_nsf = 0.688
alterparam ns_pb0 = 0.80563
alterparam ns_pbias = 0.77167
alterparam ns_sns2 = 0.688
alterparam ns_va1 = 0.63085
alterparam ns_va1r = 0.6038
alterparam ns_va2 = 0.63801
alterparam ns_vb1 = 1.38287
alterparam ns_vb2 = 1.33885
alterparam ns_vbd = 1.30269
alterparam ns_vbf = 1.30269
alterparam ns_vbuf = 1.5478
alterparam ns_vg = 0.69188
alterparam ns_vg_drv = 0.69188
alterparam ns_vls = 1.31956
alterparam ns_vmir = 1.21397
alterparam ns_vout = 1.20382
alterparam ns_vr = 0.56737
alterparam ns_vrr = 0.56768
alterparam ns_vrt = 1.54742
alterparam ns_vset = 0.66484
alterparam ns_x = 0.77089
alterparam ns_x_drv = 0.77089
alterparam ns_yr = 0.56629
destroy all
reset
alter iload dc = 0.000191938
alter @vprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_main[acmag] = 0
reset
alter iload dc = 0.000191938
alter @iprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_main[acmag] = 0
let vload_re = real(ac1.v(prb_main))
let vload_im = imag(ac1.v(prb_main))
let iload_re = real(i(vprb_main)) + 1
let iload_im = imag(i(vprb_main))
wrdata loop_main_1.txt vload_re vload_im iload_re iload_im
destroy all
reset
alter iload dc = 0.000191938
alter @vprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_essf[acmag] = 0
reset
alter iload dc = 0.000191938
alter @iprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_essf[acmag] = 0
let vload_re = real(ac1.v(prb_essf))
let vload_im = imag(ac1.v(prb_essf))
let iload_re = real(i(vprb_essf)) + 1
let iload_im = imag(i(vprb_essf))
wrdata loop_essf_1.txt vload_re vload_im iload_re iload_im
destroy all
reset
alter iload dc = 0.000191938
alter @vprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_ea[acmag] = 0
reset
alter iload dc = 0.000191938
alter @iprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_ea[acmag] = 0
let vload_re = real(ac1.v(prb_ea))
let vload_im = imag(ac1.v(prb_ea))
let iload_re = real(i(vprb_ea)) + 1
let iload_im = imag(i(vprb_ea))
wrdata loop_ea_1.txt vload_re vload_im iload_re iload_im

* LOAD 2
alterparam ns_ead = 0.73695
alterparam ns_eao = 0.4519
alterparam ns_eat = 1.34993
alterparam ns_ea_drv = 1.21277
alterparam ns_fb = 0.60194
alterparam ns_ibias = 0.77541
alterparam ns_nbf = 0.77409
alterparam ns_nbias = 0.77409
alterparam ns_nsf = 0.73436
alterparam ns_pb0 = 0.80563
alterparam ns_pbias = 0.8043
alterparam ns_sns2 = 0.73436
alterparam ns_va1 = 0.64376
alterparam ns_va1r = 0.61882
alterparam ns_va2 = 0.7183
alterparam ns_vb1 = 1.41834
alterparam ns_vb2 = 1.37193
alterparam ns_vbd = 1.30413
alterparam ns_vbf = 1.30413
alterparam ns_vbuf = 1.63114
alterparam ns_vg = 0.75267
alterparam ns_vg_drv = 0.75267
alterparam ns_vls = 1.40269
alterparam ns_vmir = 1.21277
alterparam ns_vout = 1.20389
alterparam ns_vr = 0.59643
alterparam ns_vrr = 0.59671
alterparam ns_vrt = 1.59263
alterparam ns_vset = 0.64775
alterparam ns_x = 0.8029
alterparam ns_x_drv = 0.8029
alterparam ns_yr = 0.57922
destroy all
reset
alter iload dc = 0.000368403
alter @vprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_main[acmag] = 0
reset
alter iload dc = 0.000368403
alter @iprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_main[acmag] = 0
let vload_re = real(ac1.v(prb_main))
let vload_im = imag(ac1.v(prb_main))
let iload_re = real(i(vprb_main)) + 1
let iload_im = imag(i(vprb_main))
wrdata loop_main_2.txt vload_re vload_im iload_re iload_im
destroy all
reset
alter iload dc = 0.000368403
alter @vprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_essf[acmag] = 0
reset
alter iload dc = 0.000368403
alter @iprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_essf[acmag] = 0
let vload_re = real(ac1.v(prb_essf))
let vload_im = imag(ac1.v(prb_essf))
let iload_re = real(i(vprb_essf)) + 1
let iload_im = imag(i(vprb_essf))
wrdata loop_essf_2.txt vload_re vload_im iload_re iload_im
destroy all
reset
alter iload dc = 0.000368403
alter @vprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_ea[acmag] = 0
reset
alter iload dc = 0.000368403
alter @iprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_ea[acmag] = 0
let vload_re = real(ac1.v(prb_ea))
let vload_im = imag(ac1.v(prb_ea))
let iload_re = real(i(vprb_ea)) + 1
let iload_im = imag(i(vprb_ea))
wrdata loop_ea_2.txt vload_re vload_im iload_re iload_im

* LOAD 3
alterparam ns_ead = 0.73698
alterparam ns_eao = 0.44608
alterparam ns_eat = 1.34995
alterparam ns_ea_drv = 1.2114
alterparam ns_fb = 0.60199
alterparam ns_ibias = 0.77541
alterparam ns_nbf = 0.82189
alterparam ns_nbias = 0.82189
alterparam ns_nsf = 0.79337
alterparam ns_pb0 = 0.80564
alterparam ns_pbias = 0.85265
alterparam ns_sns2 = 0.79338
alterparam ns_va1 = 0.66176
alterparam ns_va1r = 0.63973
alterparam ns_va2 = 0.82359
alterparam ns_vb1 = 1.46842
alterparam ns_vb2 = 1.418
alterparam ns_vbd = 1.30573
alterparam ns_vbf = 1.30573
alterparam ns_vbuf = 1.74202
alterparam ns_vg = 0.83127
alterparam ns_vg_drv = 0.83127
alterparam ns_vls = 1.5133
alterparam ns_vmir = 1.2114
alterparam ns_vout = 1.20398
alterparam ns_vr = 0.63025
alterparam ns_vrr = 0.63051
alterparam ns_vrt = 1.64579
alterparam ns_vset = 0.62474
alterparam ns_x = 0.85114
alterparam ns_x_drv = 0.85114
alterparam ns_yr = 0.59663
destroy all
reset
alter iload dc = 0.000707107
alter @vprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_main[acmag] = 0
reset
alter iload dc = 0.000707107
alter @iprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_main[acmag] = 0
let vload_re = real(ac1.v(prb_main))
let vload_im = imag(ac1.v(prb_main))
let iload_re = real(i(vprb_main)) + 1
let iload_im = imag(i(vprb_main))
wrdata loop_main_3.txt vload_re vload_im iload_re iload_im
destroy all
reset
alter iload dc = 0.000707107
alter @vprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_essf[acmag] = 0
reset
alter iload dc = 0.000707107
alter @iprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_essf[acmag] = 0
let vload_re = real(ac1.v(prb_essf))
let vload_im = imag(ac1.v(prb_essf))
let iload_re = real(i(vprb_essf)) + 1
let iload_im = imag(i(vprb_essf))
wrdata loop_essf_3.txt vload_re vload_im iload_re iload_im
destroy all
reset
alter iload dc = 0.000707107
alter @vprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_ea[acmag] = 0
reset
alter iload dc = 0.000707107
alter @iprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_ea[acmag] = 0
let vload_re = real(ac1.v(prb_ea))
let vload_im = imag(ac1.v(prb_ea))
let iload_re = real(i(vprb_ea)) + 1
let iload_im = imag(i(vprb_ea))
wrdata loop_ea_3.txt vload_re vload_im iload_re iload_im

* LOAD 4
alterparam ns_ead = 0.73701
alterparam ns_eao = 0.43773
alterparam ns_eat = 1.34998
alterparam ns_ea_drv = 1.20995
alterparam ns_fb = 0.60206
alterparam ns_ibias = 0.77541
alterparam ns_nbf = 0.88966
alterparam ns_nbias = 0.88966
alterparam ns_nsf = 0.86954
alterparam ns_pb0 = 0.80563
alterparam ns_pbias = 0.92156
alterparam ns_sns2 = 0.86954
alterparam ns_va1 = 0.68544
alterparam ns_va1r = 0.66748
alterparam ns_va2 = 0.96362
alterparam ns_vb1 = 1.53606
alterparam ns_vb2 = 1.4793
alterparam ns_vbd = 1.30751
alterparam ns_vbf = 1.30751
alterparam ns_vbuf = 1.88965
alterparam ns_vg = 0.93463
alterparam ns_vg_drv = 0.93463
alterparam ns_vls = 1.66059
alterparam ns_vmir = 1.20995
alterparam ns_vout = 1.20412
alterparam ns_vr = 0.67086
alterparam ns_vrr = 0.67107
alterparam ns_vrt = 1.70994
alterparam ns_vset = 0.59535
alterparam ns_x = 0.92082
alterparam ns_x_drv = 0.92082
alterparam ns_yr = 0.61885
destroy all
reset
alter iload dc = 0.00135721
alter @vprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_main[acmag] = 0
reset
alter iload dc = 0.00135721
alter @iprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_main[acmag] = 0
let vload_re = real(ac1.v(prb_main))
let vload_im = imag(ac1.v(prb_main))
let iload_re = real(i(vprb_main)) + 1
let iload_im = imag(i(vprb_main))
wrdata loop_main_4.txt vload_re vload_im iload_re iload_im
destroy all
reset
alter iload dc = 0.00135721
alter @vprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_essf[acmag] = 0
reset
alter iload dc = 0.00135721
alter @iprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_essf[acmag] = 0
let vload_re = real(ac1.v(prb_essf))
let vload_im = imag(ac1.v(prb_essf))
let iload_re = real(i(vprb_essf)) + 1
let iload_im = imag(i(vprb_essf))
wrdata loop_essf_4.txt vload_re vload_im iload_re iload_im
destroy all
reset
alter iload dc = 0.00135721
alter @vprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_ea[acmag] = 0
reset
alter iload dc = 0.00135721
alter @iprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_ea[acmag] = 0
let vload_re = real(ac1.v(prb_ea))
let vload_im = imag(ac1.v(prb_ea))
let iload_re = real(i(vprb_ea)) + 1
let iload_im = imag(i(vprb_ea))
wrdata loop_ea_4.txt vload_re vload_im iload_re iload_im

* LOAD 5
alterparam ns_ead = 0.73707
alterparam ns_eao = 0.4251
alterparam ns_eat = 1.35003
alterparam ns_ea_drv = 1.20835
alterparam ns_fb = 0.60217
alterparam ns_ibias = 0.77541
alterparam ns_nbf = 0.98325
alterparam ns_nbias = 0.98326
alterparam ns_nsf = 0.96913
alterparam ns_pb0 = 0.80563
alterparam ns_pbias = 1.01773
alterparam ns_sns2 = 0.96913
alterparam ns_va1 = 0.71566
alterparam ns_va1r = 0.70349
alterparam ns_va2 = 1.15183
alterparam ns_vb1 = 1.62544
alterparam ns_vb2 = 1.55916
alterparam ns_vbd = 1.30942
alterparam ns_vbf = 1.30942
alterparam ns_vbuf = 2.08744
alterparam ns_vg = 1.07316
alterparam ns_vg_drv = 1.07316
alterparam ns_vls = 1.85794
alterparam ns_vmir = 1.20835
alterparam ns_vout = 1.20434
alterparam ns_vr = 0.721
alterparam ns_vrr = 0.72115
alterparam ns_vrt = 1.78993
alterparam ns_vset = 0.55859
alterparam ns_x = 1.01879
alterparam ns_x_drv = 1.01879
alterparam ns_yr = 0.64655
destroy all
reset
alter iload dc = 0.002605
alter @vprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_main[acmag] = 0
reset
alter iload dc = 0.002605
alter @iprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_main[acmag] = 0
let vload_re = real(ac1.v(prb_main))
let vload_im = imag(ac1.v(prb_main))
let iload_re = real(i(vprb_main)) + 1
let iload_im = imag(i(vprb_main))
wrdata loop_main_5.txt vload_re vload_im iload_re iload_im
destroy all
reset
alter iload dc = 0.002605
alter @vprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_essf[acmag] = 0
reset
alter iload dc = 0.002605
alter @iprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_essf[acmag] = 0
let vload_re = real(ac1.v(prb_essf))
let vload_im = imag(ac1.v(prb_essf))
let iload_re = real(i(vprb_essf)) + 1
let iload_im = imag(i(vprb_essf))
wrdata loop_essf_5.txt vload_re vload_im iload_re iload_im
destroy all
reset
alter iload dc = 0.002605
alter @vprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_ea[acmag] = 0
reset
alter iload dc = 0.002605
alter @iprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_ea[acmag] = 0
let vload_re = real(ac1.v(prb_ea))
let vload_im = imag(ac1.v(prb_ea))
let iload_re = real(i(vprb_ea)) + 1
let iload_im = imag(i(vprb_ea))
wrdata loop_ea_5.txt vload_re vload_im iload_re iload_im

* LOAD 6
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
destroy all
reset
alter iload dc = 0.005
alter @vprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_main[acmag] = 0
reset
alter iload dc = 0.005
alter @iprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_main[acmag] = 0
let vload_re = real(ac1.v(prb_main))
let vload_im = imag(ac1.v(prb_main))
let iload_re = real(i(vprb_main)) + 1
let iload_im = imag(i(vprb_main))
wrdata loop_main_6.txt vload_re vload_im iload_re iload_im
destroy all
reset
alter iload dc = 0.005
alter @vprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_essf[acmag] = 0
reset
alter iload dc = 0.005
alter @iprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_essf[acmag] = 0
let vload_re = real(ac1.v(prb_essf))
let vload_im = imag(ac1.v(prb_essf))
let iload_re = real(i(vprb_essf)) + 1
let iload_im = imag(i(vprb_essf))
wrdata loop_essf_6.txt vload_re vload_im iload_re iload_im
destroy all
reset
alter iload dc = 0.005
alter @vprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_ea[acmag] = 0
reset
alter iload dc = 0.005
alter @iprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_ea[acmag] = 0
let vload_re = real(ac1.v(prb_ea))
let vload_im = imag(ac1.v(prb_ea))
let iload_re = real(i(vprb_ea)) + 1
let iload_im = imag(i(vprb_ea))
wrdata loop_ea_6.txt vload_re vload_im iload_re iload_im
.endc
.end
