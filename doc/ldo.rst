Regulator design notes
======================

Design
------

The regulator is a cascode flipped-voltage follower (FVF) whose pass device MP is driven through two buffers, an NMOS source follower (M3) and an enhanced super source follower (E-SSF). CL (100 pF of cap_cmim) sits on VOUT, so the output pole is the dominant pole at every load. It moves from 133 kHz at 0.1 mA to 6.6 MHz at 5 mA, and every internal pole has to stay well above the crossover across that range. The signal path and the device names follow the letter "A 312 ps response-time LDO with enhanced super source follower in 28 nm CMOS", section "Circuit implementation". Every transistor is an sg13_hv device, because the block runs from VIN of 3.0 to 3.6 V and delivers 1.2 V at 0.1 to 5 mA.

M1 takes VOUT on its source and M2 folds its current into VA2. M3 shifts VA2 down to VBUF while adding little load to VA2, and the E-SSF drives VG with a low output resistance. We leave the letter in four places, as set out in "omegapole architecture", section "Where we leave the letter":

- The divider R1, R2 taps VOUT and the error amplifier (EA) holds VMIR. The EA closes a slow outer loop around the FVF loop and sets VOUT to VREF(1 + R1/R2) within its offset.
- M1R is a diode below VMIR with the same adaptive share and current density as M1, and C1 sits on VMIR. VSET then follows the current at the diode's speed.
- The gates of M2 (VB1) and M5 (VB2) are biased from their own replica stacks.
- RA2 from VIN loads VA2. It sets the gain A from VOUT to VG and the VA2 pole, and makes VG follow VIN at low frequency, which helps the PSR.

Cells
-----

================== ============================================================
cell               contents
================== ============================================================
ldo                the whole block
ldo_essf_adaptive  the E-SSF that drives VG, biased from the adaptive unit
ldo_pass           MP, MPS and MPS2 (the n-well guard ring comes with the layout)
ldo_cap            the MIM array of CL
ldo_essf           the E-SSF of the letter's equation (2), at light-load bias
ldo_ssf            the plain SSF, drawn only for the buffer comparison
================== ============================================================

The two buffer cells share their ports, except VB and the X pair. The X and Y sources must look like ideal current sources, because the letter's equations (1) and (2) assume them. Both cells therefore use cascoded sources, with their cascode gates biased by local branches from PB and NB.

============ ========= ====================================================
port         direction function
============ ========= ====================================================
VIN          supply    3.0 to 3.6 V
VSS          ground    0 V
IN           input     gate of M4 (VBUF in ldo)
OUT          output    source of M4, drain of M6 (drives VG in ldo)
PB           bias      gate of the PMOS sources
NB           bias      gate of the NMOS sinks
VB           bias      gate of M5 (VB2 in ldo), ldo_essf only
X_DRV        probe     drains of M5 and the X source, ldo_essf only
X            probe     gate of M6, ldo_essf only
============ ========= ====================================================

============ ============ =================================================
device       kind         role in ldo_essf
============ ============ =================================================
M4           sg13_hv_pmos follower from IN to OUT, drain on Y, n-well on OUT
M5           sg13_hv_nmos common gate from Y to X, gate on VB
M6           sg13_hv_nmos shunt from OUT to VSS, gate on X
X source     sg13_hv_pmos cascoded source from VIN into X
Y sink       sg13_hv_nmos cascoded sink from Y to VSS
top source   sg13_hv_pmos source from VIN into OUT
============ ============ =================================================

The plain SSF keeps M4, M6 and the top source, and M4's drain is X with a cascoded NMOS sink. M4 has its n-well on its own source, so body effect stays out of both equations. The output resistance is predicted as :math:`1/(g_{m4} g_{m6} r_{o4})` for the SSF and :math:`1/(g_{m4} g_{m6} r_{o4} g_{m5} r_{o5})` for the E-SSF, with ro4 and ro5 taken as 1/gds at the operating point. The full expression is printed beside them. The essf and ssf testbenches run each buffer on its own bias, loaded by an sg13_hv_pmos gate of MP's size, and compare the .ac output impedance with the prediction (rows rout_essf and rout_ssf).

Buffers as sized
----------------

``omegapole size`` sizes both buffers at tt from the gm/ID tables and checks every corner with a DC solution of the bench on the same tables. A sizing in which any device has less than 50 mV between VDS and VDSsat is refused. The bench holds the light-load bias of the budget (IBIAS of 5 µA into each reference diode, 40 µA in the E-SSF with its cascode-bias branches), VIN − IN = 1.5 V and VB = 1.65 V. Mirrors use 1 µm devices at gm/ID 10, the cascodes 1 µm at gm/ID 12, M4 0.4 µm at gm/ID 12 and M6 3 µm at gm/ID 4, which sets X near 1.1 V and leaves room for the Y cascode under M5.

The output resistance below comes from the signoff run on the extracted cells of 2026-12-24 on commit 0271b62 (signoff 1.6c, ``signoff run signoff/ldo.toml``), the run of "Results after extraction". The predictions are those in sizing/ldo_essf.json and sizing/ldo_ssf.json.

======== ============ ============ ========== ========= ============ ============ ========== =========
corner   E-SSF eq (2) E-SSF full   E-SSF .ac  error     SSF eq (1)   SSF full     SSF .ac    error
======== ============ ============ ========== ========= ============ ============ ========== =========
tt       2.60 Ω       2.33 Ω       2.41 Ω     7.7 %     165.3 Ω      168.1 Ω      171.3 Ω    3.5 %
ss_cold  2.12 Ω       1.94 Ω       2.01 Ω     5.5 %     164.6 Ω      167.2 Ω      170.1 Ω    3.2 %
ss_hot   2.83 Ω       2.58 Ω       2.67 Ω     6.0 %     207.1 Ω      210.0 Ω      214.5 Ω    3.5 %
ff_cold  2.96 Ω       2.63 Ω       2.71 Ω     8.9 %     147.1 Ω      149.8 Ω      152.5 Ω    3.6 %
ff_hot   5.09 Ω       4.43 Ω       4.46 Ω     13.9 %    180.8 Ω      184.1 Ω      188.0 Ω    3.8 %
======== ============ ============ ========== ========= ============ ============ ========== =========

Equation (2) reads high because it leaves out two terms that pull in opposite directions. The body effect of M5, whose source sits at Y (0.68 to 0.80 V), raises the gain of M5 from gm5·ro5 to (gm5 + gmb5)·ro5 and lowers the output resistance by 17 to 19 %. On its own it would put equation (2) at 2.12 Ω at tt, 12 % below the .ac figure. The cascoded sources are not ideal, which raises the output resistance by 10 to 15 % again. At tt the Y sink has 18 MΩ and the X source 2.2 GΩ, which Y sees divided by (gm5 + gmb5)·ro5 (74) as 30 MΩ. The resistance at Y is then 1.21 MΩ instead of ro4 (1.36 MΩ). We tested this on the full expression by making one term ideal at a time. At tt an ideal Y sink lowers it from 2.33 to 2.18 Ω, an ideal X source to 2.24 Ω and both to 2.08 Ω, while gds6 and the gds of the top source change it by less than 0.01 %. Equation (2) with gm5 + gmb5, and with ro4 replaced by the resistance at Y, lands within 3.0 % of the full expression at every corner. The full expression lies within 3.7 % of the .ac figures. The E-SSF lowers the output resistance by gm5·ro5, which the tables put at 60 at tt.

