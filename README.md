# bagstack

bagstack is a fully differential switched-capacitor gain-of-4 driver for the 5 MS/s SAR input
of a microcontroller. It is built in SKY130 on 1.8 V core devices alone and runs from a 3.0 to
3.6 V analog rail. The amplifier is a stacked recycling folded-cascode (RFC) OTA with K = 3
split mirrors: its PMOS and NMOS triple stacks share the 3.3 V rail so that no device sees more
than 1.7 V, and the PMOS cascodes keep their n-wells on their own sources. Every NMOS of the
OTA has its body on VSSA, because its highest NMOS gate, the folding cascodes' VCN2, sits at
1.50 V at 3.6 V (stress bench, tt, schematic), under the 1.7 V design limit for VGB. The
deep-n-well p-wells belong to the switches and drivers of the MID and HI domains. Every switch
gate is driven by a level-shifted driver in the voltage domain of its channel. A
transmission-gate mux routes the outputs and a bias readout onto the analog test bus for
production test.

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

Every figure below is from the schematic (every block as transistors, estimated wire loads), in
the sign-off run of 2026-12-25 (`signoff run signoff/bagstack.toml`) at the corners tt (3.3 V,
27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 105 C) and ff_hot (3.6 V, 105 C). A range gives
the spread over those corners. Rows marked open are listed in signoff/pending with their reason.

| row | bench | limit | result | status |
|---|---|---|---|---|
| function_tt | stage, tt | 1.98 to 2.02 V step | 2.0005 V | met |
| function | stage | 1.98 to 2.02 V step | 1.9987 to 2.0005 V | met |
| gain_error | gain | +-0.2 % | -0.066 to +0.014 % | met |
| gain_error_mismatch | gain, 10 samples a corner | +-0.2 % | -0.151 to +0.032 % in 38 of 40 runs | open |
| settling | stage | 2 mV at 80 ns | 0 to 0.011 mV | met |
| phase_margin | loop | 60 deg | 83.1 to 84.9 deg | met |
| cmfb_margin | loop, amplify-phase estimate | 50 deg | 86.3 to 86.5 deg | met |
| psrr | psrr, 8 samples a corner | 55 dB | 78.0 dB worst, 30 of 32 runs | open |
| stress_v | stress, 3.6 V | 1.8 V | 2.62 to 2.67 V | open |
| stress_wells | stress, 3.6 V | 0 junctions | 67 to 105 | open |
| mux_gain | mux | 0.1 % | 0.0019 to 0.028 % | met |
| mux_gain_ss_cold_3v6 | mux, ss_cold at 3.6 V | 0.1 % | 0.020 % | met |
| power | power, tt | 4 mW | 2.08 mW | met |
| startup_cm | ramp, 1 and 10 us | 25 mV | 8.4 to 36.9 mV | open |
| startup_gain | ramp, 1 and 10 us | 20 mV | 0.087 to 0.107 mV | met |
| model_agreement, thd | model | 0.05 %, -74 dBc | model not built | open |
| ramp_stress_v (stretch) | ramp, 3.6 V | 1.8 V | 2.62 to 3.60 V | open |
| ramp_stress_wells (stretch) | ramp, 3.6 V | 0 junctions | 105 to 133 | open |
| logic and flow rows | seq_tb, seq_flow | | sequencer not built | open |

The stage settles to microvolts within the 80 ns because the loop crosses over at 29 MHz
(83 degrees) and the slewing takes under 10 ns. The open stress rows come from the switch
drivers (design notes). The plots are drawn by doc/plots/make_plots.py from schematic runs at
tt: doc/plots/stage_step.png and doc/plots/loop_gain.png.

CPU time of one run at tt on this machine (ngspice alone, one thread):

| bench | simulated | CPU seconds |
|---|---|---|
| stage | 4.2 us | 17.4 |
| gain | 2.4 us | 12.7 |
| loop | 3.0 us and two AC sweeps | 18.0 |
| psrr | 6.8 us | 24.9 |
| stress | 5.4 us | 22.6 |
| mux | 7.0 us | 20.9 |
| power | 3.0 us | 16.7 |
| ramp, 1 us | 6.2 us | 24.4 |
| ramp, 10 us | 15.2 us | 49.2 |

The whole stage costs about 4 CPU seconds per simulated microsecond (stage bench, 17.4 s for
4.2 us, including both operating points), against a budget of 15. In the clean-clone run of
`bash .ci/run` on 2026-12-25 the tests took 6 s and the whole sign-off 6.4 minutes on 8 cores
(48 CPU minutes).

## Set-up and use

Two commands do the whole set-up on a fresh machine and run the design:

| command | what it does |
|---|---|
| `make stage` | makes the Python venv (pinned in requirements.txt) and runs the whole stage at typical with `signoff sim`, printing step_v, settle_err_mv and cm_err_mv |
| `make test` | makes the venv and runs the tests: `.venv/bin/python -m pytest -q tests` |

`make signoff` runs the whole sign-off, and `bash .ci/run` is what CI runs: the tests, then
`signoff run` on every configuration in signoff/.

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with venv, GNU
make, and `signoff`, the project's sign-off tool. Only the last line of `signoff run`,
SIGNOFF PASS, is a sign-off. While rows of the specification are still open the run ends
SIGNOFF OPEN, and every open row is listed with its reason in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one leaf cell a file (ota_core, ota_stack, cmfb, bias, gainnet, swdrv, tmux) and the parents ota.sp and bagstack.sp, which only wire leaves |
| benches/ | the sign-off benches, plain ngspice decks; benches/blocks/ holds block benches run outside sign-off |
| bagstack/ | product code: the stress checker (`python -m bagstack.stress NETLIST RAW`) |
| sizing/ | gm/ID sweeps of the kit's devices (sizing/tables/ is generated by sizing/sweep.py), and one CELL.toml per leaf cell from which sizing/size.py derives every W |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
| tests/ | pytest tests; tests/cases/ holds inputs that the project writes itself |
