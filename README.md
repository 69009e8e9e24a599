# bagstack

bagstack is a fully differential switched-capacitor gain-of-4 driver for the 5 MS/s SAR input
of a microcontroller. It is built in SKY130 on 1.8 V core devices alone and runs from a 3.0 to
3.6 V analog rail. The amplifier is a stacked recycling folded-cascode (RFC) OTA with K = 3
split mirrors: its PMOS and NMOS triple stacks share the 3.3 V rail so that no device sees more
than 1.7 V, and the PMOS cascodes keep their n-wells on their own sources. Every NMOS of the
OTA has its body on VSSA, because its highest NMOS gate, the folding cascodes' VCN2, sits at
1.53 V at 3.6 V (operating point of the stage bench at tt and 3.6 V, from its start state
in benches/include/start_stage.sp), under the 1.7 V design limit for VGB. The
deep-n-well p-wells belong to the switches and drivers of the MID and HI domains. Every switch
gate is driven by a level-shifted driver in the voltage domain of its channel. A
transmission-gate mux routes the outputs and a bias readout onto the analog test bus for
production test, stepped by a SystemVerilog sequencer (rtl/tmseq.sv) through a gain check, an
offset readout with Cs and Cf flipped around the OTA, and a bias-current readout. A Python model
(bagstack/model.py) predicts gain error, settling, noise, supply feedthrough and distortion from
block simulations at each corner. The datasheet is doc/datasheet.md.

```
        PH1 PH1E PH2 (VDDL)          HOLD TM[1:0] PRE
              |                         |
        +-----v-------------------------v-----+   gates in the LO, MIDN, MIDP, HI and BUS domains
        |                swdrv                |--------------------------------------+
        +-------------------------------------+                                      |
 INP -[S1]-+-||Cs = 4Cu||-+ VGP                                                      |
           |              +------+-----||Cf = Cu||--+--[S6]--+-------------- OUTP ---+-- 2 pF
         [S3]           [S2]  +--+---+              |        |                |      |
           |            VICM  | ota  |---+        [S4]     [S5]            [tmux]====== ATB0/ATB1
 INN -[S1]-+-||Cs||-------+ VGN| core |   |        VOCM   OUTP-OUTN                   tester
                          +----| stack|   +--- mirror half --------------- OUTN       10 Mohm || 50 pF
                               +--^---+
                          CTRL    |   +------+
                                  +---| cmfb |<-- OUTP, OUTN, VOCM, VCMREF
 IREF -->[ bias ]--> VBP VCP1 VCP2 VCN1 VCN2 VICM VMID VCMREF VRD, switch-driver currents
```

## Results

Every figure below comes from the sign-off run in the clean-clone CI run of 2026-12-25
(`signoff run signoff/bagstack.toml` in `bash .ci/run`, commit 55f809f), at the corners tt (3.3
V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 105 C) and ff_hot (3.6 V, 105 C). The OTA core
is extracted from its layout and every other block is simulated from its schematic with
estimated wire loads. Mismatch rows give the worst sample of each corner. Every operating point
of that run was found by plain Newton, with no transient fallback. Open rows and parts are
listed with their reason in signoff/pending.