**Full-load bias.** The essf and ssf testbenches make a second run in which both references are raised by the rise of the regulator's adaptive unit from 0.1 to 5 mA at tt (15.8 times, from sizing/ldo.json), with VB and the input held. Each run also prints the magnitude of the output impedance at the main loop's crossover, at the light-load bias for 0.1 mA and at the full-load bias for 5 mA. The crossovers are the output-pole-dominant figures of sizing/ldo.json at tt (3.41 and 25.2 MHz). benches/rout_err.py compares each figure with the table model under stretch rows of our own (rout_essf_heavy, rout_ssf_heavy, zout_essf_fc_light and zout_essf_fc_heavy, at most 30 %). The figures below come from the same signoff run as the table above.

======== ============ ============ ========== ============ ============ ==========
corner   E-SSF eq (2) E-SSF full   E-SSF .ac  SSF eq (1)   SSF full     SSF .ac
======== ============ ============ ========== ============ ============ ==========
tt       0.42 Ω       564 Ω        631 Ω      399 Ω        347 Ω        402 Ω
ss_cold  0.43 Ω       834 Ω        848 Ω      507 Ω        391 Ω        432 Ω
ss_hot   0.67 Ω       1026 Ω       1019 Ω     2121 Ω       948 Ω        1006 Ω
ff_cold  0.36 Ω       31.3 Ω       33.9 Ω     94.9 Ω       93.3 Ω       100.3 Ω
ff_hot   0.47 Ω       479 Ω        572 Ω      434 Ω        392 Ω        465 Ω
======== ============ ============ ========== ============ ============ ==========

ldo_essf does not survive the full-load bias. MYC lies 0.82 to 1.08 V below saturation at every corner (sizing/ldo_essf.json, saturation_full_load), so the E-SSF loses its loop gain and its output resistance rises from 2.4 Ω to 631 Ω at tt. Equation (2) assumes every device in saturation and reads 0.42 Ω, so rout_essf_heavy misses by 99 % at every corner. The full expression of the table model, which takes the devices where they are, stays within 17 % of the .ac figure. In the plain SSF, MT goes 11 to 210 mV into triode at four corners and keeps 39 mV at ff_cold. Equation (1) then reads 111 % high at ss_hot, where rout_ssf_heavy misses, and within 17.4 % at the other corners. These runs are the measured form of the reason for ldo_essf_adaptive, whose currents and cascode gates follow the unit.

============================= ========= ========= ========= ========= =========
ldo_essf, impedance           tt        ss_cold   ss_hot    ff_cold   ff_hot
============================= ========= ========= ========= ========= =========
light bias, .ac               200 Ω     189 Ω     261 Ω     173 Ω     241 Ω
light bias, model             208 Ω     199 Ω     274 Ω     180 Ω     250 Ω
full-load bias, .ac           764 Ω     869 Ω     1015 Ω    348 Ω     821 Ω
full-load bias, model         704 Ω     855 Ω     1020 Ω    306 Ω     737 Ω
============================= ========= ========= ========= ========= =========

The table model follows the .ac magnitude within 5.4 % at the light-load crossover and 12.2 % at the full-load one. At the crossover the E-SSF is far from its 2.4 Ω, because its own loop has crossed near 40 kHz. For the regulator's own buffer the nodal model of sizing/ldo.json gives 438 Ω at 2.66 MHz and 188 Ω at 24.0 MHz at tt (zout_essf_at_ugf_ohm), with the wiring of the extracted block. No testbench measures that buffer's impedance inside the block yet.

Device figures from the tables
------------------------------

The gm/ID tables give lower speed than the budget of "omegapole architecture", section "Budgets", because PSP's intrinsic Cgg leaves out the overlap capacitances, which the tables include. At gm/ID 12, VDS 1 V and tt 27 °C (``omegapole tables`` of 2026-12-24):

============================ ================= =================
quantity                     hv PMOS L=0.4 µm  hv NMOS L=0.45 µm
============================ ================= =================
ID/W                         0.72 µA/µm        3.07 µA/µm
fT (gm/2πCgg)                1.0 GHz           3.3 GHz
Cgg per µm of width          1.37 fF           1.77 fF
gm/gds                       139               43
============================ ================= =================

The internal poles of the regulator and the undershoot study must be sized on these values, which leave less room than the budget's 1.4 GHz for the hv PMOS.

Ports of ldo
------------

============ ========= ====================================================
port         direction function
============ ========= ====================================================
VIN          supply    3.0 to 3.6 V, 3.3 V typical
VSS          ground    0 V
VOUT         output    1.2 V, 0.1 to 5 mA
VREF         input     0.6 V, high impedance
IBIAS        input     5 µA into an NMOS diode
VG_DRV       probe     E-SSF output, driving side of the main-loop break
VG           probe     gates of MP and MPS
X_DRV        probe     drain of M5 and the X source
X            probe     gate of M6
EA_DRV       probe     EA output
VMIR         probe     C1, source of M1R and the VMIR feed
============ ========= ====================================================

The last six ports form the three probe-break pairs, which are joined everywhere except in the loop testbench.

Loops
-----

Each loop is probed with Tian's method (a voltage and a current injection, two AC runs), because every break sits between a finite source impedance and a capacitive load.

=========== ================================================ ==============
loop        path                                             break
=========== ================================================ ==============
main (FVF)  VOUT, M1, VA1, M2, VA2, M3, VBUF, E-SSF, VG, MP  VG_DRV / VG
E-SSF       VG, M4, Y, M5, X, M6, VG                         X_DRV / X
outer (EA)  VOUT, divider, EA, VMIR, M1R, VSET, FVF, VOUT    EA_DRV / VMIR
=========== ================================================ ==============

The main-loop break lies ahead of both MP and MPS, so the sense path is part of the loop seen by the probe. Above the output pole the main loop gain is A(f)·gmP/(2π f CL). The internal poles (VA1, VA2, VBUF, Y, the X and VG pair and the sense mirror) add their phase at the crossover, so the sizing works on the summed phase from the nodal model and never on a pole-spacing rule.

The loop testbench sweeps each loop from the decade at or below a tenth of its lowest pole, so that the phase at the first point is close to zero and the low-frequency gain is read on the flat part. The loop model sweeps from 1 mHz, takes the lowest pole of each loop as the frequency where \|T\| has fallen 3 dB below its value at 1 mHz, and writes the least over the load sweep into sizing/ldo.json (pole_lowest_hz). ``omegapole emit`` takes the least over the corners. As sized, every loop's lowest pole lies between 1.8 and 11 kHz, so all three sweeps start at 100 Hz, and loop_post.py prints the gain at that point for each loop and load (gain_lf_db). In tests/test_loop_post.py a one-pole loop of 88 dB with its pole at 0.1 Hz is accepted from 0.01 Hz with its 90° and 88 dB, and refused from 1 Hz, where its phase is already −84.3°. A pole-zero pair below the 3 dB point is not seen by this rule.

The regulator as sized
----------------------

``omegapole size`` writes the block into sizing/ldo.json and ``omegapole emit`` writes netlist/ldo.spice from it, with the subcircuits ldo_pass, ldo_cap, ldo_essf_adaptive and ldo. The sizes are the design choices of omegapole/ldo/block.py in units of the adaptive mirror (one NMOS unit of 3.25/1 µm and one PMOS unit of 11.25/1 µm, the reference devices of the buffer sizer). The sizer does not search them. It solves the operating point of the block with ngspice at the five corners and at the seven log-spaced loads of the loop testbench (0.1 to 5 mA with 0.707 mA in the middle), refuses the sizing when any device that is not a diode has less than 50 mV between VDS and VDSsat, and writes the operating points and the model's predictions for every corner beside the devices.

The currents below are the tt operating points of that solution at 0.1 and 5 mA.

