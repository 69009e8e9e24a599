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

In the clean-clone CI run of commit 42391dd (`bash .ci/run`) every row of the
specification is met at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V,
105 C) and ff_hot (3.6 V, 105 C), with the OTA core simulated from its extracted layout and every
other block from its schematic, and every planted fault is caught. The stage's sign-off ends
SIGNOFF OPEN: 31 of its 38 rows are met, and the seven open ones are project rows for the low
end of the supply range and for power-up in every supply order, each listed with its best
figure in signoff/pending. The drawn core's sign-off ends SIGNOFF PASS. The stretch row thd is
met on the model, and the stretch rows for VDDA ramps are missed (up to 3.62 V and 131 forward
junctions during a ramp). Every operating point of that run was found by plain Newton, with no
transient fallback. The datasheet, doc/datasheet.md, gives every figure of that run by corner. The
planted circuit faults rerun short benches: the cascode-body fault the 2.4 us normal-mode
stress bench, the output-load fault the gain bench.

The stress bench replays the whole test sequence with each reading held for 8 clocks. The
project rows stress_hold_v and stress_hold_wells run the gain check as the sequencer does, with
64 clocks of READ and full scale held at 3.6 V, at ff_hot, where leakage through the hold is
greatest: 1.752 V and no forward junction. The flip-around switch S7 is an NMOS alone, because a
PMOS there, off only millivolts above a full-scale output, leaked into the floating Cs bottom
plates through the hold (doc/design_notes.rst, Summing nodes drifting through a full-length gain
check).

The outputs are reset in every sampling phase, so each amplify phase moves every output by up
to 0.5 V and the differential output by up to 1 V, and the settling row holds as it is worded
for that step.

The bias block now starts ahead of the OTA in a VDDA ramp: its NMOS ladder runs from a
lightly decoupled 10 uA diode of its own, so the mirror cascodes are biased before VBP opens the
tail, and in seven of the eight ramp runs no bias or OTA device passes 1.8 V (doc/design_notes.rst,
Supply ramps: bias and OTA devices). The switch driver still takes its domain rails as fixed
fractions of VDDA, and those rails set what remains open:

- At 3.0 V the off gates of the output switches sit on the edges of a MID window of
  VMID +- 0.458 V. At fast devices and 105 C they conduct at full scale, so the gain error there
  reads -0.12 to -0.28 % under mismatch and the mux reading 0.30 %, and the short stress bench
  finds up to 8 forward junctions at 3.0 V.
- With VDDA at 3.6 V and VDDL absent, the followers of VMNL, VMPL and VCL drain from VDDL and
  pull their rails down, so the VDDL ramp bench finds up to 2.9 V on driver devices.
- When VDDA falls in 1 us the charge on the outputs, VICM and the rails has no path to VSSA, and
  drains through forward well junctions.

A first cut of rails referred to VDDL through a reference amplifier fixed the gain at 3.0 V
(-0.014 %) but broke the gain at ss, -40 C (-0.689 % on one mismatch sample) and was reviewed
with six serious findings (doc/design_review.rst, Y1 to Y8), so it was taken out again. It is
the swdrv.sp of merge commit 5ed9604.

The plain operating point of the stage wandered from ngspice's cold guess, and gmin stepping
failed where the switch driver's class-A rails gave way (design review V7). Every clocked bench
and the loop benches start Newton from their own solution at the nearest state, written by
benches/include/start_state.py (`make start-state`, after any circuit change), at every
sign-off corner and supply that a row sets and at each crossing.

The crossings of the supply, temperature and passive ranges that the four corners do not hold,
and the overrange case, were run again outside CI (`make crossings`, `make overrange`) on commit
2d02efa and are recorded in doc/crossings.rst, with the VDDL ramp, brown-out and short stress
benches at each crossing. Every row holds at every crossing except the cases that the pending
list carries at the corners too: the gain and mux readings at fast devices, 105 C and 3.0 V, the
forward junctions at 3.0 V, and the VDDL ramp and brown-out benches everywhere. That run predates
the change to S3 and S7, and the crossings have not been run again since.

### Drawn OTA core

