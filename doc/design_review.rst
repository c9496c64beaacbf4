Design review
=============

The regulator plan has four sets of findings. The first set (R1 to R10 and the notes without a fault) is recorded in "Design review of the architecture" and is entered here in our own words. The second set (S1 to S4) came from reading the plan in "omegapole architecture" against its section "Specification". The third set (T1 to T6) is the plan's second review in "Design review of the architecture", section "Review after the first landing", and the fourth (U1 to U7) its section "Review after the layout landing". The failing cases of the first two sets are estimates, not simulations of the regulator.

The regulator now exists as a schematic (netlist/ldo.spice, written by ``omegapole emit`` from sizing/ldo.json) with its dc, loop, psr, iq, noise, load_step, line_step and startup testbenches, and as a layout (build/gds/ldo.gds, drawn by layout/ldo.py). ``signoff run`` judges every row on the extracted netlist at the five corners and in 40 mismatch samples. Its figures are given once, in "Regulator design notes", section "Results after extraction", and the earlier figures on the schematic in section "Results on the schematic". The status column below names the test or row that covers each finding and says what is still open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 18 16

   * - id
     - severity
     - failing case
     - fix in the design
     - covering test or run
     - status
   * - R1
     - high
     - C1 held VSET while the adaptive bias moved I1 eight-fold, so VOUT = VSET + VSG1 jumped by 0.1 to 0.3 V until the outer loop caught up (VSG1 0.71 to 0.99 V at tt for 26/0.4 µm between 20 and 160 µA). VOUT went up on a load rise and down on release. At ss_cold the EA had to hold VSET at 0.12 V.
     - M1R is a diode below VMIR, which the EA holds, with the same adaptive share and current density as M1. C1 is placed on VMIR, so VSET follows at the diode's speed. Undershoot and overshoot are read over both edges of a 0.1 to 5 to 0.1 mA cycle.
     - the model test in which I1 alone steps 8 times (tests/test_model.py), the same step in a testbench at every corner (tests/test_r1_bench.py), and the load_step testbench at every corner and mismatch sample
     - met at DC: the 8-fold step of I1 moves VOUT by 1.5 to 2.1 mV in the testbench. Stepped in 100 ns on the design before the VR clamp, VOUT rang at four corners and had not settled 20 µs later. That transient is printed, not judged, and has not been rerun on the present block. The load_step figures are in "Undershoot study"
   * - R2
     - high
     - Internal poles at twice fu leave 28° of margin with three poles, 11° with four and −21° with six at fu = 330 MHz. VA1 and Y were not in the pole list.
     - The sizing works on the summed phase of the nodal model, with VA1, Y and the sense mirror included. For 45° four poles must each sit at 4.5 times the crossover, six at 7 times.
     - loop testbench rows pm_* at 7 log-spaced loads, and the model test against a hand phase sum for a known set of poles (tests/test_model.py)
     - met on the extracted netlist of ldo at every corner and sample ("Regulator design notes", section "Results after extraction"). The hand sum in the test gives 39.9° for four equal poles at 4.5 times the crossover and 41.3° for six at 7 times, so 45° needs about 5 times for four poles
   * - R3
     - high
     - VA2 had no load. A current-source load gives A of 170 to 220 with the VA2 pole at 40 to 85 MHz, below fu, and a diode load gives A of 1.6.
     - RA2 (rppd or a triode hv PMOS) from VIN to VA2 sets A and the VA2 pole. It also makes VG follow VIN at low frequency, which helps the PSR.
     - loop and psr testbenches, rows ugf_light_model, ugf_heavy_model and psr_10k
     - built as the diode MRD coupled to VA2 by CA2, not as a triode PMOS from VIN (see "Regulator design notes", section "The regulator as sized"); psr_10k met on the schematic
   * - R4
     - high
     - Equations (1) and (2) of the letter assume ideal sources at the drain of M4. With plain mirrors the .ac output impedance is 4 to 54 times off the equations, against a 30 % row. With Y biased from VMIR the Y sink sits at 0.2 to 0.5 V and has no room for a cascode.
     - ro4 and ro5 are 1/gds at the operating point, and the full expression is printed beside the equation. The E-SSF has a cascoded X source and a cascoded Y sink, with VB high enough for the Y cascode. The plain SSF has a cascoded X sink. M4 has its n-well on its own source, so body effect does not enter equations (1) and (2). A row that still fails stays listed with three recorded attempts.
     - essf and ssf testbenches (isolated buffer, .ac output impedance) at every corner, rows rout_essf and rout_ssf. In the signoff run on the extracted cells of 2026-12-24 (signoff 1.6c) the largest error was 13.9 % for equation (2) and 3.8 % for equation (1), both at ff_hot. tests/test_buffer_model.py compares the table operating point and the full expression with ngspice.
     - met at every corner, rows dropped from the pending list
   * - R5
     - medium
     - One VMIR on the gates of both M2 and M5 has no valid window. At ff_hot light load M5 has 0.10 V across it (gm/gds of 4.3 instead of 36). At ss_cold full load VGS2 of 1.03 V puts VA1 at 0.17 V and Y at 0.19 V, and the Y sink loses 24 % of its current.
     - VB1 and VB2 come from their own replica stacks, which carry the adaptive share. The tool rejects any sizing that fails the saturation check at any corner or load.
     - tests/test_block.py: a device just under 50 mV is refused with its device, corner and load named, and the block without its level shift is refused at ff_hot, 0.1 mA (MP2)
     - built: VB1 and VB2 come from replica stacks on the adaptive unit, and the sizer solves the block with ngspice at every corner and at all 7 loads
   * - R6
     - medium
     - The sense path (VG, MPS, sense mirror, VA2, VG) is a positive loop whose gain at 5 mA is about 3 to 6.6 times that of the main path. A probe that breaks VG only at the gate of MP leaves MPS on the driving side and cannot see it.
     - The main-loop probe breaks the E-SSF output ahead of both MP and MPS (VG_DRV and VG). The sense path is in the model and its mirror pole is placed.
     - break of the loop testbench at VG_DRV/VG ahead of XPASS (MP, MPS, MPS2), the comparison of Tian's probe with a plain break (tests/test_ldo_probe.py), and the model test with the sense path on and off (tests/test_model.py)
     - built; the two branches whose sense path does not balance at VA2 (the sinks of MRD and M3) take their gates through RC filters
   * - R7
     - medium
     - The worst undershoot corner is ss_hot (ΔVSG of 0.71 V), not ss_cold. For 45 mV, A must reach 16 there, which puts fu at 290 MHz at ss_hot and 430 MHz at ff_cold (90 pF), with internal poles at 1.5 to 3 GHz. By hand figures a linear loop at this current misses 60 mV.
     - The sizing carries the lowest A (ss_hot) and the highest fu (ff_cold) together. The undershoot row is the first study of the regulator, with three recorded attempts (linear adaptive loop, current-sampling path, transient boost of VG). The row is never eased.
     - load_step testbench at every corner, and the study report with its three attempts
     - not built yet, held by ldo:spec:undershoot*
   * - R8
     - medium
     - The current table could not hold the poles that R2 asks for. At 5 mA the E-SSF needs 330 to 370 µA and the FVF about 300 µA.
     - The adaptive ratio is about 15. The light-load total is about 125 µA and the ground current at 5 mA about 1 mA, reported as iq.ignd_full_ua.
     - iq testbench with 40 mismatch samples
     - not built yet, held by ldo:spec:iq*
   * - R9
     - medium
     - An M5 fault caught by "pm_heavy or undershoot" cannot be a single [[fault]]. A 4-fold shrink at 80 µA drives VGS5 to 1.27 V, above its gate bias, and the operating point collapses. A crash does not count as a catch.
     - One [[fault]] per row. The shrink keeps the operating point valid and fails spec:pm_essf_heavy, an AC row. The patch is tried on a copy first.
     - faults check of signoff run
     - not built yet, held by omegapole:faults:essf_m5_shrunk, and by ldo:faults:essf_m5_shrunk once the fault exists
   * - R10
     - medium
     - A 50 µs start-up at a 1 ns step, 45 runs at two loads, is 4.5 million time points. At about 2 ms a point for 150 hv instances that is about 73 minutes on two cores.
     - Each transient testbench has a time-point budget (start-up at a 20 ns maximum step, load step refined only at its edges). Each testbench is timed once on an extracted netlist, and the M5 fault sits on an AC row.
     - CI time printed by .ci/run on every landing, within 60 minutes on two cores
     - built: every testbench is timed at tt on the extracted ldo, with every finger and merged ("Regulator design notes", section "Layout"), and .ci/run prints its own time and that of signoff's checks

