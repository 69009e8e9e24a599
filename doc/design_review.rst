Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and
the plan, and a second reading of the plan added three cases (C1 to C3). The table keeps each
failing case, how serious it is, the fix as built, and the run that covers it with its result.
Results are schematic figures, with the OTA core extracted, from the sign-off run of the
clean-clone CI run of commit dc7a88a, unless a block bench or another run is named.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, result
   * - R1
     - tmux off at 3.6 V with ATB held at 0 V: a bus-side NMOS in the MIDN p-well conducts
       through its forward junction and ATB idles near 0.7 V.
     - serious
     - Bus side is a PMOS with its n-well at VMID + 0.55 V (gate VMID - 1.15 V on, VMID - 0.55 V
       off) beside an NMOS whose deep-n-well p-well is at 0 V while off. Middle nodes clamp to
       VMID - 0.55 V.
     - stress bench (stress_v, stress_wells): 1.740 to 1.762 V at the four corners and 0 junctions at the four corners at 3.6 V. The idle bus sits 27 mV above 0 V at ff and 105 C (tmux block bench), since TBP is off at VCL
   * - R2
     - Closing the mux onto 50 pF at 0 V pulls OUTP far below the MID window.
     - serious
     - The bus is precharged to the clamp level, then to VDDA/2 (PRE), before the output side
       closes. The switch drivers decode the order from TM, PRE and HOLD.
     - stress bench, mux bench (gain_dev_pct): mux_gain 0.002 to 0.018 %. The bus charge now comes from the driver's own VCL and VPB buffers (design review V5 and V13 below)
   * - R3
     - CMFB refresh switches on the control side sit near VDDA - 1 V, above the MID window.
     - serious
     - Control-side switches are in the HI domain (VDDA - 1.7 V to VDDA, NMOS p-well at
       VDDA - 1.7 V).
     - stress bench: the control-side switches are HI devices, and the worst CMFB device is a control-side PMOS at 1.75 V |VGB| (stress bench, ff_hot, 3.6 V)
   * - R4
     - Bias readout of a current into 10 Mohm and 50 pF settles only 2.5 % in a step.
     - serious
     - A 50 uA copy of the bias current, on only while TM = 3, runs into 11 kohm returned to
       VCL. VRD stays inside VMID +- 0.5 V, and the tester reads I R as ATB0 - ATB1, because
       tmux clamps ATB1 to VCL in the readout.
     - project row bias_readout_settling (biasread bench, whole stage through test step 3):
       0.011 to 0.060 % at the four corners
   * - R5
     - Loop bench with the switches frozen: VGP, VGN and the CMFB control node have no DC path.
     - serious
     - 1 Gohm from VGP and VGN to VICM. The refresh capacitors are replaced by their average,
       1/(Cr fclk) from OUTP - (VOCM - VCMREF) to the control node for each side, because a
       path to VCMREF alone leaves the output common mode undefined (design notes).
     - loop bench prints op_err_mv: 2.8 to 5.6 mV at the four corners (design review V11 below)
   * - R6
     - Transient benches start from a floating operating point and read before the CMFB settles.
     - serious
     - Every clocked bench starts with PH1, PH1E and PH2 high for 0.2 ns, so every switch is
       closed in the operating point, the outputs sit at VOCM and CTRL at VCMREF.
     - stage and gain benches print cm_err_mv: 4.1 to 8.8 mV of output CM error at the gain bench's reading instant over the four corners (development runs of the gain bench)

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, result
   * - R7
     - One output slews at I0/CL and the other at I0/(2 CL); the output CM dips.
     - minor
     - Slew rate is the differential 1.5 I0/CL with I0 = 250 uA.
     - stage bench at ss_cold: the CM dip is not printed yet; the stage meets function and settling at ss_cold
   * - R8
     - S2 at VICM with a standard PMOS has no drive.
     - minor
     - S2's PMOS is pfet_01v8_lvt, L = 0.35 um, with its n-well on VICM. The S2 NMOS p-well is on VMPL, which keeps 0.4 V of margin to a low VGP.
     - stage bench at ss_cold: step_v 1.9994 V at ss_cold
   * - R9
     - 95 ns phases did not fill the period, and the clocks swung 1.8 V at vddl = 1.62 V.
     - minor
     - Phases of 97.5 ns with 2.5 ns gaps, clocks at VDDL swing in every bench.
     - every clocked bench
   * - R10
     - At a 60 degree margin the settling residual eats the gain budget.
     - minor
     - Capacitors from unit cap_mim_m3_1 cells, budget 0.075 % for mismatch and 0.03 % for
       settling.
     - gain bench, gain_error_mismatch: -0.080 to +0.038 % in 40 of 40 runs
   * - R11
     - Mux error with 2 kohm of path Ron.
     - minor
     - Whole T-switch path Ron at most 1.5 kohm.
     - tmux block bench (ron_kohm): 0.50 to 1.11 kohm over the corners and at ss, -40 C, 3.6 V
   * - R12
     - Outputs beyond 1.1 times full scale leave the MID window.
     - minor
     - Overrange to 1.2 times full scale is a listed run outside CI.
     - run once outside CI (make overrange, doc/crossings.rst): the gain holds (2.400 V step at tt), the S4 and S6 wells at the Cf plates are forward by up to 0.16 V, and no device exceeds 1.758 V. Listed
   * - R13
     - At 3.6 V, M5 and M7 sit at 1.65 to 1.75 V.
     - minor
     - PMOS cascode gates are referred to VDDA (resistor offsets below VBP) and NMOS cascode
       gates to VSSA, so M9 and M7' together take 0.8 V and the folding nodes sit at 0.63 V.
     - stress bench, worst device named: the worst OTA devices are M4a' and M3a' at 1.746 V at ss_cold and 3.6 V, under 1.8 V but over the 1.7 V design rule
   * - R14
     - 110 transients fit 30 minutes only below 15 CPU seconds per simulated microsecond.
     - minor
     - Benches stay under 10 us except the 10 us ramp, at a 2 ns print step.
     - CI log: the clean-clone CI run of commit 70f3041 took 1459 s of wall time and 124 CPU minutes on 8 cores, the stress bench over the whole test sequence being the longest run. The stage bench costs 25 CPU seconds for 4.2 us at tt (5.9 s per simulated microsecond, run alone) (the earlier measurement, with the driver before this review, gave 57 s)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, result
   * - C1
     - At slow, -40 C and 3.6 V neither bus-side device passes the low output (1.3 V), and no
       locked corner pairs slow with 3.6 V in the mux bench.
     - serious
     - Bus NMOS in a deep-n-well p-well: 0 V while off, lifted with its gate (p-well to
       VMID - 1.15 V, gate to VMID + 0.55 V) once the bus has reached the clamp level.
     - project row mux_gain_ss_cold_3v6 (mux bench at ss_cold, 3.6 V): 0.0009 %, met
   * - C2
     - HOLD and PRE had no agreed timing, and PRE had to select two precharge levels.
     - serious
     - The switch drivers decode every switch state from TM, PRE and HOLD (doc/switch_states.rst). PRE low with TM set gives the clamp level, PRE high gives
       VDDA/2 from the driver's VPB buffer. HOLD may change only inside PH2, and TM returns to 0 only after a clamp-level
       step of at least 0.3 us. The sequencer must keep these rules.
     - rtl/tmseq.sv keeps these rules, and RELEASE lasts 1.2 us. Rows logic_bench and
       logic_reset (seq_tb, which checks each rule): 0 failures and 0 unknown outputs. The
       stress bench replays the whole recorded sequence at 3.6 V (stress_v, stress_wells):
       1.740 to 1.762 V and 0 junctions at the four corners
   * - C3
     - In the offset readout S3 stays on in PH2 and shorts the outputs through three switches.
     - serious
     - S3 has its own gate nets, open when TM = 2. S7 flips the Cs bottom plates onto the
       outputs in every amplify phase of TM = 2. It is decoded from PH2 or HOLD as deep as S3,
       so S1 closes only after S7 has opened (doc/switch_states.rst).
     - project rows offset_readout (offset bench): -0.001 to +0.021 mV, and
       offset_phase_margin (loop_offset bench): 69.5 deg at ss_cold to 129 deg at ff_hot; S1
       closes 3.5 to 6.2 ns after S7 opens (offset bench)