| row | bench | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|---|
| function_tt | stage | 1.98 to 2.02 V | 2.0001 V | | | | met |
| function | stage | 1.98 to 2.02 V | 2.0001 V | 1.9995 V | 1.9994 V | 1.9991 V | met |
| gain_error | gain | +-0.2 % | +0.006 % | -0.020 % | -0.030 % | -0.033 % | met |
| gain_error_mismatch | gain, 10 samples | +-0.2 % | -0.048 to +0.027 % | -0.064 to +0.018 % | -0.057 to -0.002 % | -0.076 to -0.006 % | met |
| settling | stage | 2 mV at 80 ns | 0.001 mV | 0.002 mV | 0.031 mV | 0.036 mV | met |
| phase_margin | loop | 60 deg | 84.1 deg | 81.8 deg | 84.4 deg | 84.7 deg | met |
| cmfb_margin | loop, amplify-phase estimate | 50 deg | 86.9 deg | 86.9 deg | 87.0 deg | 86.9 deg | met |
| psrr | psrr, 8 samples | 55 dB | 77.4 dB | 78.1 dB | 76.7 dB | 76.3 dB | met |
| stress_v | stress, 3.6 V | 1.8 V | 1.747 V | 1.767 V | 1.740 V | 1.759 V | met |
| stress_wells | stress, 3.6 V | 0 junctions | 0 | 0 | 0 | 0 | met |
| mux_gain | mux | 0.1 % | 0.002 % | 0.0005 % | 0.010 % | 0.023 % | met |
| mux_gain_ss_cold_3v6 | mux, 3.6 V | 0.1 % | | 0.021 % | | | met |
| power | power | 4 mW | 2.81 mW | | | | met |
| startup_cm | ramp, 1 and 10 us | 25 mV | 7.9 mV | 9.2 mV | 4.3 mV | 6.8 mV | met |
| startup_gain | ramp, 1 and 10 us | 20 mV | 0.081 mV | 0.23 mV | 0.10 mV | 0.094 mV | met |
| ramp_stress_v (stretch) | ramp, 3.6 V | 1.8 V | 3.58 V | 3.61 V | 3.60 V | 3.45 V | missed |
| ramp_stress_wells (stretch) | ramp, 3.6 V | 0 junctions | 119 | 119 | 105 | 101 | missed |
| model_agreement, thd | model | 0.05 %, -74 dBc | | | | | not built |
| logic and flow rows | seq_tb, seq_flow | | | | | | not built |

Each cell is the worst value at that corner (the worst sample for mismatch rows, the worse
ramp for the ramp rows).

The outputs are reset in every sampling phase, so each amplify phase moves every output by up
to 0.5 V and the differential output by up to 1 V, and the settling row holds as it is worded
for that step. A held amplify phase with the reverse step (+1 V to -1 V) gave 0.011 mV at
80 ns at ss_hot with the earlier driver (stage bench with HOLD, schematic). The loop crosses
over at 27.6 MHz with 84 degrees at tt, and slewing takes under 10 ns.

The plain operating point of the stage wandered from ngspice's cold guess, and gmin stepping
failed where the switch driver's class-A rails gave way (design review V7). Every clocked bench
and the loop bench now start Newton from their own solution at the nearest sign-off state,
written by benches/include/start_state.py (`make start-state`, after any circuit change). In
the CI run above every operating point converged without the transient fallback.

The crossings of the supply, temperature and passive ranges that the four corners do not hold,
and the overrange case, were run once outside CI (`make crossings`, `make overrange`) and are
recorded in doc/crossings.rst. Every row holds at every crossing except two listed cases, both
at the low end of the supply. At fast devices, 105 C and 3.0 V the gain read through the test
mux is 0.30 % off (limit 0.1 %), and the stress bench at 3.0 V finds well junctions forward by
up to 0.35 V, because the switch driver's domain windows scale with VDDA. The specification's
no-forward-well condition is at 3.6 V, where every corner and crossing has none.

### Drawn OTA core

ota_core is drawn by layout/ota_core.py in gdstk (`make gds` writes build/gds/ota_core.gds).
The input quad is two rows of eight two-finger PMOS units in a common-centroid order with dummy
gates at the row ends. The K = 3 mirrors are one NMOS row of two-finger units in the order a c
a b d c c a, so the three units of each M3a and M4a average to the position of the diode unit.
An n-tap ring on CS surrounds the quad's n-well and a p-tap ring on VSSA the mirrors. The core
measures 948.33 um2, with 165 fF of extracted wiring capacitance. Its own configuration,
signoff/ota_core.toml, runs DRC (Magic and KLayout), LVS (netgen), extraction and the loop
bench's phase margin on the extracted core. In the same CI run it ends SIGNOFF PASS, with phase
margins on the extracted core of 84.1, 81.8, 84.4 and 84.7 degrees at tt, ss_cold, ss_hot and
ff_hot, and its planted layout fault (a mirror unit drawn on the wrong drain net) is caught by
LVS.

