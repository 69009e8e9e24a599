# bagstack datasheet

bagstack is a fully differential switched-capacitor amplifier with a gain of 4 that drives the
5 MS/s SAR input of a microcontroller. It is built in SKY130 on 1.8 V core devices alone and runs
from a 3.0 to 3.6 V analog rail. The amplifier is a stacked recycling folded-cascode OTA with
K = 3 split mirrors whose triple-cascode branches share the rail, so that no device sees more than
1.8 V. The sampling network is bottom-plate, with Cs = 4 Cu and Cf = Cu of 0.5 pF MIM units, and
a switched-capacitor CMFB sets the output common mode. Every switch gate is driven in the voltage
domain of its channel. A test mode, stepped by a synthesised sequencer, routes the held output,
the OTA offset and a copy of the bias current onto a two-wire analog test bus.

| parameter | typical (tt, 3.3 V, 27 C) | over the four corners | source |
|---|---|---|---|
| gain, error figures within about 0.02 % of numerical error (Model) | 4, -0.0003 % error | -0.031 to -0.0003 % error, -0.085 to +0.026 % with mismatch | schematic, extracted OTA core |
| settling error 80 ns into the amplify phase, -1 V to +1 V step | 0.002 mV | 0.084 mV at most | schematic, extracted OTA core |
| phase margin, gain of 4, 2 pF a side | 85.2 deg at 27.5 MHz | 84.5 deg at least | schematic, extracted OTA core |
| PSRR, DC to 1 MHz, with mismatch | 75.4 dB at least | 74.2 dB at least | schematic, extracted OTA core |
| power, VDDA, VDDL, clocks and IREF | 2.70 mW | | schematic, extracted OTA core |
| peak device voltage at 3.6 V, whole test sequence | 1.745 V | 1.764 V, no forward well, also through a full-length gain check at ff_hot | schematic, extracted OTA core |
| output noise, differential (estimate) | 516 uV rms | 590 uV rms at most | model |
| THD at 2 Vpp | -111 dBc | -96 dBc worst (ss_hot) | model |

Every figure in this datasheet comes from the clean-clone CI run of commit 42391dd
(`bash .ci/run`, which runs `signoff run signoff/bagstack.toml`) at the corners tt (3.3 V, 27 C),
ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 105 C) and ff_hot (3.6 V, 105 C), unless another run is
named. Schematic figures simulate the OTA core from its extracted layout and every other block
from its schematic with estimated wire loads. Model figures come from the model bench of the same
run, whose parameters are block simulations at the same corner.

## Pins

| pin | direction | level | description |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog rail |
| VSSA | supply | 0 V | ground and substrate |
| VDDL | supply | 1.62 to 1.8 V | logic rail, the swing of every control input |
| INP, INN | input | VDDA/2 +- 0.3 V common mode | +-0.25 V differential full scale, from a 50 ohm source |
| OUTP, OUTN | output | VOCM +- 0.5 V | +-1.0 V differential full scale, 2 pF per side |
| VOCM | input | VDDA/2 | output common mode, through 1 kohm |
| IREF | input | 20 uA | reference current into the chip |
| PH1, PH1E, PH2 | input | VDDL | non-overlapping clocks, edges of 0.2 ns or more |
| HOLD, TM0, TM1, PRE | input | VDDL | test controls, from the sequencer |
| ATB0, ATB1 | inout | 0 V idle | analog test bus, 10 Mohm and 50 pF at the tester |

The sequencer is a separate standard-cell block on VDDL:

| pin | direction | description |
|---|---|---|
| ph2 | input | the stage's PH2, every register clocks on its rising edge |
| rstn | input | reset, active low, asserted at once and released on the second PH2 edge |
| strobe | input | tester strobe, asynchronous, a rising edge starts a sequence |
| tm[1:0], pre, hold | output | to TM1, TM0, PRE and HOLD of the stage, each straight from a flip-flop |

The sequencer is rtl/tmseq.sv. It is routed in the stock OpenROAD flow on sky130_fd_sc_hd in a
50 um by 50 um core.

## Absolute maximum ratings

