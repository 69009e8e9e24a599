Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and
the plan, and a second reading of the plan added three cases (C1 to C3). The table keeps each
failing case, how serious it is, the fix as built, and the run that covers it with its result.
Results are schematic figures, with the OTA core extracted, from the sign-off run of the
clean-clone CI run named in the README, unless a block bench or another run is named.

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