Notes without a fault:

.. list-table::
   :header-rows: 1
   :widths: 45 30 25

   * - note
     - covering test or run
     - status
   * - The signs of all three loops are negative by hand analysis.
     - loop testbench, rows pm_*
     - not built yet, held by ldo:spec:pm_light* and the other pm rows
   * - The letter's figures (120 pF, 26 mV, 10 mA, 100 µA) give a T_R of 312 ps and an FOM of 3.12 ps.
     - figure of merit for this design
     - not built yet, held by omegapole:figure_of_merit
   * - M1 and M1R have their n-wells on their own sources. With the wells on VIN, VSG1 would be 1.38 V and VSET negative.
     - operating points of the dc testbench
     - not built yet, held by ldo:spec:vout*
   * - verify must feed back results from the netlist of signoff extract as well as from the schematic, because every row is judged after extraction.
     - feedback pass of verify
     - not built yet, held by omegapole:feedback_pass
   * - PSR at 10 kHz and the area close with margin by estimate. Noise has no bound.
     - psr testbench, and the stretch rows area and noise
     - not built yet, psr held by ldo:spec:psr_10k*

Second review
-------------

These four cases came from reading the plan and the specification. Nothing was simulated for them. The rule for each is placed in "Regulator design notes", section "Rules for parts not built yet".

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 18 16

   * - id
     - severity
     - failing case
     - fix in the design
     - covering test or run
     - status
   * - S1
     - high
     - M1R's adaptive current is drawn from the EA output. On a 0.1 to 5 mA step it rises 8-fold (about 3 to 24 µA) and discharges C1 (15 pF) at about 1.4 V/µs. VMIR, and VOUT with it, falls by up to about 70 mV before the outer loop (100 to 300 kHz crossover) corrects it. This comes on top of the 45 mV dynamic budget of the 60 mV row, and none of the three planned undershoot attempts acts on VMIR.
     - The adaptive part of M1R's current is fed into VMIR from VIN through a PMOS mirror matched to the sense path, and the EA supplies only the constant part. The movement of VMIR is counted in the undershoot budget.
     - load_step testbench (row undershoot, and vmir_dev_mv, the largest move of VMIR from its value at each edge), the model's undershoot estimate with the fall of VMIR (vmir_drop_mv), and tests/test_undershoot_estimate.py, which holds VMIR's move at tt to the row undershoot and is a listed miss
     - not met: MPF feeds M1R's adaptive current into VMIR, but it outgrows M1R by about 4 µA at 5 mA, and VMIR moves by 438 to 694 mV over the corners in the load_step testbench, far beyond the budget. The row undershoot misses ("Undershoot study")
   * - S2
     - high
     - Phase margin is read only at the two load ends. With an adaptive ratio of 15 that is linear in load, the pole-to-crossover ratio is lowest in between. At 0.5 mA the internal poles rise 2.1 times and the crossover 3 times, so six poles at 7 times the crossover fall to about 5 times and the margin to about 28°, while pm_light and pm_heavy still pass.
     - The loop testbench probes each loop at log-spaced loads from 0.1 to 5 mA. It prints the lowest margin of the lower half of the range as pm_*_light and that of the upper half as pm_*_heavy, each half including its end. The sizing applies the same two figures.
     - loop testbench rows pm_*, and tests/test_loop_post.py for the pick of the least margin of each half
     - met on the schematic at every corner and sample
   * - S3
     - high
     - The start-up testbench reads VOUT only 40 µs after the ramp, so an overshoot during start-up goes unseen. VMIR runs towards its upper limit while FB is low, VOUT reaches 1.2 V only at VIN of about 2.2 V, and the outer loop needs 0.5 µs or more to pull VMIR back. The estimated peak is 1.5 V or more, and the sg13_lv devices of the second chip sit directly on VOUT.
     - VMIR is limited during start-up by a soft start of the reference path or by a clamp, chosen with the EA design. The start-up testbench also prints the peak of VOUT at both load ends (startup.vout_peak_v), judged by our own row startup_peak at 1.32 V at most. That limit is the kit's 1.2 V for its thin-oxide devices ("SG13G2 Process Specification", section 1 "General Information") plus 10 %.
     - start-up testbench, rows startup and startup_peak
     - not built: the start-up testbench prints a peak of 1.53 to 1.96 V over the corners and up to 1.82 V in the samples at tt, and VMIR has no limit yet. On the extracted netlist the row startup is met and startup_peak reads up to 1.83 V in the samples at tt, held by ldo:spec:startup_peak
   * - S4
     - medium
     - The loop probes break nets inside ldo (the E-SSF output ahead of MP and MPS, X at the gate of M6, the EA output ahead of C1), but ldo has only the ports VIN, VSS, VOUT, VREF and IBIAS. On the extracted netlist, where the rows are judged, each break is a closed net.
     - ldo gets a pair of ports at each break (VG_DRV and VG, X_DRV and X, EA_DRV and VMIR). Each pair is joined by metal in the parent and by a 0 V source in every testbench other than the loop testbench. The model includes the parasitics of each pair. Because X is inside ldo_essf, that cell has the X_DRV and X pair as well.
     - loop testbench rows pm_*
     - built: ldo carries VG_DRV/VG, X_DRV/X and EA_DRV/VMIR, joined by 0 V sources outside the loop testbench. ldo_essf_adaptive carries the X pair. The rows are judged on the extracted ldo, where the pairs are drawn as adjacent Metal4 tracks. The loop model does not carry their parasitics yet

