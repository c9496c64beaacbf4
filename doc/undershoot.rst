Undershoot study
================

The row undershoot asks that VOUT drops by at most 60 mV below its value at each edge of a 0.1 to 5 to 0.1 mA cycle with 100 ns edges, at the five corners and in 40 mismatch samples, with CL exactly the chip's 100 pF. These notes size up what that asks of the regulator, record the design as sized against it, and give each attempt to close the gap with the run that measured it.

What the edge asks
------------------

We use the letter's response time, T_R = C·ΔVOUT/IMAX ("A 312 ps response-time LDO with enhanced super source follower in 28 nm CMOS", section "Simulation results", equation (3)). With CL alone, 60 mV at 5 mA is T_R = 1.2 ns. The letter reaches 312 ps with a loop crossing at 1.28 GHz in 28 nm CMOS.

- **Charge.** With no response at all, the 4.9 mA ramp of 100 ns takes 245 pC from CL, 2.45 V. The loop has to supply nearly all of it during the edge.
- **Plateau.** VG has to fall by the change of VSG of MP between the two loads, 0.62 V at tt and 0.70 V at ss_hot (sizing/ldo.json, operating points). Until the slow parts of the loop catch up, VOUT stays low by ΔVSG/A, where A is the gain from VOUT to VG over the time of the edge. 60 mV needs A of 10.3 at tt and 11.6 at ss_hot.
- **Crossover.** The main loop crosses at A·gmP/(2π·CL). At 0.1 mA gmP is 1.48 mS at tt, so A = 10.3 puts the crossover near 24 MHz at the light load, and with the edge's 100 ns the dynamic part of the drop comes on top of the plateau.
- **VA2's pole.** A = gm1·RA2 above the lag, and VA2 carries about 55 fF besides CA2 (the nodal model's capacitance matrix at tt, both load ends). Its pole, gm1/(2π·A·C_VA2), has to stay about three times above the crossover, so A² ≤ gm1·CL/(3·gmP·C_VA2). The sizing puts gm1/gmP at 0.10 at both load ends, which allows A of at most 7.8 and a plateau of at least 79 mV at tt. Raising gm1/gmP to the 0.18 that A = 10.3 needs means about 5 µA more in M1 at the light load, and more again at ss_hot, against the 12 µA that the worst sample of the row iq left in the design as sized (138 of 150 µA).

These are estimates from the sizing report, not simulations. They say that the 60 mV row sits at or beyond what this topology reaches with the hv devices within the quiescent-current row, before any slewing is counted.

The design as sized
-------------------

The load_step testbench on the schematic of commit 76685d2 (``signoff sim signoff/ldo.toml load_step --schematic --samples 0``) gives an undershoot of 1809 mV at tt, 1847 mV at ss_hot and 1787 mV at ff_cold, so VOUT falls below 0 V on the rising edge. The overshoot is 1946, 1771 and 2147 mV and VMIR moves by up to 810 mV at tt. Two mechanisms are at work.

- **Slewing at VA2.** When VOUT falls, M1 turns off and at most I1 (6.3 µA at tt and 0.1 mA) is left to pull VA2 down. VA2 carries CA2 (16 pF) to VR, whose diode MRD holds VR when it falls, so VA2 slews at about 0.4 mV/ns. VG has moved by 50 mV when VOUT has already lost 1.2 V, 70 ns into the edge. The adaptive bias adds current only as fast as MP's own current rises, which is the same slow path.
- **A limit cycle.** After the edge the regulator does not return to its operating point. VOUT swings between about 1.0 and 1.6 V and VG from rail to rail with a period near 130 ns, and it is still swinging at the next edge 10 µs later. VR rises to 4.15 V, above VIN, on each upward swing of VA2. MRD only sources current, so VR stays pumped up, MRD is off and VA2 has no load above the lag. The loop gain is then far above its small-signal value. A scratch run with an ideal clamp holding VR below 2.85 V (an ideal element, in a scratch netlist only) settled after the rising edge but not after the falling one.

Small steps settle. A 0.1 to 0.2 mA edge drops VOUT by 38 mV and a 2.5 to 5 mA edge by 80 mV, and both settle within the window (scratch runs of the same netlist). A 1 to 5 mA edge already ends in the limit cycle.

Attempts
--------

Each attempt is a change of omegapole/ldo/block.py that ``omegapole size`` and ``omegapole emit`` carry into sizing/ldo.json and netlist/ldo.spice. The figures come from the load_step testbench on the schematic. The worst corner of the first two rows is taken over tt, ss_hot and ff_cold only, and that of the last two over all five corners.