Review of the first stage on transistors
----------------------------------------

The landed stage was read again (netlists, stress waveforms at tt and 3.6 V, a clean-clone CI
run). Results are schematic figures with the extracted OTA core from the sign-off run named in
the README, unless a block bench or the crossings run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, result
   * - V1
     - A PMOS of the driver's cascode bias spanned VDDA to a 0.95 V node, 2.67 V at 3.6 V.
     - serious
     - The device is gone. Every rail is a tap of one res_high_po string across VDDA, and
       series poly resistors or cascodes on divider taps take the voltage a mirror device
       would see beyond 1.7 V.
     - stress bench at 3.6 V (stress_v): 1.740 to 1.762 V at the four corners
   * - V2
     - 115 devices over 1.8 V in normal operation at tt and 3.6 V, from LO gates and shifter
       stacks ringing past their rails at the clock edges.
     - serious
     - The LO logic runs from VLO = 0.9 VDDL, every pin reaches it through the same 0.9
       divider, the S2 delay is an RC, and every node between series devices has 20 fF of MIM.
     - stress bench at 3.6 V (stress_v): 1.740 to 1.762 V at the four corners
   * - V3
     - S2 PMOS n-wells on VICM forward by 0.31 V when the summing nodes are kicked, S2 NMOS
       p-well on VMPL forward by 0.24 V at the first edge.
     - serious
     - The S2 PMOS n-wells sit on VS2NW, 0.5 V above VICM. The S2 NMOS sits on the substrate,
       and its VGB is the LO high level, 0.9 VDDL.
     - stress bench at 3.6 V (stress_wells): 0 junctions at the four corners; crossing ff_hot_rchigh, 0 junctions
   * - V4
     - Refresh and other floating plates started far from their levels in every clocked bench.
     - serious
     - Every clocked bench starts with PH1, PH1E and PH2 high for 0.2 ns, so every switch is
       closed in the operating point and each plate starts at its level.
     - stress bench (stress_wells, including the first nanoseconds): 0 junctions at the four corners
   * - V5
     - The middle-node clamps charged the 50 pF bus from VMNL, which fell from 1.20 V to 0.55 V.
     - serious
     - Two bus buffers of the driver, VCL for the clamp-level steps and VPB for the precharge,
       carry all bus charge. No domain rail does.
     - stress bench, gain-check step (stress_v, stress_wells): 1.740 to 1.762 V at the four corners, 0 junctions at the four corners; mux bench
       (mux_gain): mux_gain 0.002 to 0.018 %
   * - V6
     - Domain spans followed the poly-resistor corner, up to 1.98 V.
     - serious
     - Each rail is a fixed fraction of VDDA from one resistor string (MIDN and HI 34/72, MIDP
       33/72), so the spans are ratios of like resistors.
     - swdrv block operating point at 3.6 V at nine corners and crossings: MIDN 1.679 to
       1.706 V, MIDP 1.616 to 1.660 V, HI 1.688 to 1.704 V; high against low resistors differ
       by under 1 mV
   * - V7
     - 22 of 110 sign-off runs reached their operating point only through the transient
       fallback, and two mismatch runs gave no value.
     - serious
     - Newton from ngspice's cold guess wandered, and gmin stepping failed where the driver's
       class-A rails gave way under the stepping conductance. Every clocked bench and the loop
       bench now start Newton from their own solution at the nearest sign-off state, generated
       by benches/include/start_state.py and keyed on temperature and supplies. The fallback
       had left the test bus charged to 1.0 to 1.6 V, which the DC solution does not have.
     - CI run of commit 55f809f: no fallback note in any bench, every mismatch sample gives a
       value (40 of 40 and 32 of 32); the 90 stage-bench operating points of the previous CI
       run converge in 7 to 10 Newton iterations
   * - V8
     - Output common mode 26 to 37 mV off 5 us after a supply ramp, 5 to 10 mV in steady
       operation.
     - serious
     - Cr is Cc/2 (the start-up error falls to 0.72 a clock), and VCMREF comes from VBP through
       25 kohm with 1 pF to VDDA (4 pF until the supply-ramp changes of the bias). Of the steady error, 2.3 to 5.2 mV is VCMREF under the M9
       balance point (gain bench, balance_mv), the rest refresh charge injection.
     - ramp bench (startup_cm): 1.9 to 9.2 mV at the four corners for both ramps (was up to 36.9 mV)
   * - V9
     - The README placed deep-n-well p-wells in the OTA, whose NMOS bodies are all on VSSA.
     - minor
     - The README now says that the OTA's NMOS sit on VSSA and why, and that the deep-n-well
       p-wells belong to the switches and drivers.
     - read against ip/ota_stack.sp and ip/ota_core.sp
   * - V10
     - The WELLS section of swdrv.sp described diodes that had been removed.
     - minor
     - The section is gone.
     - read against ip/swdrv.sp
   * - V11
     - The loop break hid the OTA input capacitance from the feedback network.
     - minor
     - A second OTA with its own bias loads the network side of both breaks for the AC runs,
       its outputs copying the real ones. Crossover moved from 29.1 to 26.4 MHz at tt.
     - loop bench (phase_margin, cmfb_margin): 84.3 to 85.9 deg and 86.9 to 87.0 deg; op_err_mv 2.8 to 5.6 mV
   * - V12
     - The outputs reset in the sampling phase, so the settling row sees a 1 V move a side.
     - minor
     - Stated beside the settling figure in the README, with the held reverse step.
     - stage bench (settling): 0.001 to 0.044 mV at the four corners
   * - V13
     - The bus precharge drew its charge from the VOCM pin, which sagged from 1.80 V to 1.37 V.
     - serious
     - The bus is precharged from the driver's own VPB buffer. VOCM only feeds S4 and the CMFB.
     - stress and mux benches (stress_wells, mux_gain): 0 junctions at the four corners, mux_gain 0.002 to 0.018 %