============= ============ ================================================= ========= =========
instance      kind         role                                              0.1 mA    5 mA
============= ============ ================================================= ========= =========
xpass/MP      sg13_hv_pmos pass device, 250/0.4 µm in 125 fingers of 2 µm    109 µA    5.12 mA
xpass/MPS     sg13_hv_pmos sense device, one finger of MP, into NBIAS        916 nA    41 µA
xpass/MPS2    sg13_hv_pmos second sense finger, into the diode MNSN          923 nA    41 µA
MPI0          sg13_hv_pmos fixed part of the adaptive unit, from PB0         1.8 µA    1.8 µA
MNBIAS        sg13_hv_nmos diode of the adaptive unit (NBIAS)                2.7 µA    43 µA
MPBIAS        sg13_hv_pmos PMOS diode of the adaptive unit (PBIAS)           3.2 µA    45 µA
M1            sg13_hv_pmos common gate from VOUT to VA1, 180/0.4 µm          6.2 µA    117 µA
MN1           sg13_hv_nmos sink of I1 + I2, 6 units                          16 µA     251 µA
M2            sg13_hv_nmos folded cascode from VA2 to VA1, gate on VB1       9.7 µA    134 µA
MP2           sg13_hv_pmos source of I2 into VA2, 3 units                    9.7 µA    134 µA
MRD           sg13_hv_pmos diode load of VA2 (RA2), through CA2 (16 pF)      3.9 µA    139 µA
MNRD          sg13_hv_nmos sink of MRD, 3 units of filtered MPS2 current     3.6 µA    130 µA
MRDR, MNRDR   hv PMOS/NMOS replica of MRD's rest level VRR, one unit         1.2 µA    43 µA
MCA           sg13_hv_nmos VR clamp, diode from VR into the pair's tail      216 nA    8.6 µA
MCB           sg13_hv_nmos VR clamp, 8 fingers with the gate on VRR          2.0 µA    75 µA
MCT           sg13_hv_nmos VR clamp tail, two units on NSF                   2.2 µA    83 µA
MPBB          sg13_hv_pmos VG boost bias from PB0, 0.3/8 µm                  22 nA     22 nA
MBR           sg13_hv_nmos VG boost reference, diode onto VMIR, 5/1 µm       22 nA     22 nA
RB, CB        rppd, cmim   VG boost filter, 200 kΩ and 5 pF (1 µs)
MB            sg13_hv_nmos VG boost, 64 fingers of 5/1 µm from VG to VOUT    2.5 µA    1.5 µA
MPBC          sg13_hv_pmos one PB0 unit into VG, returns MB's rest current   5.7 µA    5.7 µA
M1R           sg13_hv_pmos diode replica of M1 below VMIR, a third of M1     2.7 µA    41 µA
MPF           sg13_hv_pmos feed of M1R's adaptive current into VMIR          3.3 µA    45 µA
M2R, MBS1     sg13_hv_nmos replica stack of VB1                              3.3 µA    45 µA
M3            sg13_hv_nmos source follower from VA2 to VBUF                  8.8 µA    127 µA
RLS, CLS      rppd, cmim   level shift of 0.23 V from VBUF up to VLS         5.8 µA    5.9 µA
xessf/M4      sg13_hv_pmos E-SSF follower from VLS to VG_DRV, 80/0.4 µm      20 µA     261 µA
xessf/M5      sg13_hv_nmos E-SSF common gate from Y to X, gate on VB2        6.4 µA    89 µA
xessf/M6      sg13_hv_nmos E-SSF shunt from VG_DRV to VSS, 12/1 µm           16 µA     190 µA
xessf/MT      sg13_hv_pmos E-SSF source into VG_DRV, 10 units                32 µA     448 µA
xessf/MYS     sg13_hv_nmos E-SSF Y sink, 8 units of 3.25/1.5 µm              26 µA     350 µA
M5R, MBS2     sg13_hv_nmos replica stack of VB2                              3.3 µA    45 µA
CX            cap_cmim     1.2 pF on X, the dominant pole of the E-SSF loop
MEA1, MEA2    sg13_hv_pmos EA input pair, 20/2 µm, tail MEAT                 2.3 µA    2.3 µA
MEAF          sg13_hv_pmos EA source follower onto EA_DRV, source MEAFT      6.5 µA    10 µA
CC, C1        cap_cmim     8 pF on the EA output node, 2 pF on VMIR
R1, R2        rppd         divider, 120 kΩ each                              5.0 µA    5.0 µA
xcap/CL0..12  cap_cmim     CL, 13 units of 7.69 pF (100 pF)
============= ============ ================================================= ========= =========

**Adaptive bias.** MPS is one finger of MP (1:125) and feeds the diode MNBIAS together with the fixed 1.8 µA of MPI0, as in "A Fast-Transient On-Chip LDO Based on Self-Biasing in 12nm CMOS", section 2.3. The unit current rises from 2.7 to 43 µA, about 16 times, and every branch of the FVF, the replica stacks and the E-SSF is a count of units. The quiescent current at 0.1 mA is 129 µA at tt and the ground current at 5 mA is 1.56 mA. The sense path is a positive path from VG back to VG. Its parts are balanced at VA2: MN1 (6 units) takes the adaptive part of I1 and I2, MP2 (3 units) returns I2, and the replica M1R, whose current also follows the unit, moves VSET so that M1 takes the rest. Two branches would not balance, the sink of MRD and the sink of M3. They take their gates from RC filters (RF and CF, 200 kΩ and 2 pF, 400 kHz), so that their part of the sense path is slow next to the main loop.

**Gain from VOUT to VG.** RA2 is the diode MRD coupled to VA2 through CA2. Its conductance follows its current, which is three units of the second sense finger alone, so the gain above the lag, gm1/gm(MRD), stays between 1.0 and 1.6 over load and corner (sizing/ldo.json, gain_hf_light and gain_hf_heavy). At DC VA2 carries only MP2 and M2, and the main loop gain at low frequency is several thousand. We chose the coupled diode over a triode PMOS from VIN because VIN − VA2 moves by the change of VSG of MP (about 0.6 V) over the load range. A resistor that tracks gm1 would then need about 300 µA at 5 mA. The lag's zero sits at gm(MRD)/(2π·16 pF), 0.85 MHz at 0.1 mA and 11.5 MHz at 5 mA at tt, three to four times below the crossover.

**Large-signal parts.** Three parts of the block serve only large load steps, and the study in "Undershoot study" gives their figures. MRD can only source current, so a large upward swing of VA2 pumps VR above VIN through CA2 and leaves VA2 without its load. The clamp pair MCA and MCB pulls VR back towards VRR, the rest level of a replica of MRD (MRDR, MNRDR), and never takes more than its tail MCT. CC of 8 pF keeps the EA from winding VMIR up and down after a load release. MB pulls VG down directly when VOUT falls faster than its filtered reference VBF, which stands one VGS above VMIR. MPBC returns MB's rest current to VG, because the E-SSF's M5 has no room to give at the light load.

**Level shift.** VIN − VA2 = VSG(MP) + VSG(M4) + V(RLS) − VGS(M3). Without RLS, MP2 has no room at ff_hot and 0.1 mA, and the sizer refuses the block there (tests/test_block.py). RLS with 5.8 µA from PB0 adds 0.23 V, and CLS (1 pF) bypasses it above about 4 MHz.

**The E-SSF of the regulator.** The block places ldo_essf_adaptive, not ldo_essf. Its currents follow the adaptive unit over the whole 16:1 range. M6 is 12/1 µm so that the X node does not need L = 3 µm, and the loop of the E-SSF is compensated by CX on X. The Y sink is one long-channel device (3.25/1.5 µm units) fed from its own diode MNBY, without a cascode. We tried a cascoded Y sink with its gate diode on the same unit in this release. Its window does not span 16:1: in the runs of the design exploration MYS fell 11 mV into triode at ss_hot and 0.1 mA, and MYC 135 mV at ff_hot and 5 mA. Without the cascode, the resistance at Y is the Y sink's and not ro4, so the letter's equation (2) does not describe this buffer. The table model put equation (2) 51 to 65 % below the full expression at the light-load bias of the essf testbench, against the 30 % of the row rout_essf. ldo_essf therefore stays the buffer of the equation check, at its light-load bias, and keeps its rows.

