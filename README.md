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

In the clean-clone CI run of commit 70f3041 (`bash .ci/run`) every row of the specification and
every project row is met at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V,
105 C) and ff_hot (3.6 V, 105 C), with the OTA core simulated from its extracted layout and every
other block from its schematic. The stage's sign-off ends SIGNOFF PASS with 24 of 24 rows, the
drawn core's SIGNOFF PASS, and every planted fault is caught. The stretch row thd is met on the
model (-97 dBc worst), and the stretch rows for supply ramps are missed (up to 3.61 V and 139
forward junctions during a ramp). Every operating point of that run was found by plain Newton,
with no transient fallback. The datasheet, doc/datasheet.md, gives every figure of that run by
corner, and signoff/pending lists the items outside the rows that remain open.

The outputs are reset in every sampling phase, so each amplify phase moves every output by up
to 0.5 V and the differential output by up to 1 V, and the settling row holds as it is worded
for that step.

The plain operating point of the stage wandered from ngspice's cold guess, and gmin stepping
failed where the switch driver's class-A rails gave way (design review V7). Every clocked bench
and the loop benches start Newton from their own solution at the nearest sign-off state,
written by benches/include/start_state.py (`make start-state`, after any circuit change).

The crossings of the supply, temperature and passive ranges that the four corners do not hold,
and the overrange case, were run once outside CI (`make crossings`, `make overrange`) on commit
55f809f and are recorded in doc/crossings.rst. They were not run again after the readouts, the
sequencer and the VCL capacitors were added. In that run every row held at every crossing except
two listed cases, both at the low end of the supply. At fast devices, 105 C and 3.0 V the gain
read through the test mux was 0.30 % off (limit 0.1 %), and the stress bench at 3.0 V found well
junctions forward by up to 0.35 V, because the switch driver's domain windows scale with VDDA.
The specification's no-forward-well condition is at 3.6 V, where every corner and crossing has
none.

### Drawn OTA core

ota_core is drawn by layout/ota_core.py in gdstk (`make gds` writes build/gds/ota_core.gds).
The input quad is two rows of eight two-finger PMOS units in a common-centroid order with dummy
gates at the row ends. The K = 3 mirrors are one NMOS row of two-finger units in the order a c
a b d c c a, so the three units of each M3a and M4a average to the position of the diode unit.
An n-tap ring on CS surrounds the quad's n-well and a p-tap ring on VSSA the mirrors. The core
measures 948.33 um2, with 165 fF of extracted wiring capacitance. Its own configuration,
signoff/ota_core.toml, runs DRC (Magic and KLayout), LVS (netgen), extraction and the loop
bench's phase margin on the extracted core. In the CI run of commit 70f3041 it ends SIGNOFF PASS,
with phase margins on the extracted core of 85.1, 84.3, 85.9 and 85.0 degrees at tt, ss_cold,
ss_hot and ff_hot, and its planted layout fault (a mirror unit drawn on the wrong drain net) is
caught by LVS.

![ota_core layout](doc/plots/ota_core_layout.png)

### Run time

The clean-clone run of `bash .ci/run` on commit 70f3041 took 1459 s of wall time and 124 CPU
minutes on 8 cores. The stage's sign-off took 1344 s, of which 767 s for the rows and 577 s for
the planted faults, and the core's 56 s. The stress bench is the longest run: 17.2 us of the
whole stage at a step limited to 0.25 ns, which took 268 s at ss_cold and 3.6 V in a signoff sim run beside two others, and the
cascode fault reruns it at every corner.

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
