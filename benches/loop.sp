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
.nodeset v(vout)=1.2 v(vmir)=1.2 v(ea_drv)=1.2 v(xdut.fb)=0.6 v(vg)={vdd-0.8} v(vg_drv)={vdd-0.8} v(xdut.va2)={vdd-0.5} v(xdut.vbuf)={vdd-1.4} v(xdut.vls)={vdd-1.2} v(xdut.vset)=0.6 v(xdut.va1)=0.65

.control
* each loop's sweep starts a decade below its lowest predicted pole
set wr_singlescale
set wr_vecnames

* LOAD 0
alter iload dc = 0.0001
destroy all
alter @vprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_main[acmag] = 0
alter @iprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_main[acmag] = 0
let vload_re = real(ac1.v(prb_main))
let vload_im = imag(ac1.v(prb_main))
let iload_re = real(i(vprb_main)) + 1
let iload_im = imag(i(vprb_main))
wrdata loop_main_0.txt vload_re vload_im iload_re iload_im
destroy all
alter @vprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_essf[acmag] = 0
alter @iprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_essf[acmag] = 0
let vload_re = real(ac1.v(prb_essf))
let vload_im = imag(ac1.v(prb_essf))
let iload_re = real(i(vprb_essf)) + 1
let iload_im = imag(i(vprb_essf))
wrdata loop_essf_0.txt vload_re vload_im iload_re iload_im
destroy all
alter @vprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_ea[acmag] = 0
alter @iprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_ea[acmag] = 0
let vload_re = real(ac1.v(prb_ea))
let vload_im = imag(ac1.v(prb_ea))
let iload_re = real(i(vprb_ea)) + 1
let iload_im = imag(i(vprb_ea))
wrdata loop_ea_0.txt vload_re vload_im iload_re iload_im

* LOAD 1
alter iload dc = 0.000191938
destroy all
alter @vprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_main[acmag] = 0
alter @iprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_main[acmag] = 0
let vload_re = real(ac1.v(prb_main))
let vload_im = imag(ac1.v(prb_main))
let iload_re = real(i(vprb_main)) + 1
let iload_im = imag(i(vprb_main))
wrdata loop_main_1.txt vload_re vload_im iload_re iload_im
destroy all
alter @vprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_essf[acmag] = 0
alter @iprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_essf[acmag] = 0
let vload_re = real(ac1.v(prb_essf))
let vload_im = imag(ac1.v(prb_essf))
let iload_re = real(i(vprb_essf)) + 1
let iload_im = imag(i(vprb_essf))
wrdata loop_essf_1.txt vload_re vload_im iload_re iload_im
destroy all
alter @vprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_ea[acmag] = 0
alter @iprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_ea[acmag] = 0
let vload_re = real(ac1.v(prb_ea))
let vload_im = imag(ac1.v(prb_ea))
let iload_re = real(i(vprb_ea)) + 1
let iload_im = imag(i(vprb_ea))
wrdata loop_ea_1.txt vload_re vload_im iload_re iload_im

* LOAD 2
alter iload dc = 0.000368403
destroy all
alter @vprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_main[acmag] = 0
alter @iprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_main[acmag] = 0
let vload_re = real(ac1.v(prb_main))
let vload_im = imag(ac1.v(prb_main))
let iload_re = real(i(vprb_main)) + 1
let iload_im = imag(i(vprb_main))
wrdata loop_main_2.txt vload_re vload_im iload_re iload_im
destroy all
alter @vprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_essf[acmag] = 0
alter @iprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_essf[acmag] = 0
let vload_re = real(ac1.v(prb_essf))
let vload_im = imag(ac1.v(prb_essf))
let iload_re = real(i(vprb_essf)) + 1
let iload_im = imag(i(vprb_essf))
wrdata loop_essf_2.txt vload_re vload_im iload_re iload_im
destroy all
alter @vprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_ea[acmag] = 0
alter @iprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_ea[acmag] = 0
let vload_re = real(ac1.v(prb_ea))
let vload_im = imag(ac1.v(prb_ea))
let iload_re = real(i(vprb_ea)) + 1
let iload_im = imag(i(vprb_ea))
wrdata loop_ea_2.txt vload_re vload_im iload_re iload_im