With VDDA at 3.6 V, the ratings are the conditions under which the benches hold every device at
or under 1.8 V. Beyond them the 1.8 V devices are overstressed or a switch well conducts. At
3.0 V they do not hold yet (Open items).

| parameter | rating | reason |
|---|---|---|
| VDDA to VSSA, steady | 0 to 3.6 V | stress rows at 3.6 V |
| VDDL to VSSA, steady | 0 to 1.8 V | the LO gates see VDDL across their oxide |
| supply sequence | none rated yet | a VDDA ramp with VDDL present, a VDDL ramp after VDDA and a 1 us fall of VDDA all take devices over 1.8 V today (see Power-up) |
| INP, INN, VOCM | VDDA/2 +- 11/72 VDDA, and within VSSA to VDDA | the MID window of the switch wells, +-0.458 V at 3.0 V |
| PH1, PH1E, PH2, HOLD, TM0, TM1, PRE | 0 to VDDL | LO-domain gates |
| ATB0, ATB1 | 0 to 1.8 V with TM = 0 | the gates of the bus and clamp NMOS sit at VSSA, read from the netlist (no bench drives the bus in normal mode); in test mode the bus is driven by the stage alone |
| IREF | 20 uA | the only current the benches apply |
| junction temperature | -40 to 105 C | the corners |

## Normal operation

The stage samples in PH1 and amplifies in PH2, at 5 MS/s. The period is 200 ns, PH1 and PH2 are
97.5 ns each with 2.5 ns gaps, and PH1E falls 1 ns before PH1.

- In PH1 the input is sampled on the bottom plates of Cs while the OTA inputs are held at VICM.
  Cf is reset to VOCM and the outputs are shorted together.
- PH1E opens the summing-node switches first, so that the sample is taken while the bottom
  plates still track the input.
- In PH2 the two Cs bottom plates are shorted together and Cf closes around the OTA, so the
  differential output is 4 times the sampled differential input. The source's common mode never
  reaches the OTA.
- The SAR samples at the end of PH2.

Because the outputs are reset in every sampling phase, each amplify phase moves the
differential output by up to 1 V. TM = 0 is normal mode, in which the test bus is released and
the test switches draw no current.

## Test mode

A rising edge of the tester strobe starts the sequencer, which steps through three tests and
holds each reading for 64 clocks (12.8 us). Every step first charges the bus to the clamp level
and then precharges it to VDDA/2, so that neither the 50 pF bus nor the tester's 10 Mohm ever
pulls an output or a switch beyond its rating. HOLD changes only inside PH2, and a clamp-level
step of at least 0.3 us precedes every change of TM.

Through READ the summing nodes and the Cs bottom plates have no common-mode reference, so only
leakage moves them. At 3.6 V a full-scale gain check held for the whole 64 clocks keeps every
device at or under 1.752 V and leaves no junction forward at the first sampling phase after the
hold (stress_hold, ff_hot). The stress rows over the whole sequence come from a bench that holds
each reading for 8 clocks.

| step | TM | on ATB0 and ATB1 | the tester reads |
|---|---|---|---|
| gain check | 1 | OUTP and OUTN, held in an amplify phase | ATB0 - ATB1 = 4 times the sampled differential input |
| offset readout | 2 | OUTP and OUTN with Cs and Cf flipped around the OTA (feedback factor about 0.9) | ATB0 - ATB1 = 0.8 times the sampled input plus the OTA offset over the feedback factor, so the offset alone with a zero input |
| bias readout | 3 | VRD and the clamp level VCL | ATB0 - ATB1 = the readout copy of the bias current (2.5 IREF, 50 uA) times 11 kohm, about 0.55 V |

Each step runs through four states, counted in PH2 clocks:

| state | PRE | HOLD | clocks | bus |
|---|---|---|---|---|
| CLAMP | 0 | 0 | 6 | charges to the clamp level VCL |
| PRECHARGE | 1 | 0 | 6 | precharged to VDDA/2 |
| READ | 0 | 1 | 64 | carries the reading |
| RELEASE | 0 | 0 | 6 | clamped back to VCL |

