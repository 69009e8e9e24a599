# bagstack datasheet

bagstack is a fully differential switched-capacitor amplifier with a gain of 4 that drives the
5 MS/s SAR input of a microcontroller. It is built in SKY130 on 1.8 V core devices alone and runs
from a 3.0 to 3.6 V analog rail. The amplifier is a stacked recycling folded-cascode OTA with
K = 3 split mirrors whose triple-cascode branches share the rail, so that no device sees more than
1.8 V. The sampling network is bottom-plate, with Cs = 4 Cu and Cf = Cu of 0.5 pF MIM units, and
a switched-capacitor CMFB sets the output common mode. Every switch gate is driven in the voltage
domain of its channel. A test mode, stepped by a synthesised sequencer, routes the held output,
the OTA offset and a copy of the bias current onto a two-wire analog test bus.

__SUMMARY__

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

A whole sequence takes 246 clocks (49.2 us), after which TM returns to 0 and the bus is
released. In the offset readout S3 stays open and the flip-around switch S7 joins S6 in every
amplify phase. In the bias readout a copy of the bias current is switched on for the whole step,
and it is off in every other mode. A reset clears every output at once, also in the middle of a
reading, where it drops TM without the clamp-level step, so the tester must reset the sequencer
only in normal mode. The switch states that each control gives are tabulated in
doc/switch_states.rst, and the sequencer in doc/sequencer.rst.

## Electrical characteristics

__CHARACTERISTICS__

## Curves

The curves are drawn by doc/plots/make_plots.py. The step, loop-gain and PSRR curves come from
plain ngspice runs at tt of the schematic (every block, the OTA core included, from its
schematic, commit __PLOTCOMMIT__). The gain-error and stress curves come from the sign-off run named
above, with the OTA core extracted.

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
then the whole test sequence), at __STRESSCORNER__, the corner with the highest peak.

## Layout

The OTA core is drawn in gdstk (layout/ota_core.py). The input quad is a common-centroid array
of PMOS units with dummy gates at the row ends, and the K = 3 mirrors are interdigitated NMOS
units. It passes DRC in Magic and KLayout and LVS in netgen, and every figure above marked
extracted was simulated with its extracted netlist in the stage.

![OTA core layout](plots/ota_core_layout.png)

## Open items

Every row of the specification is met at the four corners. These items remain, each listed
with its reason in signoff/pending:

- The plan's switch-driver budgets (100 uA static, 1 ns edges, 1.5 ns non-overlap) are missed
  at 330 uA, 1.67 ns and 1.24 ns. The specification's power and settling rows are met with the
  driver as it is.
- At the crossing of fast devices, 105 C and 3.0 V, which no sign-off corner holds, the gain read
  through the test mux is 0.30 % off against 0.1 %.
- At 3.0 V the stress bench finds well junctions forward by up to 0.35 V. The specification's
  condition is 3.6 V, where there is none.
- At 1.2 times full scale the Cf plates forward the S4 and S6 wells by up to 0.16 V.

The stretch rows for supply ramps are missed: during a 1 us or 10 us ramp of VDDA some devices
see up to 3.6 V and many wells are forward. The stage recovers its gain and common mode within
the rows startup_cm and startup_gain.