* LOAD 3
alter iload dc = 0.000707107
destroy all
alter @vprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_main[acmag] = 0
alter @iprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_main[acmag] = 0
let vload_re = real(ac1.v(prb_main))
let vload_im = imag(ac1.v(prb_main))
let iload_re = real(i(vprb_main)) + 1
let iload_im = imag(i(vprb_main))
wrdata loop_main_3.txt vload_re vload_im iload_re iload_im
destroy all
alter @vprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_essf[acmag] = 0
alter @iprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_essf[acmag] = 0
let vload_re = real(ac1.v(prb_essf))
let vload_im = imag(ac1.v(prb_essf))
let iload_re = real(i(vprb_essf)) + 1
let iload_im = imag(i(vprb_essf))
wrdata loop_essf_3.txt vload_re vload_im iload_re iload_im
destroy all
alter @vprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_ea[acmag] = 0
alter @iprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_ea[acmag] = 0
let vload_re = real(ac1.v(prb_ea))
let vload_im = imag(ac1.v(prb_ea))
let iload_re = real(i(vprb_ea)) + 1
let iload_im = imag(i(vprb_ea))
wrdata loop_ea_3.txt vload_re vload_im iload_re iload_im

* LOAD 4
alter iload dc = 0.00135721
destroy all
alter @vprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_main[acmag] = 0
alter @iprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_main[acmag] = 0
let vload_re = real(ac1.v(prb_main))
let vload_im = imag(ac1.v(prb_main))
let iload_re = real(i(vprb_main)) + 1
let iload_im = imag(i(vprb_main))
wrdata loop_main_4.txt vload_re vload_im iload_re iload_im
destroy all
alter @vprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_essf[acmag] = 0
alter @iprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_essf[acmag] = 0
let vload_re = real(ac1.v(prb_essf))
let vload_im = imag(ac1.v(prb_essf))
let iload_re = real(i(vprb_essf)) + 1
let iload_im = imag(i(vprb_essf))
wrdata loop_essf_4.txt vload_re vload_im iload_re iload_im
destroy all
alter @vprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_ea[acmag] = 0
alter @iprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_ea[acmag] = 0
let vload_re = real(ac1.v(prb_ea))
let vload_im = imag(ac1.v(prb_ea))
let iload_re = real(i(vprb_ea)) + 1
let iload_im = imag(i(vprb_ea))
wrdata loop_ea_4.txt vload_re vload_im iload_re iload_im

* LOAD 5
alter iload dc = 0.002605
destroy all
alter @vprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_main[acmag] = 0
alter @iprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_main[acmag] = 0
let vload_re = real(ac1.v(prb_main))
let vload_im = imag(ac1.v(prb_main))
let iload_re = real(i(vprb_main)) + 1
let iload_im = imag(i(vprb_main))
wrdata loop_main_5.txt vload_re vload_im iload_re iload_im
destroy all
alter @vprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_essf[acmag] = 0
alter @iprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_essf[acmag] = 0
let vload_re = real(ac1.v(prb_essf))
let vload_im = imag(ac1.v(prb_essf))
let iload_re = real(i(vprb_essf)) + 1
let iload_im = imag(i(vprb_essf))
wrdata loop_essf_5.txt vload_re vload_im iload_re iload_im
destroy all
alter @vprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_ea[acmag] = 0
alter @iprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_ea[acmag] = 0
let vload_re = real(ac1.v(prb_ea))
let vload_im = imag(ac1.v(prb_ea))
let iload_re = real(i(vprb_ea)) + 1
let iload_im = imag(i(vprb_ea))
wrdata loop_ea_5.txt vload_re vload_im iload_re iload_im

* LOAD 6
alter iload dc = 0.005
destroy all
alter @vprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_main[acmag] = 0
alter @iprb_main[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_main[acmag] = 0
let vload_re = real(ac1.v(prb_main))
let vload_im = imag(ac1.v(prb_main))
let iload_re = real(i(vprb_main)) + 1
let iload_im = imag(i(vprb_main))
wrdata loop_main_6.txt vload_re vload_im iload_re iload_im
destroy all
alter @vprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_essf[acmag] = 0
alter @iprb_essf[acmag] = 1
ac dec 10 100 1e+10
alter @iprb_essf[acmag] = 0
let vload_re = real(ac1.v(prb_essf))
let vload_im = imag(ac1.v(prb_essf))
let iload_re = real(i(vprb_essf)) + 1
let iload_im = imag(i(vprb_essf))
wrdata loop_essf_6.txt vload_re vload_im iload_re iload_im
destroy all
alter @vprb_ea[acmag] = 1
ac dec 10 100 1e+10
alter @vprb_ea[acmag] = 0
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