Review after the first landing
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 18 16

   * - id
     - severity
     - failing case
     - fix in the design
     - covering test or run
     - status
   * - T1
     - high
     - The E-SSF as first sized (ldo_essf, M6 2.35/3 µm) has an inductive output impedance above about 40 kHz and peaks with MP's gate near 89 MHz. At 15 times its current it falls into triode.
     - The regulator's E-SSF (ldo_essf_adaptive) follows the adaptive unit over 16:1 with M4 of 80/0.4 µm, M6 of 12/1 µm and CX (1.2 pF) on X as the dominant pole of its loop. ldo_essf keeps its light-load bias for the equation check.
     - loop testbench rows pm_essf_light and pm_essf_heavy, the fault x_compensation_removed, and the essf testbench's run at the regulator's full-load bias
     - met on the schematic; the full-load run of the essf testbench is given in "Regulator design notes", section "Buffers as sized"
   * - T2
     - high
     - A = 0.85·gm1·RA2 with a fixed RA2 falls several times from 5 mA to 0.1 mA, and the undershoot is the integral of dVSG/A over the load.
     - RA2 is the diode MRD, whose current is three units of the second sense finger, so its conductance follows gm1. The sizer refuses a block whose A above the lag leaves its stated band at either load end of any corner, and writes the undershoot estimate into sizing/ldo.json.
     - tests/test_block.py (band, both ends, every corner), and tests/test_undershoot_estimate.py, the estimate against the load_step testbench at tt within a factor of 2
     - built; the estimate (444 mV at tt) and the testbench (315 mV at tt, with the VG boost) are both far above 60 mV. "Undershoot study" records three attempts
   * - T3
     - high
     - At ff_hot and 0.1 mA, VIN − VA2 = VSG(MP) + VSG(M4) − VGS(M3) leaves MP2 no room.
     - RLS with 5.8 µA from PB0 shifts VBUF up by 0.23 V into the E-SSF input VLS, bypassed by CLS.
     - tests/test_block.py: the same block without RLS is refused at ff_hot, 0.1 mA, with MP2 named
     - met
   * - T4
     - medium
     - VA2's pole is bound to the gain above the lag.
     - The output-pole-dominant model carries A(f) with the lag of CA2 and MRD, and the nodal model carries every capacitance at VA2.
     - rows ugf_light_model and ugf_heavy_model, and the model tests
     - see "Regulator design notes", section "Results on the schematic"
   * - T5
     - medium
     - MPS at 1:1000 needs fingers below the PCell floor, and extraction keeps every finger.
     - MPS and MPS2 are each one finger of MP (2/0.4 µm, 1:125). The regulator's testbenches run on Magic's extraction of ldo with its parallel fingers merged back into multi-finger devices (omegapole/merge.py), which signoff matches against the schematic.
     - tests/test_merge.py, and the time of each testbench at tt on every finger, on the merged netlist and on the schematic, given in "Regulator design notes", section "Layout"
     - built; a load_step run takes 187 s on every finger and 27 s merged
   * - T6
     - medium
     - A faster outer loop needs 0.31 mS or more of EA transconductance into C1.
     - The EA has a 4.7 µA tail and a 6.5 µA follower, with C1 of 2 pF. CC went from 3 to 8 pF, because with 3 pF the EA wound VMIR up and down after a load release and kept a limit cycle going ("Undershoot study", attempt 1). The current table of "Regulator design notes" lists the EA's devices, so the transient study can weigh the lever against the 150 µA row.
     - iq testbench, and loop testbench rows pm_ea_light and pm_ea_heavy
     - met on the schematic