A whole sequence takes 246 clocks (49.2 us), after which TM returns to 0 and the bus is released. In
the offset readout S3 stays open and the flip-around switch S7, an NMOS alone, joins S6 in every
amplify phase. In the bias readout a copy of the bias current is switched on for the whole step, and
it is off in every other mode. A reset clears every output at once, also in the middle of a reading,
where it drops TM without the clamp-level step, so the tester must reset the sequencer only in
normal mode. The switch states that each control gives are tabulated in doc/switch_states.rst, and
the sequencer in doc/sequencer.rst.

## Power-up

The stage recovers from every supply order that the benches apply: 5 us after VDDA or VDDL has
reached its level, the output common mode is within 9 mV of VOCM and the differential output
within 0.3 mV of 4 times a 0.125 V differential input at every corner. Its devices are not yet
protected while a supply moves, so no supply order is rated (Absolute maximum ratings).

| case | bench | recovery 5 us after the ramp | worst device, forward junctions | source |
|---|---|---|---|---|
| VDDA from 0 to 3.6 V in 1 us and 10 us, VDDL, clocks and IREF present | ramp | 1.7 to 8.0 mV common mode, at most 0.15 mV differential | 1.77 to 3.62 V, 77 to 131 | schematic, extracted OTA core |
| VDDL from 0 V after 3 us in 1 us and 10 us, VDDA at 3.6 V, clocks once VDDL is up | ramp_vddl | 3.5 to 9.0 mV common mode, at most 0.26 mV differential | 2.64 to 2.90 V, 16 to 57 | schematic, extracted OTA core |
| VDDA from 3.6 V to 0 V in 1 us, VDDL, clocks and IREF present | brownout | | 1.86 to 1.95 V, 115 to 182 | schematic, extracted OTA core |

In a VDDA ramp the bias comes up ahead of the OTA, and the overstress comes from the switch
driver, whose domain rails lag the ramp behind their decoupling while the input and VOCM pins
follow VDDA/2. With VDDL absent, the driver's low rails follow VDDL down, and when VDDA falls the
charge on the outputs and rails drains through forward well junctions.

![Power-up](plots/power_up.png)

Domain rails and outputs through a 1 us VDDA ramp to 3.6 V at tt (ramp bench of the sign-off run).

## Electrical characteristics

The table below was written by doc/plots/spec_table.py from spec/values.csv of that run. Each
cell is the value at that corner, or the least and greatest where the corner has several runs
(mismatch samples, the two supply ramps). signoff labels the stage's runs schematic, and its
notes in the same run say that the OTA core alone was simulated from its extracted layout.
model_agreement compares the model with the gain bench's transient, and thd is a model figure.
logic_bench to flow_violations are logic and flow figures, run once.