![ota_core layout](doc/plots/ota_core_layout.png)

### Run time

The clean-clone run of `bash .ci/run` took 802 s of wall time and 82 CPU minutes on 8 cores,
of which the stage's sign-off took 683 s and the core's 45 s. Run alone on an idle machine,
the stage bench takes 25 CPU seconds for 4.2 us at tt (5.9 s per simulated microsecond,
including its operating point), against a budget of 15, and the stress bench about 80 s at tt,
because its step is limited to 0.25 ns.

The plots doc/plots/stage_step.png and doc/plots/loop_gain.png are drawn by
doc/plots/make_plots.py from schematic runs at tt of commit 55f809f (every block, the OTA core
included, from its schematic), and
doc/plots/ota_core_layout.png by doc/plots/layout_plot.py (`make layout-plot`) from the built
GDS.

## Set-up and use

Two commands do the whole set-up on a fresh machine and run the design:

| command | what it does |
|---|---|
| `make stage` | makes the Python venv (pinned in requirements.txt) and runs the whole stage at typical with `signoff sim`, printing step_v, settle_err_mv and cm_err_mv |
| `make test` | makes the venv and runs the tests: `.venv/bin/python -m pytest -q tests` |

`make signoff` runs the whole sign-off, and `bash .ci/run` is what CI runs: the tests, then
`signoff run` on every configuration in signoff/. After a change to any circuit,
`make start-state` regenerates the Newton start states of the benches
(benches/include/start_stage.sp, start_loop.sp, start_loop_offset.sp, start_offset.sp and
start_biasread.sp), which are committed with their generator. `JOBS=3` limits the parallel
runs on a shared machine. After a change to rtl/, `make sequences` rewrites the sequencer's
recorded outputs that drive the analog benches (benches/include/seq_gain.sp, seq_offset.sp,
seq_bias.sp and seq_stress.sp).

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with venv, GNU
make, Magic, netgen and KLayout (for the drawn core's checks), Icarus Verilog, Yosys with
read_slang and OpenROAD-flow-scripts under `$FLOW_HOME` (for the sequencer), and `signoff`, the project's
sign-off tool. Only the last line of `signoff run`,
SIGNOFF PASS, is a sign-off. While rows of the specification are still open the run ends
SIGNOFF OPEN, and every open row is listed with its reason in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one leaf cell a file (ota_core, ota_stack, cmfb, bias, gainnet, swdrv, tmux) and the parents ota.sp and bagstack.sp, which only wire leaves |
| rtl/ | the test-mode sequencer in SystemVerilog |
| benches/ | the sign-off benches, plain ngspice decks; benches/blocks/ holds block benches and benches/crossings/ the crossing and overrange runs, both outside sign-off; benches/seq/ holds the sequencer's Icarus bench, its flow set-up and the recorder of its outputs for the analog benches |
| bagstack/ | product code: the stress checker (`python -m bagstack.stress NETLIST RAW`) and the stage model (bagstack/model.py, run by the model bench, benches/model/run.py) |
| sizing/ | gm/ID sweeps of the kit's devices at W = 10 um (sizing/tables/ is generated by sizing/sweep.py), and one CELL.toml per leaf cell from which sizing/size.py derives every W, set at the device's own width by an ngspice operating point |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the gdstk script of the drawn OTA core |
| doc/ | the datasheet, design review, design notes, switch states, the sequencer and the model, crossings and overrange runs, plots and the scripts that draw them |
| tests/ | pytest tests; tests/cases/ holds inputs that the project writes itself |