Review after the layout landing
-------------------------------

The fourth set (U1 to U7) is the review in "Design review of the architecture", section "Review after the layout landing". U1 and U2 change the circuit, and they stay open here until the start-up and release repair lands. U5 is met by the R/C extraction and the sensed output.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 18 16

   * - id
     - severity
     - failing case
     - fix in the design
     - covering test or run
     - status
   * - U1
     - high
     - On the 5 to 0.1 mA edge MP is cut off for about 1.1 µs, VA2 winds up to VIN and NSF sags, so VOUT sits 330 mV low after the overshoot.
     - A release path that stops at the light-load VSG, VA2 and the lag node held in their window, and a fixed current into NSF.
     - load_step testbench at every corner
     - open
   * - U2
     - medium
     - A 1 ms start-up ramp at the fine step takes about 320 s a run, 4 core-hours over the corners and samples.
     - The 10 µs ramp at the corners and in the samples, the 1 ms ramp at the five corners with the fine step only in the wake-up range.
     - the time of each testbench printed by .ci/run
     - open
   * - U3
     - medium
     - ugf_light_model took CL as 100 pF at every corner, while the ss corners read cap_wcs (1.1 times the MIM density) and the ff corners cap_bcs (0.9 times), so the prediction at ss_cold lay 30.5 % above the testbench.
     - ``omegapole size`` measures every rppd and cap_cmim of the block with the kit's models at each corner's res and cap sections and temperature (omegapole/ldo/passives.py), and the loop model takes those values.
     - tests/test_passives.py: the values against the model cards at typ, wcs and bcs, and the dominant-pole crossover at ss_cold and ff_cold against the typical passives (1/1.1 and 1/0.9 within 1 %); rows ugf_light_model and ugf_heavy_model
     - met, see "Regulator design notes", section "Results after extraction"
   * - U4
     - medium
     - The model carried no wiring capacitance, and a table committed once would go stale as the layout changes.
     - omegapole/wiring.py writes sizing/ldo_wiring.toml from Magic's extraction of ldo. ``omegapole size`` reads it when it exists and names it in sizing/ldo.json, and ``make test`` checks it against the fresh extraction (5 % or 2 fF, whichever is larger).
     - tests/test_wiring.py: a net just inside and just past its tolerance at both sizes, a stale table, a missing net, a garbled table; the check in ``make test``
     - met
   * - U5
     - medium
     - Extraction without wire resistance, and the 5 mA load current on 24 squares of Metal4 before the pin.
     - R/C extraction for every cell (``parasitics = "rc"``), with merge.py keeping every wire resistor; the divider and M1 reach VOUT by a sense track of their own that meets the net only at the VOUT pin of ldo_pass, on MP's drain bus.
     - dc testbench at 5 mA on the R/C netlist, which prints mp_drain_drop_mv (2.70 mV at ss_hot), against a hand sum of MP's drain bus (2.30 mV at the typical sheet values); tests/test_merge.py for the merge of an R/C netlist; row load_regulation
     - met, see "Regulator design notes", sections "Layout" and "Results after extraction"
   * - U6
     - high
     - Two KLayout runs at once raced on the kit's preprocessed PCell modules in /tmp, and a fault's build failed with FileNotFoundError.
     - Every KLayout run of the Makefile and of the tests gets its own TMPDIR under build/tmp or the test's folder, removed after the run.
     - tests/test_klayout_tmpdir.py: four KLayout runs at once that load the kit's PCell library, ten rounds
     - met
   * - U7
     - medium
     - The loop testbench swept from 1 Hz, so a loop whose dominant pole lies below about 0.6 Hz was refused as "not a negative-feedback loop" and its gain read low.
     - The loop model sweeps from 1 mHz and reports the lowest pole of each loop (where \|T\| has fallen 3 dB), and each loop's sweep in the loop testbench starts at the decade below a tenth of that pole over the corners. loop_post.py prints the low-frequency gain of each loop.
     - tests/test_loop_post.py: a one-pole loop of 88 dB at 0.1 Hz is accepted with its margin and gain, and refused reversed; tests/test_emit.py and tests/test_model.py for the start of each sweep
     - met