| row | figure | limit | tt | ss_cold | ss_hot | ff_hot | netlist |
|---|---|---|---|---|---|---|---|
| function_tt | stage.step_v | 1.98 to 2.02 V | 2 |  |  |  | schematic |
| function | stage.step_v | 1.98 to 2.02 V | 2 | 1.999 | 2 | 1.999 | schematic |
| gain_error | gain.err_pct | -0.2 to 0.2 % | -0.00032 | -0.01638 | -0.02889 | -0.03104 | schematic |
| gain_error_mismatch | gain.err_pct | -0.2 to 0.2 % | -0.01795 to 0.02633 | -0.0476 to 0.008615 | -0.05479 to -0.00195 | -0.08477 to 0.01648 | schematic |
| settling | stage.settle_err_mv | <= 2 mV | 0.0015 | 0.0016 | 0.0839 | 0.0381 | schematic |
| phase_margin | loop.dm_pm_deg | >= 60 deg | 85.16 | 84.55 | 86.05 | 85.17 | schematic |
| cmfb_margin | loop.cm_pm_deg | >= 50 deg | 73.48 | 71.87 | 72.25 | 75.22 | schematic |
| psrr | psrr.psrr_db | >= 55 dB | 75.42 to 94.81 | 76.38 to 87.56 | 74.2 to 93.61 | 74.62 to 93.46 | schematic |
| stress_v | stress.worst_v | <= 1.8 V | 1.745 | 1.764 | 1.739 | 1.759 | schematic |
| stress_wells | stress.fwd_wells | <= 0 junctions | 0 | 0 | 0 | 0 | schematic |
| mux_gain | mux.gain_dev_pct | <= 0.1 % | 0.00311 | 0.001821 | 0.01731 | 0.03489 | schematic |
| power | power.total_mw | <= 4 mW | 2.695 |  |  |  | schematic |
| model_agreement | model.agree_pct | <= 0.05 % | 0.01568 | 0.002215 | 0.00493 | 0.01042 | schematic |
| startup_cm | ramp.cm_err_mv | <= 25 mV | 5.779 to 7.063 | 6.665 to 7.977 | 1.664 to 3.6 | 6.845 to 7.067 | schematic |
| startup_gain | ramp.vod_err_mv | <= 20 mV | 0.0813 to 0.0821 | 0.0508 to 0.151 | 0.1019 to 0.1028 | 0.0921 to 0.0931 | schematic |
| thd (stretch) | model.thd_dbc | <= -74 dBc | -111.1 | -113 | -96.21 | -105.6 | schematic |
| ramp_stress_v (stretch) | ramp.worst_v | <= 1.8 V | 1.868 to 3.599 | 2.104 to 3.616 | 1.77 to 3.534 | 1.873 to 3.513 | schematic |
| ramp_stress_wells (stretch) | ramp.fwd_wells | <= 0 junctions | 115 to 128 | 125 to 131 | 91 to 115 | 77 to 109 | schematic |
| logic_bench | seq_tb.failures | <= 0 failures | 0 |  |  |  | configured |
| logic_reset | seq_tb.x_outputs | <= 0 outputs | 0 |  |  |  | configured |
| flow_slack_slow | seq_flow.slack_slow_ns | >= 0 ns | 1.874 |  |  |  | configured |
| flow_slack_fast | seq_flow.slack_fast_ns | >= 0 ns | 0.302 |  |  |  | configured |
| flow_violations | seq_flow.violations | <= 0 violations | 0 |  |  |  | configured |
| mux_gain_ss_cold_3v6 | mux.gain_dev_pct | <= 0.1 % |  | 0.0132 |  |  | schematic |
| offset_readout | offset.offset_err_mv | -0.25 to 0.25 mV | -0.01385 to 0.04022 | 0.01938 to 0.06236 |  |  | schematic |
| offset_phase_margin | loop_offset.dm_pm_deg | >= 60 deg | 98.61 | 69.33 | 88.26 | 131.3 | schematic |
| stress_normal_v | stress_normal.worst_v | <= 1.8 V | 1.744 | 1.75 | 1.739 | 1.752 | schematic |
| stress_normal_wells | stress_normal.fwd_wells | <= 0 junctions | 0 | 0 | 0 | 0 | schematic |
| stress_hold_v | stress_hold.worst_v | <= 1.8 V |  |  |  | 1.752 | schematic |
| stress_hold_wells | stress_hold.fwd_wells | <= 0 junctions |  |  |  | 0 | schematic |
| stress_normal_wells_3v0 | stress_normal.fwd_wells | <= 0 junctions | 8 | 6 | 0 | 4 | schematic |
| gain_error_mismatch_ff_hot_3v0 | gain.err_pct | -0.2 to 0.2 % |  |  |  | -0.2796 to -0.1222 | schematic |
| mux_gain_ff_hot_3v0 | mux.gain_dev_pct | <= 0.1 % |  |  |  | 0.3024 | schematic |
| gain_error_input_cm | gain.err_pct | -0.2 to 0.2 % | -0.00938 to -0.003675 | -0.004905 to -0.003715 | -0.02589 to -0.01994 | -0.04891 to -0.04598 | schematic |
| bias_readout_settling | biasread.rd_settle_pct | <= 0.1 % | 0.02136 | 0.06021 | 0.02553 | 0.01136 | schematic |
| brownout_v | brownout.worst_v | <= 1.8 V | 1.903 | 1.946 | 1.936 | 1.86 | schematic |
| brownout_wells | brownout.fwd_wells | <= 0 junctions | 151 | 182 | 149 | 115 | schematic |
| ramp_vddl_v | ramp_vddl.worst_v | <= 1.8 V | 2.79 | 2.899 | 2.635 | 2.742 | schematic |
| ramp_vddl_wells | ramp_vddl.fwd_wells | <= 0 junctions | 43 to 57 | 39 to 45 | 19 to 41 | 16 to 30 | schematic |
| ramp_vddl_cm | ramp_vddl.cm_err_mv | <= 25 mV | 7.284 to 7.288 | 8.54 to 8.974 | 3.505 to 3.506 | 6.945 to 7.203 | schematic |
| ramp_vddl_gain | ramp_vddl.vod_err_mv | <= 20 mV | 0.0724 to 0.0728 | 0.0076 to 0.2569 | 0.0794 | 0.0924 to 0.093 | schematic |