ota_core is drawn by layout/ota_core.py in gdstk (`make gds` writes build/gds/ota_core.gds).
The input quad is two rows of eight two-finger PMOS units in a common-centroid order with dummy
gates at the row ends. The K = 3 mirrors are one NMOS row of two-finger units in the order a c
a b d c c a, so the three units of each M3a and M4a average to the position of the diode unit.
An n-tap ring on CS surrounds the quad's n-well and a p-tap ring on VSSA the mirrors. The core
measures 948.33 um2, with 165 fF of extracted wiring capacitance. Its own configuration,
signoff/ota_core.toml, runs DRC (Magic and KLayout), LVS (netgen), extraction and the loop
bench's phase margin on the extracted core. In the CI run of commit 42391dd it ends SIGNOFF PASS,
with phase margins on the extracted core of 85.2, 84.5, 86.0 and 85.2 degrees at tt, ss_cold,
ss_hot and ff_hot, and its planted layout fault (a mirror unit drawn on the wrong drain net) is
caught by LVS.

![ota_core layout](doc/plots/ota_core_layout.png)

### Area

`make area` estimates each leaf cell from its netlist (sizing/area.py): MIM plates, MOS gates
and diffusions and poly resistors, times 1.5 for routing. On commit 42391dd it gives the stage
118,300 um2 of devices and 0.177 mm2 in all, against the plan's aim of 0.06 mm2. Most of it is
the switch driver's rail decoupling.

| block | MIM (um2) | devices (um2) | estimate (um2) |
|---|---|---|---|
| bias | 12,380 | 12,872 | 19,308 |
| ota_core | 0 | 339 | 508 (drawn: 948) |
| ota_stack | 1,448 | 2,161 | 3,241 |
| cmfb | 722 | 743 | 1,114 |
| gainnet | 2,402 | 2,525 | 3,787 |
| swdrv | 88,037 | 99,351 | 149,027 |
| tmux | 0 | 338 | 507 |
| stage | 104,990 | 118,328 | 177,492 |

### Run time

The clean-clone run of `bash .ci/run` on commit 42391dd took 1902 s of wall time and 213 CPU
minutes on 8 cores, over the aim of 30 minutes. The stage's sign-off took 1737 s, of which 1601 s
for the rows and 135 s for the planted faults, and the core's 78 s. The run of commit dc7a88a had
taken 1210 s and 138 CPU minutes. Of the difference, the one new run (stress_hold at ff_hot)
accounts for about 400 s. The rest is mostly the machine: the stage bench at tt, run alone here,
takes 39.8 s of CPU time on the circuit of commit dc7a88a and 42.3 s on this one, against
30.7 s when the table below was measured. A whole run leaves about 12 GB in build/, most of it
the raw files that the stress checker reads.

The CPU time of each bench at tt is below, from one `signoff sim ... --corner tt --samples 0
-j 1` run of each with four running at a time (commit dc7a88a, user time of the command over the
simulated time of all its runs). The stress benches pay for their 0.25 ns step limit, and the
loop benches for their AC runs. stress_hold was timed the same way on commit 42391dd, on a
machine on which the stage, gain and psrr benches took 1.5 to 1.6 times the CPU time in the
table.

| bench | runs at tt | simulated | CPU s per simulated us |
|---|---|---|---|
| stage | 1 | 4.2 us | 7.3 |
| gain | 3 | 2.4 us each | 7.8 |
| loop | 1 | 3.0 us and AC | 15.9 |
| loop_offset | 1 | 3.0 us and AC | 16.2 |
| psrr | 1 | 6.8 us | 7.0 |
| stress | 1 | 17.2 us | 16.6 |
| stress_hold | none, 1 at ff_hot | 18.2 us | 19.2 |
| stress_normal | 2 | 2.4 us each | 18.0 |
| mux | 3 | 7.0 us each | 5.3 |
| power | 1 | 3.0 us | 8.0 |
| ramp, 1 us | 2 | 6.2 us each | 8.5 |
| ramp_vddl, 1 us | 1 | 9.2 us | 5.9 |
| brownout | 1 | 7.0 us | 6.6 |
| offset | 1 | 6.0 us | 4.9 |
| biasread | 1 | 17.0 us | 3.9 |

The plots in doc/plots/ are drawn by doc/plots/make_plots.py (`make plots`, `make signoff-plots`)
as the datasheet says, and doc/plots/ota_core_layout.png by doc/plots/layout_plot.py
(`make layout-plot`) from the built GDS.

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
`make area` prints the area estimate of each block, and `make crossings` and `make overrange`
run the crossing and overrange cases outside CI (doc/crossings.rst).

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