=========== ============================================== ============= ================= ================= ==========
attempt     change                                         commit        undershoot, tt    worst corner      iq, tt
=========== ============================================== ============= ================= ================= ==========
as sized    (none)                                         76685d2       1809 mV           1847 mV (ss_hot)  123 µA
1           VR clamp pair and CC of 8 pF                   76eecc7       1810 mV           1850 mV (ss_hot)  127 µA
2           VG boost (MB)                                  bb53159       315 mV            361 mV (ff_hot)   129 µA
3           MP of 400 µm, MRD of 8 fingers, MNRD 4 units   8df14ce       339 mV            388 mV (ff_hot)   117 µA
=========== ============================================== ============= ================= ================= ==========

**Attempt 1: end the limit cycle.** A pair of NMOS (MCA, MCB) with its tail MCT on NSF compares VR with VRR, the rest level of VR from a replica of MRD (MRDR, MNRDR). Above VRR, MCA pulls VR back down, and it never takes more than the tail, so VR can still follow VA2 up when MP has to turn off. On the falling edge the EA also wound VMIR up and down (VMIR from 0.75 to 2.08 V at tt) and kept a slower cycle going, so CC went from 3 to 8 pF. Neither change alone ended both cycles in the scratch runs of 22 load steps (0.1 to 5 and 0.1 to 1 mA at every corner, mid-range steps at three corners). With both, VOUT is within 5 mV of its final value before each edge at every corner. The undershoot did not move, because VOUT still falls below 0 V before VA2 has slewed. The overshoot fell from 1946 to 1454 mV at tt. The phase margins rose (pm_ea from about 72 to 87°) and ugf_heavy_model came within its 30 %. The quiescent current rose by 3.5 µA. Figures from ``signoff sim signoff/ldo.toml load_step --schematic --samples 0`` on commit 76eecc7.

**Attempt 2: a boost of VG.** MB, an NMOS of 64 fingers of 5/1 µm from VG to VOUT, has its gate on VBF, a reference one VGS above VMIR from the single-finger diode MBR, filtered by RB and CB (200 kΩ, 5 pF, 1 µs). At rest MB carries 2.5 µA. When VOUT falls faster than VBF can follow, MB's VGS grows by the drop and its current by a factor e for every 35 mV or so, and it pulls VG down directly, so MP turns on without waiting for VA2. The boost holds as long as VOUT stays low, which a capacitive boost would not. MBR stands on VMIR because a reference on VOUT follows the release overshoot up, and MB then held VOUT at 1.4 to 1.6 V after the release in a scratch run. MB's rest current is taken from the E-SSF, whose M5 kept only 52 mV above VDSsat at ff_cold and 0.1 mA, and the sizer refused the block at 44 to 49 mV. MPBC therefore returns one PB0 unit (5.7 µA) to VG. The undershoot fell to 289 to 341 mV over the 40 samples at tt and 287 to 361 mV over the corners (``signoff run signoff/ldo.toml --only spec`` on commit bb53159). In the scratch runs the drop after the release, when VOUT comes back from its overshoot, is the larger one (about 340 mV against 230 mV on the rising edge at ss_hot). The model's estimate, 444 mV at tt, lies within a factor of 2 of the testbench's 315 mV (tests/test_undershoot_estimate.py).

**Attempt 3: a larger pass device.** MP of 400 µm in 200 fingers lowers ΔVSG, but the sense finger is then 1:200, so every adaptive current falls by 0.63 times at the same load. The gain above the lag left its band at both ends until MRD went to 8 fingers and its sink to 4 units. The undershoot rose to 339 mV at tt and 388 mV at ff_hot, pm_heavy fell to 58.5° at ff_cold, and the quiescent current fell to 117 µA (``signoff sim signoff/ldo.toml load_step --schematic --samples 0`` and the same for loop, on commit 8df14ce). Commit 8931ada returns to 250 µm.

Where this leaves the row
-------------------------

The row stays on signoff/pending with its best figure, 361 mV at ff_hot and 341 mV in the samples at tt, from attempt 2. The estimates above put 60 mV beyond this topology with the hv devices inside the quiescent-current row, and the attempts agree. The boost's threshold is set by its rest current, which the E-SSF's headroom at the light load bounds, and the release overshoot (1.0 to 1.75 V over the corners) sets up the larger of the two drops. The next levers are a boost on the release side that pulls VG up while VOUT is high, and room for a larger rest current in MB.

Two weaknesses of attempt 2 are open. MPBB feeds MBR with 22 nA, so CB needs about 450 µs after power-up to reach its level, and the boost is off for that time. The start-up testbench still rings near the end of the VIN ramp with VR pumped above VIN, while NSF and with it the clamp tail are still low, and ngspice stops in 4 of the 40 samples at tt.