Rules from the second review
----------------------------

These rules come from the second reading of the plan in "Design review", section "Second review". The VMIR feed, the phase margin over load and the probe-break pairs are built in this release. The start-up limit is not built yet.

**VMIR feed.** The adaptive part of M1R's current must not be drawn from the EA. On a 0.1 to 5 mA step it rises from about 3 to 24 µA and would discharge C1 (about 15 pF) at about 1.4 V/µs, pulling VMIR and VOUT down by up to about 70 mV before the outer loop responds. The adaptive part is fed into VMIR from VIN by a PMOS mirror matched to the sense path (MPF), and the EA supplies only the constant part. The feed is a further branch of the sense path and lies on the VG side of the main-loop break. The model's undershoot estimate adds the fall of VMIR over the 100 ns edge, the change of M1R's current less MPF's between the load ends into C1 (vmir_drop_mv in sizing/ldo.json). It is a rise of 160 to 207 mV over the corners (with C1 at the corner's MIM density), because MPF outgrows M1R by about 4 µA at 5 mA and the EA has to sink the difference.

**Phase margin over load.** With an adaptive ratio linear in load, the pole-to-crossover ratio is lowest between the load ends. At 0.5 mA the internal poles have risen 2.1 times and the crossover 3 times, so six poles placed at 7 times the crossover fall to about 5 times. By that estimate the margin drops to about 28 degrees while both end-point rows still pass. The loop testbench therefore probes each loop at the log-spaced loads of the model's sweep from 0.1 to 5 mA. The lowest margin among the loads up to the geometric middle of the range (about 0.71 mA, 0.1 mA included) is printed as pm_*_light, and the lowest among the loads from the middle up to 5 mA as pm_*_heavy. The sizing judges the same two figures.

**Start-up peak.** While FB is low during start-up, VMIR runs towards its upper limit. VOUT reaches 1.2 V only when VIN is near 2.2 V, and the outer loop then needs 0.5 µs or more to pull VMIR back. We estimate that VOUT can overshoot to 1.5 V or more, and the sg13_lv devices of the second chip sit directly on VOUT. VMIR is to be limited during start-up by a soft start of the reference path or by a clamp. In this release it has no limit: the EA's follower MEAF can only sink, so while FB is low MEAFT and MPF pull VMIR towards VIN. The start-up testbench shows the peak at 1.53 to 1.96 V over the corners, reached during the VIN ramp, and the limit is still to be built. The start-up testbench prints the peak of VOUT over the whole run at both load ends as startup.vout_peak_v. Our own configuration judges it with the row startup_peak, at most 1.32 V. This is the 1.2 V that the kit names for its thin-oxide logic devices ("SG13G2 Process Specification", section 1 "General Information") plus 10 %. It stays below the VGS of at most 1.65 V at 125 °C that the same document states for the thin-oxide NMOS and PMOS (sections 2.1 "NMOS" and 2.2 "PMOS"). The 10 ns maximum step of the start-up testbench is short enough for an overshoot that lasts 0.5 µs or more.

**Probe-break pairs.** Every row is judged on the extracted netlist, where a break inside ldo would be a closed net. Each break therefore comes out of ldo as a pair of ports (VG_DRV and VG, X_DRV and X, EA_DRV and VMIR). The pair is joined by metal in the parent cell and by a 0 V source in every testbench other than the loop testbench. The model will include the parasitics of both ports of each pair once the layout exists. X lies inside the E-SSF, so ldo_essf and ldo_essf_adaptive bring out the X_DRV and X pair too, and the essf testbench joins them by a 0 V source.

Layout
------

The layout is drawn by KLayout Python generators in layout/, one for each cell, from the sizes in the sizing files. Every cell brings its pins to an edge of its outline, so that a parent can reach them from a routing channel. Cells of the lower line (transistors and resistors) have their pins on Metal3 at the top edge, and MIM cells have theirs on Metal5 at the bottom edge. Metal4 is kept free in every cell for the channel of the top cell. Supply and output lines are sized by the current they carry, with our own rating of 1 mA for each µm of width on Metal1 to Metal5 and 0.1 mA for each cut, which layout/blocks.py holds.

.. figure:: ldo.png
   :width: 100%

   The floorplan of ldo, rendered by ``make doc/ldo.png`` (layout/render.py) from build/gds/ldo.gds. Only the active, poly, well, metal and MIM layers are shown.

**Floorplan.** layout/ldo.py draws ldo as one array of MIM capacitors above one line of blocks, with a channel of horizontal Metal4 tracks between them (layout/placer.py). The array, the cell ldo_mim, is a 4 × 4 grid of cap_cmim units of 71.56 µm: CA20, CC, CL0 and CL1 in its bottom row, CA21 and CL2 to CL4 in the next, and CL5 to CL12 in the two rows above. The 13 units of CL form the cell ldo_cap, with a notch at the lower left where CA2 and CC sit. Under the grid, a fifth row holds the small MIM blocks CF, CB, CX, CF2, CLS and C1, with lanes between them for the nets that pass to the channel (VA2 and EAO on TopMetal1, VR and VSS on Metal5, the VOUT lane 5 µm wide on TopMetal1). Plates of different nets lie 2.0 µm apart, the 0.8 µm that the kit asks on Metal5 and the 1.8 µm on TopMetal1 with margin. The lower line holds, from the left, ldo_core, ldo_pass and the six rppd blocks R1, R2, RF, RF2, RB and RLS, so the divider sits next to the pass device. Every net that leaves a block has one track, and each sense track one more, 25 in all between y = 89.25 and 123.25 µm. The eleven ports come first, in port order, and run to the left edge, where their labels sit, so each probe-break pair lies on two adjacent tracks; VIN and VOUT are the exceptions with their labels on the pins of ldo_pass, and VSS with its label on the VSS pin of ldo_core, where the ground current enters the block. The other nets are packed left-edge. Pins of the lower line rise to their track on Metal3 and meet it with Via3, and pins of the array come down on Metal5 and meet it with Via4.

**Supply and sensed output.** The supply enters at the VIN pin of ldo_pass and leaves at its VOUT pin, both on MP's own buses, so the 5 mA of load never runs along the channel. The VIN track is 2 µm wide and feeds the core's 1.6 mA alone. The VOUT track, 5.2 µm wide, joins the pass device's VOUT pin to CL and carries the current of a load step into the capacitor. The divider (R1) and the core (the source and bulk of M1 and the source of MB) reach VOUT by a sense track of their own, 2.0 µm of Metal4 from x = 35.59 to 173.42 µm at y = 100.65 µm, which meets the net only through a Metal3 tab inside the VOUT pin of ldo_pass. The sense track carries the few µA of the divider and of M1, so the regulator holds VOUT at the pin, at MP's drain bus, and the drop along the output bus lies inside the loop. The placer refuses a track or a pin's cuts that fall short of the currents of layout/ldo.py, 1 mA for each µm of width and 0.1 mA for each cut.

**The core.** ldo_core holds every transistor of ldo except MP, MPS and MPS2, the eleven of the E-SSF included (named XESSF.MT and so on), in six rows of the row engine. NMOS rows carry a 2 µm VSS strap and PMOS rows a 2 µm VIN strap, and the Metal3 columns of VIN and VSS are 2 µm wide. VOUT leaves the core on a 1 µm track, for the sense track that it joins. VG_DRV (448 µA out of MT) and the Y node of the E-SSF (350 µA into MYS) get 0.5 and 0.4 µm tracks, and every other net carries less than the 0.3 mA of a 0.3 µm track.

===== ====================================================================================================
row   devices, left to right (taps left out)
===== ====================================================================================================
1 N   MNB, MNB0, MNLS, MN3, the NBIAS mirror (MN1R, MNBIAS, MNP, XESSF.MPCN, MN1), the NSF mirror (MNSN, MNRDR,
      MNRD, MCT), the EA load MEAN1 and MEAN2 between two dummies
2 P   the PB0 mirror (MPBB, MPI0, MPB0, MPBC, MPLS, MEAT, MEAFT), the replica pair MRDR and MRD
3 N   M2R, M2, MBS1, M5R, XESSF.M5, MBS2, MCA, MCB, M3, MBR, XESSF.MNBY, XESSF.MYS, XESSF.M6
4 P   the PBIAS mirror (MPVB1, MPF, MP2, MPBIAS, MPVB2, XESSF.MXS, XESSF.MNCP, XESSF.MT in two halves),
      XESSF.MPC, XESSF.MXC
5 N   MB in four units of 16 fingers between substrate ties
6 P   M1 in its VOUT well, M1R in its VMIR well, the EA pair in its EAT well, MEAF, XESSF.M4 in its VG_DRV well
===== ====================================================================================================

The EA input pair is cut into halves placed ABBA (MEA1, MEA2, MEA2, MEA1) with a one-finger dummy at each end, and the EA load MEAN1 and MEAN2 has a dummy on each side. The dummies have every terminal on their bulk, so netgen drops them. The mirrors sit beside their diodes and each replica beside the device it copies. The units of one device are separate instances on the same nets, which LVS merges.

========== ============================================================= ================== ==============
cell       drawn as                                                      outline            area (signoff)
========== ============================================================= ================== ==============
ldo        the floorplan above                                           296.47 × 485.54 µm 143948 µm²
ldo_mim    the 4 × 4 grid of CL, CA2 and CC, and the row of small MIMs   295.47 × 362.29 µm inside ldo
ldo_core   six rows of the row engine, 54 transistors as 60 units, and   126.24 × 89.25 µm  inside ldo
           4 dummies
ldo_pass   MP in four rows of 2 µm fingers, MPS and MPS2 as single       37.24 × 37.71 µm   1404 µm²
           fingers inside the third row between MP fingers, one NWell
           in a closed ntap ring on VIN, a closed ptap ring outside it
ldo_cap    13 cmim units of 71.56 µm in a 4 × 4 grid with a notch of     295.47 × 295.47 µm 87303 µm²
           three units, plates joined on Metal5 and TopMetal1
ldo_essf   the row engine's two rows, ports on Metal3 columns at the     64.38 × 24.10 µm   1552 µm²
           top edge, VIN and VSS columns 4 µm wide
ldo_ssf    as ldo_essf, with columns of 0.3 µm                           36.78 × 20.95 µm   771 µm²
========== ============================================================= ================== ==============

The areas are signoff's figures from the run of "Results after extraction", and the outlines the generators' output on the same tree. drc, lvs and pex pass for all five cells. ldo meets the stretch row area (0.15 mm²) with 0.144 mm², down from 0.226 mm² in the two-line floorplan of commit 0271b62. The MIM grid alone takes 0.087 mm², and the block's outline is 1.65 times the grid. The core and the pass device sit beside the array, below it, and not under it: no circuit is drawn under cap_cmim.

In ldo_essf the VIN and VSS columns are 4 µm wide. At 0.3 µm the VSS column, about 10.8 Ω, was shared by the NB mirrors' sources and M6, and on the R/C extraction the buffer's output resistance came out at −10.9 Ω, so that rout_essf could not be measured. layout/ldo_essf.py says so where it widens them.

In ldo_pass the farthest P+ point lies 13.09 µm from the ntap ring (LU.a, 20 µm), both rings are 1 µm of Activ under 0.84 µm of Metal1, and the device's P+ keeps 1.30 µm from the ntap ring at the sides. Each row of MP has its own Metal2 source and drain buses for its share of the 5 mA, and Metal3 trunks 5.2 µm wide carry the whole current to the VIN and VOUT pins.

The resistors are drawn as straight rppd segments in series, joined on Metal1, with a ptap strip for the substrate terminal. signoff's lvs merges series resistors and does not compare resistor bodies. Each segment adds its contact heads, so the drawn resistors come out 1.1 to 1.4 % above a single body of the schematic's length (RB 198.1 kΩ against 195.5 kΩ, RLS 39.62 kΩ against 39.20 kΩ and R2 118.9 kΩ against 117.3 kΩ, from ``signoff extract`` and one ngspice .op at typical models, on the layout of commit 0271b62).

**Extraction.** signoff extracts every cell with wire resistance as well as capacitance (``parasitics = "rc"`` in signoff/ldo.toml), with Magic's typical extraction style: 88 mΩ per square on Metal2 to Metal5, 110 mΩ on Metal1, 9 Ω for each cut of Via1 to Via4 and 17 Ω for each diffusion contact. A net comes out in pieces, NET__*, joined by wire resistors Rw. Magic extracts every finger as its own transistor, 462 in ldo, each on its own pieces. omegapole/merge.py, run by ``make``, writes them back as 78 devices in 59 groups (the 57 devices of the schematic and the two groups of dummies, some of them split): fingers of one model on the same gate, bulk and pair of source and drain nets, with equal width and length, become one device with ng set to their count and the sums of width, areas and perimeters. A merged device meets its fingers' pieces of each net through one added resistor Rlump, from a node of its own to the piece at the electrical centre of its fingers, with the value that gives the fingers' mean voltage for equal currents. Fingers whose pieces lie more than 1 Ω apart on drain or source (10 Ω on the gate, 100 Ω on the bulk) are split into separate devices. Every Rw and Cw line of the extraction is kept. tests/test_merge.py compares a small R/C netlist and its merged form in ngspice, dc and ac within 0.1 %. On the two-line floorplan the merged and the unmerged R/C netlists gave load_reg_mv 15.385 against 15.378 mV, pm_light 74.44° against 74.39° and undershoot 310.43 against 310.45 mV at tt. signoff takes the merged netlist through ``extracted`` in signoff/ldo.toml, matches it against the schematic and compares its capacitance with Magic's.

The benches run on the R/C netlist with ngspice's KLU solver (the noise testbench keeps the default one, which noise analysis needs), with a nodeset at every node from the sizing report's typical operating point at the bench's load and a reset before every analysis, and with the partial-pivoting threshold pivrel lowered from 1e-3 to 1e-6. With the defaults, the operating point failed in 3 of the 40 samples of the dc testbench and in 2 of the loop testbench: Newton from the eleven nodesets of the schematic never converged, and the source stepping that followed stopped on a singular matrix at a piece of VRR or EAD. With pivrel at 1e-6 the dc testbench passed in all 40 samples, and with the nodesets of every node the loop testbench as well (``signoff sim ... --samples 40``), in 3.5 minutes against 6.8 before. Two builds of the same tree gave R/C netlists whose net pieces are numbered differently (the same 2215 Rw, 2273 Cw and 188 device lines), and on the clean clone of commit abfdfe8 the fresh operating point of the line figure at 3.6 V failed in sample 39. The dc testbench therefore sweeps VIN from the corner's supply to 3.0 V and to 3.6 V in steps of 0.1 V, so that only the first point, the state of its first operating point, starts from the nodesets; on that clone's netlist it then passed in all 40 samples. The other testbenches still start each load from the nodesets, and a build that numbers the pieces otherwise may stop on one of them. One run of each testbench at tt with ``signoff sim ... --corner tt --samples 0 -j 1``, all eight testbenches at once on one core each, took the times below, with signoff's own set-up included, on the tree of the run of "Results after extraction". The every-finger runs take signoff's own extraction of ldo through ``-D merged=``. The figures of the two netlists agree closely.

============ ============ ======== ====== ======================================================================
testbench    every finger merged   ratio  figures at tt, every finger against merged
============ ============ ======== ====== ======================================================================
dc           21.2 s       8.6 s    2.5    load_reg_mv 1.262 against 1.268, mp_drain_drop_mv 2.698 against 2.698
loop         65.9 s       27.5 s   2.4    pm_light_deg 75.50 against 75.56, pm_essf_heavy_deg 80.50 against 80.22
psr          11.8 s       4.8 s    2.5    psr_10k_db −59.83 against −59.82 (the worse load)
iq           11.3 s       4.2 s    2.7    iq_ua 129.06 against 129.04
noise        13.1 s       6.3 s    2.1    vn_uvrms 66.92 against 66.93 (the worse load)
load_step    246.6 s      67.3 s   3.7    undershoot_mv 313.25 against 313.40
line_step    67.4 s       21.1 s   3.2    dev_mv 8.994 against 8.993
startup      116.9 s      40.6 s   2.9    vout_peak_v 1.7799 against 1.7796
============ ============ ======== ====== ======================================================================

The spec check of that run, 40 samples and five corners on 8 cores, took 988 s, and the faults 561 s. Before the nodesets of every node and the pivoting threshold, the loop testbench took 6.8 minutes for its 40 samples, and with them 3.5 minutes, because Newton now converges from the nodesets in most runs instead of stepping the sources.

**Bus resistance from MP to the VOUT pin.** The dc testbench writes every node at 5 mA of load, and benches/dc_post.py reads MP's drain pieces from the netlist and prints mp_drain_drop_mv, the finger-weighted mean of MP's drain voltage above the VOUT pin. The hand sum below follows the current from the drain fingers to the pin in ldo_pass: 16 drain strips a row, 78 µA each, through about 12 diffusion contacts and 3 Via1 cuts a strip, along the row's Metal2 drain bus (1.24 to 1.28 µm wide, x = 5.40 to 33.78 µm) to the Metal3 trunk (5.2 µm wide, x = 22.09 to 27.29 µm), down 33, 22, 22 and 22 Via2 cuts in the four rows, and up the trunk to the pin at y = 38.18 µm, the row buses joining it at y = 7.12, 14.17, 21.28 and 29.71 µm. A bus fed evenly along its length gives its sources a mean drop of a third of its resistance times its current. Each figure is the mean over the fingers.

===================== =========================================== =============== =================
part                  resistance, typical style                   typical, mV     high-R style, mV
===================== =========================================== =============== =================
diffusion contacts    12 × 17 Ω in parallel, a strip              0.11            0.14
Via1                  3 × 9 Ω in parallel, a strip                0.23            0.52
Metal2 drain bus      0.071 Ω/µm, 16.7 µm left and 6.5 µm right   0.18            0.21
                      of the trunk
Via2                  33 or 22 × 9 Ω in parallel, 1.25 mA a row   0.47            1.04
Metal3 trunk          0.017 Ω/µm, 5 mA to 1.25 mA in four steps   1.31            1.53
sum                                                               2.30            3.44
dc testbench          mp_drain_drop_mv at 5 mA, ss_hot            2.70
===================== =========================================== =============== =================

The typical column takes Magic's typical extraction style, which signoff uses at every corner, so the testbench prints the same drop at all five corners; the high-R column takes the style's high-resistance corner (103 mΩ per square, 20 Ω a cut, 22 Ω a contact), which no run here extracts. The testbench reads 17 % above the hand sum, which leaves out the Metal1 of each strip and the stub from the trunk to the pin's label. The drop lies inside the loop: the divider and M1 see VOUT at the pin by the sense track, so the regulator holds the pin, and MP's drain sits 2.7 mV higher at 5 mA. Scaled to the high-resistance style, about 4.0 mV, it costs MP 1.3 mV more of VDS and nothing of load_regulation.

**Ground of the divider.** The divider's foot R2 reaches VSS in the same way, by a sense track of its own (1 µm of Metal4 from x = 64.72 to 196.82 µm at y = 109.75 µm) that meets the net only at the core's VSS pin, where the VSS label sits. On commit 34a3888 R2's foot sat on the shared VSS track, and the core's ground current, 0.13 mA at 0.1 mA of load and 1.57 mA at 5 mA (tt), raised it by 4.0 mV from the light to the full load (an .op at both loads at tt on the extracted netlist). ``signoff run`` on that tree gave load_regulation 2.10 to 2.73 mV at the corners and up to 3.00 mV in the samples. With the sense track it is 1.16 to 1.56 mV at the corners and at most 1.69 mV in the samples ("Results after extraction"), near the 1.23 mV of the C-only extraction, and R2's foot moves by 0.013 mV from the light to the full load (the same .op on the tree of that run). VOUT now comes out 1.27 mV higher at 5 mA than at 0.1 mA at tt.

**Wiring capacitance.** omegapole/wiring.py sums the Cw capacitors of Magic's extraction of ldo for each net that the loop model reads and writes the totals into sizing/ldo_wiring.toml, which says that it is generated and by which command. Magic writes the internal nets in lower case and the E-SSF's Y as xessf_y. ``omegapole size`` reads the table when it exists and names it in sizing/ldo.json (wiring), and the loop model adds each net's total to VSS. ``make test`` measures the fresh extraction and fails when a net lies more than 5 % or 2 fF (whichever is larger) from the table, or when a net that the model reads has no entry, so the table is written again, and the block sized again, whenever the layout moves a net. The totals and largest parts of the critical nets below come from ``python -m omegapole.netcap --ignore-case --pieces build/extracted/ldo.spice NET ...`` on the tree of the run of "Results after extraction", where each net counts its pieces NET__* of the R/C extraction and the capacitance between two pieces of one net is left out. The VSS share includes the substrate.

======= ========= =========================================
net     total     largest parts
======= ========= =========================================
VOUT    439.6 fF  VSS 226.7, VIN 60.6, VG 42.3 fF
VG      157.7 fF  VIN 54.8, VOUT 42.3, VSS 20.9 fF
VG_DRV  64.1 fF   VIN 12.7, XESSF.Y 9.9, VG 8.6 fF
X       42.1 fF   VSS 13.3, X_DRV 10.3, EA_DRV 8.0 fF
X_DRV   54.0 fF   XESSF.Y 12.5, X 10.3, VG 9.7 fF
VMIR    91.1 fF   VSS 21.0, VSET 15.6, VOUT 12.6 fF
EA_DRV  33.7 fF   X 8.0, VMIR 8.0, VSS 5.2 fF
EAO     62.2 fF   VSS 21.1, VOUT 11.4, VBD 6.1 fF
VA2     86.5 fF   VSS 23.1, VR 20.7, VOUT 11.4 fF
VR      179.8 fF  VSS 120.3, VA2 20.7, VIN 15.0 fF
VLS     78.6 fF   VSS 30.7, NBIAS 11.8, VG_DRV 6.6 fF
FB      42.7 fF   VBF 11.1, VSS 10.9, VBD 8.2 fF
======= ========= =========================================

X was compared with a hand calculation on the layout before the dummies were added, where Magic gave 66.84 fF. Its Metal4 track (484.3 × 0.5 µm), the two Metal3 risers, the Metal5 pin and the part of the MIM's top plate outside the MIM, with the area, perimeter and sidewall values of the kit's Magic technology file, give 55.7 fF with the fringe of every edge that faces a track within 8 µm left out and 78.2 fF with all of it kept. The coupling to the neighbouring tracks came out within 2 to 8 % of Magic's (X_DRV 9.54 against 10.47 fF, EA_DRV 7.60 against 7.71 fF, VMIR 11.38 against 12.36 fF).

**Our own checks.** checks/ runs in ``make test`` on every cell that make builds: guard_ring.py on ldo_pass and ldo (a closed ntap loop with a closed Metal1 loop and contacts on every side around the PMOS of the NWell with the most gate fingers), latchup.py (LU.b, every N+ point outside an NWell within 20 µm of a contacted substrate tie, measured by growing the ties) and wide_metal.py (M1.e, M1.f, Mn.e, Mn.f and TM2.bR). On ldo as built, the ring around MP is 1.000 µm wide at 1.300 µm from the PMOS Activ with 1116 contacts, around 127 fingers (MP's 125 and the single fingers MPS and MPS2) in 7 Activ polygons. The worst LU.b point of ldo lies 17.945 µm from a tie, at (48.300, 46.943) in ldo_core, and the worst of every built cell is in ldo_essf at 18.171 µm. The worst wide-metal margin is +0.060 µm (M2.e in ldo). The wide-metal check agreed with the kit's DRC deck at all 28 planted cases. The latch-up check is stricter than the deck, which flags only N+ that lies wholly beyond the reach, and agreed with it where both define LU.b alike. The guard-ring check was compared with a hand measurement of the drawn rings.

The loop model after extraction
-------------------------------

Two results of the flow now return into sizing. ``omegapole size`` measures every rppd and cap_cmim of the block with the kit's own models at each corner's res and cap sections and temperature, one ngspice AC run a corner (omegapole/ldo/passives.py), and writes the values into sizing/ldo.json (passives). The loop model takes them in place of the drawn values. CL comes out at 100.0 pF at tt, 110.0 pF at the ss corners (cap_wcs) and 90.0 pF at the ff corners (cap_bcs), and every value stands in sizing/ldo.json. tests/test_passives.py compares the measured values with the model cards at typ, wcs and bcs within 0.1 %. The wiring table of section "Layout" is the second path.

The output-pole-dominant crossovers of the model moved as below. The table was made on the two-line floorplan with the C-only extraction, from the run of commit 0271b62: its testbench figures are that run's, and the earlier model took every passive as drawn and no wiring. The rows ugf_light_model and ugf_heavy_model of the present layout are in "Results after extraction". The corner passives move the crossovers by 1/1.1 at ss and 1/0.9 at ff, and the 380 fF of VOUT's wiring lowers them by 0.35 % at every corner.

======= ============= =============== ============== ============= =============== ==============
corner  0.1 mA bench  model, earlier  model, now     5 mA bench    model, earlier  model, now
======= ============= =============== ============== ============= =============== ==============
tt      2.914 MHz     3.426 (17.6 %)  3.414 (17.1 %) 27.54 MHz     25.29 (8.2 %)   25.21 (8.5 %)
ss_cold 2.931 MHz     3.825 (30.5 %)  3.466 (18.3 %) 23.32 MHz     25.34 (8.6 %)   22.97 (1.5 %)
ss_hot  2.554 MHz     3.293 (28.9 %)  2.983 (16.8 %) 19.40 MHz     21.93 (13.1 %)  19.88 (2.5 %)
ff_cold 3.109 MHz     3.314 (6.6 %)   3.668 (18.0 %) 34.10 MHz     27.21 (20.2 %)  30.13 (11.6 %)
ff_hot  2.803 MHz     2.926 (4.4 %)   3.237 (15.5 %) 28.48 MHz     23.67 (16.9 %)  26.19 (8.0 %)
======= ============= =============== ============== ============= =============== ==============

The errors of ugf_light_model now lie between 15.5 and 18.3 % at every corner. The model still reads 15 to 18 % high at 0.1 mA, where A(f) of the dominant-pole form leaves out the internal poles that the nodal model carries.

The nodal model moves further. At tt its pm_light falls from 74.7° to 68.0° with the wiring (the corner passives alone move it by 0.1°), and at ff_cold from 70.9° to 63.2°, while the extracted testbench reads 73.7° and 70.0°. A second simulation shows where the difference lies. The loop testbench at tt gives 76.9° on the schematic and 69.8° on the schematic with the table's capacitances from each net to VSS, and 69.9° with every Cw capacitor of the extraction between the block's own nets, so the model's treatment of the wiring agrees with the simulator. The extraction without its Cw lines gives 80.8°, and the schematic with pre_layout=0 on every transistor 80.7°. The kit's transistors carry a pre-layout estimate of their wiring by default (pre_layout=1 lengthens the gate overlap and adds a fringe term), which Magic's netlist turns off. The gm/ID tables are swept at that default, so the model counts the estimate and the extracted wiring together. The nodal margins are not gated, and they now err on the low side by 5 to 7°. Tables swept at pre_layout=0, read whenever a wiring table is, are the next path back from the layout.

Results after extraction
------------------------

The figures below come from ``signoff run signoff/ldo.toml`` (signoff 1.6c) of 2026-12-25 on the tree of commit e988bd4, at the five corners and in 40 mismatch samples at tt. Every row of ldo is judged on the R/C extraction with its fingers merged (section "Layout"). drc, lvs, pex, lock and the four faults passed, and the spec check took 988 s and the faults 561 s on 8 cores; the verdict was SIGNOFF OPEN, with only the rows of signoff/pending failing. As in "Results on the schematic", a row with samples is run in the samples only and its ROW_corners row gives the five corners. Margin is the distance to the nearer limit, over samples and corners. The last column gives the figure of the run on commit 0271b62, on the two-line floorplan with the C-only extraction, worst in the samples and at the corners.

======================== =============== ========================= ========================= ========= ================== =======================
row                      limit           worst in 40 samples (tt)  worst at the five corners margin    status             commit 0271b62
======================== =============== ========================= ========================= ========= ================== =======================
vout                     1.164..1.236 V  1.2197 V (sample 10)      1.2074 V (ss_cold)        16.3 mV   met                1.2190 V, 1.2071 V
load_regulation          ≤ 15 mV         1.685 mV (sample 40)      1.563 mV (ss_cold)        13.3 mV   met                1.348 mV, 1.231 mV
pm_light                 ≥ 45°           64.1° (sample 2)          72.0° (ff_cold)           19.1°     met                63.9°, 70.0°
pm_heavy                 ≥ 45°           73.9° (sample 34)         70.7° (ff_cold)           25.7°     met                73.7°, 72.4°
pm_ea_light              ≥ 45°           85.3° (sample 2)          85.6° (ff_cold)           40.3°     met                85.3°, 85.5°
pm_ea_heavy              ≥ 45°           86.8° (sample 34)         87.0° (ff_cold)           41.8°     met                86.8°, 86.9°
pm_essf_light            ≥ 45°           74.3° (sample 30)         76.7° (ff_hot)            29.3°     met                75.4°, 77.3°
pm_essf_heavy            ≥ 45°           79.2° (sample 34)         78.8° (ff_cold)           33.8°     met                79.3°, 79.2°
psr_10k                  ≤ −35 dB        −58.5 dB (sample 21)      −57.2 dB (ss_hot)         22.2 dB   met                −59.4 dB, −58.0 dB
iq                       ≤ 150 µA        145.7 µA (sample 32)      137.1 µA (ff_cold)        4.3 µA    met                143.3 µA, 137.1 µA
ugf_light_model          ≤ 30 %                                    13.5 % (ss_cold)          16.5 %    met                18.3 %
ugf_heavy_model          ≤ 30 %                                    25.6 % (ff_cold)          4.4 %     met                11.6 %
startup                  1.164..1.236 V  1.2197 V (sample 10)      1.2074 V (ss_cold)        16.3 mV   met                1.2190 V, 1.2071 V
startup_peak             ≤ 1.32 V        1.838 V (sample 2)        1.960 V (ss_cold)         −640 mV   missed (pending)   1.830 V, 1.964 V
undershoot               ≤ 60 mV         339.0 mV (sample 21)      359.6 mV (ff_hot)         −300 mV   missed (pending)   339.5 mV, 360.2 mV
overshoot                ≤ 60 mV                                   1754 mV (ss_hot)          −1694 mV  missed (stretch)   1756 mV
psr_worst                ≤ −15 dB                                  −12.4 dB (ss_hot)         −2.6 dB   missed (stretch)   −10.9 dB
rout_essf                ≤ 30 %                                    16.1 % (ff_hot)           13.9 %    met                13.9 %
rout_ssf                 ≤ 30 %                                    1.1 % (ss_hot)            28.9 %    met                3.8 %
area                     ≤ 0.15 mm²                                0.144 mm²                 0.006     met (stretch)      0.226 mm²
line_step                none                                      12.2 mV (ss_hot)                    stretch            13.0 mV
noise                    none                                      78.8 µVrms (ss_hot)                 stretch            78.8 µVrms
ground_current_full_load none                                      1602 µA (ff_cold)                   stretch            1592 µA
response_time            none                                      9.87 ns (ff_hot)                    stretch            9.88 ns
figure_of_merit          none                                      264 ps (ff_hot)                     stretch            265 ps
======================== =============== ========================= ========================= ========= ================== =======================

The rows startup_peak and undershoot stay on signoff/pending with these figures, and the stretch rows rout_essf_heavy (99.95 % at ss_cold) and rout_ssf_heavy (107.0 % at ss_hot) stay missed as in section "Buffers as sized". Against the run of commit 0271b62, load_regulation, pm_heavy at ff_cold (1.7°), pm_essf_light, pm_essf_heavy at ff_cold, psr_10k (0.8 to 0.9 dB), iq in the samples (2.4 µA), ugf_heavy_model, startup_peak in the samples, rout_essf and ground_current_full_load came out worse, and every other row the same or better. These rows were not brought back to their earlier figures here. Two causes are known and were not separated. The R/C extraction adds the wire resistance that the C-only one left out, and the figures of the C-only extraction are therefore not the layout's. The samples draw their mismatch for each device of the netlist, and the merge now leaves 78 devices where the schematic has 57, so sample 32 of this run is not sample 32 of the earlier one, and the worst sample of iq and pm_essf_light moves with the draw. The corner figures carry no draw: pm_heavy at ff_cold fell from 72.4° to 70.7°, psr_10k at ss_hot from −58.0 to −57.2 dB, and rout_essf at ff_hot rose from 13.9 to 16.1 %, on the R/C extraction of ldo_essf with its wider VSS column. The start-up testbench gives a value in all 40 samples, and the lowest VOUT in the samples is 1.1911 V (sample 20), 27.1 mV above the lower limit.

Results on the schematic
------------------------

The figures below come from ``signoff run signoff/ldo.toml --only spec`` (signoff 1.6c) of 2026-12-24 on commit bb53159, at the five corners and in 40 mismatch samples at tt. signoff runs a row that has samples in those samples only, so each such row has a stretch row of our own (ROW_corners) that prints the same figure at the five corners without mismatch. The corner figures of startup and startup_peak come from ``signoff sim signoff/ldo.toml startup --schematic --samples 0`` on the same netlist. Margin is the distance to the nearer limit. These figures were judged on the schematic before the layout of ldo was drawn, and section "Results after extraction" replaces them for sign-off.

======================== =============== ========================= ========================= ========= ======
row                      limit           worst in 40 samples (tt)  worst at the five corners margin    status
======================== =============== ========================= ========================= ========= ======
vout                     1.164..1.236 V  1.2153 V (sample 40)      1.2071 V (ss_cold)        20.7 mV   met
load_regulation          ≤ 15 mV         1.361 mV (sample 24)      1.226 mV (ss_cold)        13.6 mV   met
pm_light                 ≥ 45°           69.2° (sample 35)         72.6° (ff_cold)           24.2°     met
pm_heavy                 ≥ 45°           75.1° (sample 17)         71.7° (ff_cold)           26.7°     met
pm_ea_light              ≥ 45°           85.9° (sample 26)         86.1° (ff_cold)           40.9°     met
pm_ea_heavy              ≥ 45°           87.3° (sample 14)         87.4° (ff_cold)           42.3°     met
pm_essf_light            ≥ 45°           70.2° (sample 33)         73.1° (ff_hot)            25.2°     met
pm_essf_heavy            ≥ 45°           77.5° (sample 33)         76.4° (ff_cold)           31.4°     met
psr_10k                  ≤ −35 dB        −59.5 dB (sample 38)      −57.6 dB (ss_hot)         22.6 dB   met
iq                       ≤ 150 µA        142.9 µA (sample 7)       137.2 µA (ff_cold)        7.1 µA    met
ugf_light_model          ≤ 30 %                                    22.3 % (ss_cold)          7.7 %     met
ugf_heavy_model          ≤ 30 %                                    26.0 % (ff_cold)          4.0 %     met
startup                  1.164..1.236 V  1.1888 V (sample 3)       1.2010 V (ff_hot)         24.8 mV   no value in 4 samples
startup_peak             ≤ 1.32 V        1.816 V (sample 26)       1.958 V (ss_cold)         −638 mV   missed
undershoot               ≤ 60 mV         340.7 mV (sample 35)      360.9 mV (ff_hot)         −301 mV   missed
overshoot                ≤ 60 mV                                   1754 mV (ss_hot)          −1694 mV  missed (stretch)
psr_worst                ≤ −15 dB                                  −13.7 dB (ss_hot)         −1.3 dB   missed (stretch)
line_step                none                                      11.2 mV (ss_hot)                    stretch
noise                    none                                      78.7 µVrms (ss_hot)                 stretch
ground_current_full_load none                                      1592 µA (ff_cold)                   stretch
response_time            none                                      9.90 ns (ff_hot)                    stretch
figure_of_merit          none                                      265 ps (ff_hot)                     stretch
======================== =============== ========================= ========================= ========= ======

The start-up testbench gives no value in 4 of the 40 samples at tt, where ngspice stops on a time step too small near the end of the ramp while the regulator rings with VR above VIN. The rows undershoot, startup and startup_peak stay on signoff/pending with these figures, and "Undershoot study" records the attempts on the undershoot. psr_worst misses at ss_hot and ss_cold and holds at the other corners. The rows rout_essf, rout_ssf and the stretch rows of the buffers at the full-load bias are in section "Buffers as sized".

**Response time and figure of merit.** We take the letter's equation (3) ("A 312 ps response-time LDO with enhanced super source follower in 28 nm CMOS", section "Simulation results") with C the whole on-chip capacitance of the block (137.2 pF, CL and every cap_cmim inside ldo) and ΔVOUT the figure of the row undershoot, the larger drop of the two edges. At tt that is the drop after the release, when VOUT comes back from its overshoot, whereas the letter takes the drop on the load rise, so our figures lie above what the letter's definition gives for this design. The load_step testbench gives T_R = 8.64 ns and FOM = 223 ps at tt (IQ 129 µA, IMAX 5 mA), against the letter's 312 ps and 3.12 ps from 120 pF, 26 mV on the load rise, 10 mA and 100 µA, which tests/test_figures.py reproduces.

**Run times.** One run of each testbench at tt on the schematic, with signoff's own set-up included, takes 3.2 s (dc), 11.2 s (loop), 1.9 s (psr), 1.8 s (iq) and 1.8 s (noise) with ``signoff sim ... --samples 0`` on commit 58640e4. The transient testbenches take 18.8 s (load_step), 4.6 s (line_step) and 11.6 s (startup) in the same way on commit bb53159, one core each while other runs shared the machine. On commit 76685d2, while the design still rang, one load_step run took 42 to 54 s. The spec check of the run above took 256 s on 8 cores.