The project rows at the end are our own, each with its reason in signoff/bagstack.toml.

- mux_gain_ss_cold_3v6 holds the mux reading at slow devices, -40 C and 3.6 V.
- offset_readout is what the offset readout adds under mismatch: the bus reading of a 25 mV input
  held in the sampling phases, against what an ideal flip-around gives for the same sample (0.8
  times the input plus the OTA's own input voltage over the readout's feedback factor of 0.885).
  It allows 0.25 mV, about 0.22 mV at the OTA input, and runs 4 mismatch samples at tt and
  ss_cold, where the offsets themselves read -0.84 to +2.77 mV at the bus.
- offset_phase_margin is the margin of the flip-around loop at a feedback factor near 0.9.
- stress_normal_v, stress_normal_wells and stress_normal_wells_3v0 hold the stress rows on a
  short bench of full-scale steps in normal mode, at 3.6 V and at 3.0 V.
- stress_hold_v and stress_hold_wells hold the stress rows over the gain check as the sequencer
  runs it, with 64 clocks of READ and full scale held at 3.6 V, at ff_hot, where leakage through
  the hold is greatest.
- gain_error_mismatch_ff_hot_3v0 and mux_gain_ff_hot_3v0 hold the gain and mux rows at fast
  devices, 105 C and 3.0 V, and gain_error_input_cm at both ends of the input common-mode range.
- bias_readout_settling compares the bus with VRD at the end of READ.
- brownout_v, brownout_wells and the ramp_vddl rows hold the stress and start-up rows through a
  fall of VDDA and a late VDDL (Power-up).

The rows brownout_v, brownout_wells, ramp_vddl_v, ramp_vddl_wells, stress_normal_wells_3v0,
gain_error_mismatch_ff_hot_3v0 and mux_gain_ff_hot_3v0 are not met yet and stand in
signoff/pending.

### Model

The model (doc/model.rst) takes its parameters from block benches at each corner.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain error, model (%) | -0.016 | -0.014 | -0.024 | -0.021 |
| gain error, transistors (%) | -0.0003 | -0.016 | -0.029 | -0.031 |
| open-loop gain at zero and worst over +-0.5 V a side (dB) | 97.1, 93.3 | 97.7, 94.2 | 94.1, 82.6 | 94.8, 89.9 |
| feedback factor, OTA input capacitance (fF) | 0.177, 297 | 0.179, 309 | 0.180, 284 | 0.176, 285 |
| crossover (MHz), phase margin (deg) | 28.3, 84.2 | 31.0, 84.2 | 23.6, 84.4 | 26.0, 84.2 |
| slew rate (V/us), slewing of 1 V (ns) | 124, 2.5 | 113, 3.7 | 118, 1.7 | 133, 1.4 |
| output noise, kT/C and OTA (uV rms, estimate) | 309, 413 | 255, 353 | 323, 442 | 372, 458 |
| input-referred noise (uV rms, estimate) | 129 | 109 | 137 | 147 |

Noise is an estimate from ngspice's .noise, because ngspice has no periodic noise analysis and its
devices are silent in transient. The transistor gain error carries about 0.02 % of numerical error
at the gain bench's default tolerances, and at 105 C the off S5 loads the outputs with about 136 nA
per volt, which the model leaves out (doc/design_notes.rst).