Switch-driver domain scheme
---------------------------

The first driver offset each domain rail from VMID by a fixed current through res_high_po, so
the spans followed the resistor corner (V6). Every rail is now a tap of one res_high_po string
across VDDA, buffered by a follower whose replica runs at the same current density, and two
further buffers (VCL, VPB) carry the bus charge. The spans are ratios of like resistors, and no
span exceeds 1.7 V at 3.6 V.

The price is that every window scales with VDDA. We reviewed the scheme against the runs of
this issue:

- The MID window is VMID +- 11/72 VDDA, which is +-0.458 V at 3.0 V against +-0.5 V of output
  at full scale. The stress bench at 3.0 V (outside the specification's 3.6 V condition) finds
  output-side and Cf-plate junctions forward by up to 0.13 V, and the CMFB control-side
  junctions under RBP and CTRL by up to 0.35 V at ss_cold. RBP goes under VHIL when it floats for
  2 ns between the MIDN and HI refresh switches, and CTRL when the output common mode dips in a
  test step (doc/crossings.rst, runs of commit 55f809f). At 3.0 V VHIL sits 20 mV under
  VCMREF, and the MID window lies 42 mV inside the full-scale output. A window that holds at
  both ends needs an offset that follows neither the supply nor the resistors, which the stage
  has no reference for. A ratio tap cannot give it:
  +-0.55 V at 3.0 V and a 1.7 V span at 3.6 V need opposite fractions. Three attempts (a wider
  MID window, capacitors on the refresh plates, VHIL one unit lower) are in doc/crossings.rst,
  and the case is listed (wells_at_3v0).
- At 1.2 times full scale the outputs leave the MID window, as design review R12 foresaw
  (doc/crossings.rst).
- The driver draws 330 uA static against the plan's 100 uA, its slowest edge takes 1.67 ns at
  tt against 1 ns, and its non-overlap at ss, -40 C and 3.0 V is 1.24 ns against 1.5 ns (swdrv
  block bench). The specification's power row holds with it, and the settling row holds with
  these edges. Three attempts at the current and the edges are in doc/design_notes.rst. The
  budgets stay listed (swdrv_budgets).
- The operating point of the whole stage is found by Newton only from a start state (design
  review V7, doc/design_notes.rst), because the class-A rails give way under gmin stepping.

Review of the closed and drawn stage
------------------------------------

The stage was read again once every row of the specification was met with the extracted OTA
core (netlists, the ramp bench's waveforms at ff and 105 C, the pending list, the crossings
record and a clean-clone CI run). Results are schematic figures with the extracted OTA core from
the sign-off run of the clean-clone CI run of commit dc7a88a, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, result
   * - W1
     - VDDA ramp of 1 us to 3.6 V: 160 devices over 1.8 V, the ota_core mirrors at 3.03 to
       3.58 V of VGD while the OTA bias was not yet up, and over 100 forward junctions.
     - serious
     - The NMOS ladder and the bias block's own sources take their current from XMPF, a 10 uA
       diode with 0.5 pF on its cascode tap, so VCN1 and VCN2 are up before VBP opens the tail.
       The OTA ladders have 0.5 pF of gate decoupling and VCMREF 1 pF, and the PMOS stack nodes
       P7 to P10 have MIM to VDDA. The driver's rails still lag the ramp.
     - ramp bench (stretch rows ramp_stress_v, ramp_stress_wells): 1.77 to 3.62 V and 81 to 134 junctions at the four corners, start-up rows 1.4 to 8.3 mV and at most 0.29 mV. No bias or OTA
       device passes 1.8 V in seven of the eight ramp runs (design notes, Supply ramps: bias
       and OTA devices). Open
   * - W2
     - Every domain window is a fixed fraction of VDDA, so at 3.0 V the MID window is
       VMID +- 0.458 V against +-0.5 V of output, junctions are forward at 3.0 V and gain_error
       reads -0.232 % at ff, 105 C and 3.0 V.
     - serious
     - Traced to the off switches on the outputs, whose gates sit on the window edges and
       conduct at 105 C (design notes, Gain error at ff, 105 C and 3.0 V). A first cut of
       VDDL-referred rails gave -0.014 % there, but broke the gain at ss_cold and was taken out
       (Y1 to Y8 below).
     - project rows gain_error_mismatch_ff_hot_3v0 (-0.365 to -0.170 % over the 10 samples) and stress_normal_wells_3v0
       (8, 6, 0 and 4 junctions at tt, ss_cold, ss_hot and ff_hot), both pending
   * - W3
     - The crossings and the overrange case were last run before the readouts, the whole test
       sequence and the VCL capacitors.
     - serious
     - make crossings and make overrange run again on the circuit of this review's fixes, with
       the new short stress, VDDL ramp and brown-out benches at every crossing.
     - doc/crossings.rst, run of commit 2d02efa
   * - W4
     - The planted cascode fault reran the 17.2 us stress bench at every corner, 577 s of a
       1459 s CI run.
     - minor
     - Short normal-mode stress bench (2.4 us of full-scale steps at the 0.25 ns step limit),
       and the fault aims at its row.
     - fault cascode_body_on_substrate caught by stress_normal_v (1.901 to 1.985 V at the four corners); project rows
       stress_normal_v and stress_normal_wells: 8, 6, 0 and 4 junctions at tt, ss_cold, ss_hot and ff_hot6
   * - W5
     - The loop bench at the crossing ff_hot_3v0 reached its operating point only through the
       transient fallback.
     - minor
     - Start states at every supply that a locked or project row sets and at each crossing
       (benches/include/start_state.py).
     - crossings run: every loop case by plain Newton, 83.7 to 85.5 deg and 72.0 to 75.3 deg
   * - W6
     - offset_readout ran without mismatch, where the stage has no offset to read, and under
       mismatch its figure was the offset itself.
     - minor
     - The figure is the bus reading against an ideal flip-around of the same sample's OTA,
       whose input is read at the summing nodes, over the readout's feedback factor, under 4
       mismatch samples at tt and ss_cold.
     - project row offset_readout: -0.015 to +0.040 mV at tt and +0.009 to +0.048 mV at ss_cold over 4 samples, while the offsets read at the bus span -0.84 to +2.77 mV
   * - W7
     - benches/loop_offset.sp repeated 160 lines of benches/loop.sp.
     - minor
     - Both decks include benches/include/loop_stage.sp and keep only their title, test
       controls, cell includes and start state.
     - loop and loop_offset figures identical before and after at tt (85.056 deg, 86.913 deg,
       3.0785 mV; 99.134 deg, 99.624 deg, 4.9372 mV, development runs)
   * - W8
     - At ff, 105 C and 3.0 V the gain read through the test mux is 0.30 % off, 0.24 % of it in
       the held output.
     - minor
     - Same cause as W2: the held outputs at full scale sit beyond the off gates' window edges.
     - project row mux_gain_ff_hot_3v0: 0.250 %, pending
   * - W9
     - The crossings configuration had no layout key for ota_core and ran a bare core
       schematic.
     - minor
     - benches/crossings/crossings.toml gives ota_core its layout key.
     - crossings run of commit 2d02efa
   * - W10
     - swdrv holds about 88,000 um2 of MIM and bias 17,000 um2, against 2,400 um2 for the gain
       network.
     - minor
     - sizing/area.py (make area) estimates each block from its netlist. The bias decoupling
       fell to about 2,100 um2 of MIM. The driver's rail decoupling was sized to the 30 mV
       droop budget in the first cut of VDDL-referred rails, which is not kept.
     - make area: the stage's devices take 118,000 um2, 0.18 mm2 with a routing factor of 1.5, of which swdrv 149,000 um2 (88,000 um2 of MIM)
   * - W11
     - 64-clock gain check at ff_hot: S7's PMOS leaks into the floating Cs plates, and the
       release forwards S4 and S6 p-wells 0.229 V.
     - serious
     - S7 is an NMOS alone.
     - stress_hold rows, CI run of commit 42391dd: 1.752 V, 0 junctions

Review of the plan's additions
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by, result
   * - X1
     - VDDL late with VDDA at 3.6 V: the followers of VMNL, VMPL and VCL drain from VDDL, so
       the rails fall to 0 V, a MIDP switch sees about 2.35 V and the MIDP latches keep an
       unknown state.
     - serious
     - Open. The first cut of VDDL-referred rails drained every follower from VDDA and gave
       the latches defaults, but still left 2.36 V on the MIDP cascodes (Y2).
     - project rows ramp_vddl_v, ramp_vddl_wells, ramp_vddl_cm, ramp_vddl_gain: 2.64 to 2.90 V and 18 to 60 junctions at the four corners, start-up 3.4 to 8.8 mV and at most 0.13 mV, pending
   * - X2
     - Fixed fractions of VDDA cannot give a MID window of VMID +- 0.55 V at 3.0 V and spans
       of 1.7 V at 3.6 V.
     - serious
     - Open. The first cut took the spans from VDDL through a reference amplifier and was
       reviewed (Y1 to Y8 below). It is not kept.
     - stress_normal_wells_3v0 and gain_error_mismatch_ff_hot_3v0, pending
   * - X4
     - The new modes and drawn blocks add runs, and CI would grow to about an hour.
     - serious
     - Faults on short benches, full searches as make targets.
     - the CI time printed by .ci/run: 1210 s of wall time and 138 CPU minutes on 8 cores, the stage's faults 108 s (was 577 s)

Review of the VDDL-referred domain scheme
-----------------------------------------

The first cut of rails referred to VDDL (swdrv.sp of merge commit 5ed9604) and the bias
start-up changes were reviewed once by a reviewer who had only the specification, the plan and
the netlists. The cases were worked by hand and with ngspice operating points and transients of
copies of the netlists, at nominal and without mismatch. Because of Y4 and the gain figures at
ss_cold the first cut was taken out of the netlist, and each finding stands for the next cut.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix asked for
     - Covered by, result
   * - Y1
     - The local bias master was fed through 1.2 Mohm into about 17 pF of mirror gates, so the
       rails left their windows for microseconds in every VDDA ramp (VHIL at VDDA, S1's n-well
       0.69 V under INP).
     - serious
     - Masters fast enough to follow a 1 us ramp, the wide pull-downs on a gate of their own
       or a start-up current.
     - the first cut's last change made the masters four units each (design notes, Rails
       late in a VDDA ramp); ramp rows stay open
   * - Y2
     - With VDDL at 0 V and VDDA at 3.6 V the MIDP cascodes on VDDL or VLO see 2.36 V of VGD,
       and the reference input on VDDL 1.95 to 2.16 V.
     - serious
     - A cascode gate level that stays up without VDDL, and a cascode on the reference input.
     - ramp_vddl rows, pending
   * - Y3
     - A 1 us VDDA fall takes VHIL to -0.93 V and VMNL to -0.40 V, which forwards the n-wells on
       them.
     - serious
     - Clamp the low rails at VSSA and keep PMOS n-wells off VHIL and VMNL.
     - brownout rows, pending
   * - Y4
     - S1's on-resistance at ss, -40 C, 3.0 V and VDDL 1.62 V reaches 2.6 to 4.0 kohm just above
       mid-scale against 500 ohm, because the MID switches keep only 0.94 V of gate drive with
       0.57 V of body bias.
     - serious
     - Low-Vt or wider MID switches, or a span reference that does not fall with VDDL.
     - gain bench at ss_cold on the first cut: -0.173 % without mismatch, -0.689 % on one of
       ten samples (development run); the cut was taken out
   * - Y5
     - The spans pass 1.7 V at 3.6 V and VDDL 1.8 V (MIDN 1.733 V at ss, 105 C), from 0.94 VDDL,
       uncascoded span copies and a follower at 1.9 times its replica's density.
     - serious
     - Cascoded span copies, the follower at its replica's density, spans near 0.92 VDDL.
     - open for the next cut
   * - Y6
     - With VDDL absent at 3.0 V and ss, -40 C the floor leaves VHIL at 1.833 V against CTRL at
       1.595 V, so the HI p-wells are forward by 0.24 V, and with VDDL present the margin is
       79 mV.
     - serious
     - Refer VHIL to the HI channel level (VBP less a fixed drop, within a 1.7 V span).
     - open for the next cut
   * - Y7
     - swdrv draws 357 uA at tt, 3.6 times its budget.
     - minor
     - Restate the budget or cut the pull-downs once Y1 and Y2 are fixed.
     - pending swdrv_budgets (330 uA with the driver as built)
   * - Y8
     - With VDDL absent the first cut's latch defaults close the P1 and P2 switches, against
       the plan's rule that every switch is held open.
     - minor
     - Amend the rule with its reason (open switches left the outputs at 2.79 V), or hold the
       outputs by a weak VDDA-domain path.
     - open for the next cut