### Test mode

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain read through the mux, deviation (%) | 0.003 | 0.002 | 0.017 | 0.035 |
| offset readout error under 4 mismatch samples (mV) | -0.014 to +0.040 | +0.019 to +0.062 | not run | not run |
| offset loop crossover (MHz) | 103 | 133 | 94 | 55 |
| bias reading ATB0 - ATB1 (mV) | 540.0 | 545.2 | 606.3 | 518.0 |
| bias reading against VRD - VCL (%) | -0.044 | -0.123 | -0.034 | -0.018 |
| bias readout enable delay after TM = 3 (ns) | 7.1 | 30.6 | 19.7 | 3.9 |

The bias reading is the readout copy (2.5 IREF) times 11 kohm, so it moves with the resistor and
the copy over the corners, from -5.8 % to +10.2 % against 50 uA times 11 kohm.
At ss_cold the tester's 10 Mohm draws 0.12 % of the reading across the readout switch path.

The sequencer meets its rows as routed: worst slack 1.874 ns at the slow Liberty corner
(ss, 100 C, 1.60 V) and 0.302 ns at the fast one (ff, -40 C, 1.95 V), both with a 5 % derate, and
no routing, antenna or unrouted-net violation.

## Curves

The curves are drawn by doc/plots/make_plots.py. The step, loop-gain and PSRR curves come from
plain ngspice runs at tt of the schematic (every block, the OTA core included, from its
schematic, circuit of commit 42391dd). The gain-error, stress and power-up curves come from the
sign-off run named above, with the OTA core extracted.

![Stage step response](plots/stage_step.png)

The stage at 5 MS/s with full-scale inputs of alternating sign. Each amplify phase starts from
the reset outputs and moves the differential output by 1 V.

![Loop gains](plots/loop_gain.png)

Differential and common-mode loop gains with the switches frozen in the amplify phase. The
common-mode curve is an amplify-phase estimate of the switched-capacitor CMFB.

![PSRR](plots/psrr_sweep.png)

Differential PSRR from the sampled outputs under seven 10 mV supply tones at once, for three
mismatch samples. The stage rejects the supply only through matching, so every curve is a
mismatch sample.

![Gain error](plots/gain_corners.png)

Closed-loop gain error at the four corners without mismatch, and over the mismatch samples of
each corner.

![Stress map](plots/stress_map.png)

The 25 most stressed devices over the stress bench at 3.6 V (normal operation at full scale,
then the whole test sequence), at ss_cold, the corner with the highest peak (1.764 V).

## Layout

The OTA core is drawn in gdstk (layout/ota_core.py). The input quad is a common-centroid array
of PMOS units with dummy gates at the row ends, and the K = 3 mirrors are interdigitated NMOS
units. It passes DRC in Magic and KLayout and LVS in netgen, and every figure above marked
extracted was simulated with its extracted netlist in the stage.

![OTA core layout](plots/ota_core_layout.png)

## Open items

Every row of the specification is met at the four corners. These items remain, each listed with
its reason and best figure in signoff/pending:

- At 3.0 V the off gates of the output switches sit on the edges of the switch driver's MID
  window, which is a fixed fraction of VDDA. At fast devices and 105 C the gain error reads
  -0.12 to -0.28 % under mismatch (limit 0.2 %) and the mux reading 0.30 % (limit 0.1 %), and
  the stress benches at 3.0 V find up to 11 forward junctions. The gain check at full length
  finds 6 at fast devices and 105 C (signoff sim stress_hold at ff_hot and 3.0 V on commit
  42391dd). At 3.0 V with slow devices, -40 C and the input common mode at the top of its range,
  a refresh switch of the CMFB's HI domain also fails the 1.8 V rating; the project's 3.0 V
  stress benches run the input at the centre of its range. The specification's stress condition
  is 3.6 V, where there is none.
- No supply order is yet free of overstress (Power-up).
- The plan's switch-driver budgets (100 uA static, 1 ns edges, 1.5 ns non-overlap) are missed
  at 330 uA, 1.67 ns and 1.24 ns. The specification's power and settling rows are met with the
  driver as it is.
- At 1.2 times full scale the Cf plates forward the S4 and S6 wells by up to 0.16 V.
- The gain network, the OTA stack and the CMFB are not drawn yet, and the second gain setting
  and the offset trim are not built.
