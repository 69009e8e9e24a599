Stage model
===========

The model (``bagstack/model.py``) predicts the stage's gain error, settling, noise, supply
feedthrough and distortion from block simulations at the same corner. The command bench
``model`` (``benches/model/run.py``) runs those block benches through the sign-off header and
netlist, so the extracted OTA core is used wherever sign-off supplies it. It also runs the gain
bench's own transient on the whole stage and prints the difference as ``agree_pct``.

Block benches
-------------

Every parameter comes from one of two ngspice runs at the corner. A missing or garbled
parameter raises, and the bench then exits non-zero.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - source
   * - Cs, Cf
     - sampling and feedback capacitors, a side
     - each capacitor of the gain network measured alone at 1 MHz (caps.sp)
   * - Cp
     - summing-node capacitors of the network (wiring)
     - the same run
   * - Cout
     - output load besides Cf and the OTA: 2 pF, Cc of the CMFB, bottom plates
     - the same run
   * - Y11, Y12, Y21, Y22
     - differential half-circuit admittances of the OTA with its bias, 1 kHz to 3 GHz
     - OTA bench (ota.sp), ports held by 1 F, currents read through 0 V sources
   * - Cin, Cx
     - OTA input capacitance Im(Y11)/w and output-to-input capacitance -Im(Y12)/w
     - the same run, at 1 kHz
   * - vin(vod)
     - static input that holds each output, over +-0.5 V a side
     - DC sweep of a servo around the OTA in the same run
   * - Sin(f)
     - differential input-referred noise density
     - ``.noise`` in the same run
   * - supply currents
     - differential port currents per volt of VDDA, ports held
     - AC run with VDDA driven
   * - I0
     - OTA tail current, half of the OTA's supply current
     - operating point of the OTA bench

Equations
---------

We write the summing node's charge in the amplify phase against its charge when S2 opens:

- (Cf + Cx) vod = Cs (1 + m) vid + Ctot vin(vod), with Ctot = Cs + Cf + Cp + Cin and m the
  capacitor mismatch (an input, zero in the bench).
- vin(vod) is interpolated from the DC sweep by a cubic spline, and the output is solved by
  fixed-point iteration.
- beta = (Cf + Cx)/Ctot.

The loop gain is taken at the OTA gate, with the network node loaded by Y11 as in the loop
bench. Its crossover fc and phase margin give a two-pole loop wt/(s(1 + s/w2)), with
w2 = wc/tan(90 deg - PM) and wt = wc sqrt(1 + (wc/w2)^2).

- Slewing runs at SR = 1.5 I0/CL, where CL is Cout, Cf in series with the rest of the summing
  node, and the OTA's own output capacitance.
- A step V slews while V > SR/wt and then settles linearly from SR/wt with
  E(s) = (s + w2)/(s^2 + w2 s + wt w2).
- The output at the sampling instant is the static output less the settling error 97.4 ns
  into the amplify phase. The gain error is (G/4 - 1) from +-0.25 V inputs, as the gain bench
  reads it.

THD is taken over a coherent record of 4096 sampled outputs with 67 cycles at 1 V peak
differential (2 Vpp), in numpy, from the second to the ninth harmonic. Each sample settles from
the reset, so both the static transfer and slewing enter.

Noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so we add two parts:

- kT/C on each summing node as S2 opens, 2 kT Ctot/(Cf + Cx)^2 at the differential output.
- OTA noise in the amplify phase, Sin(f) Y21 taken as channel noise at the output, shaped by
  the closed loop and integrated from 1 kHz to 3 GHz.

The supply feedthrough is the differential output per volt of VDDA through the closed loop.
With no mismatch it rests on the extracted core's asymmetry alone, so ``psrr_nominal_db`` is
far above the psrr row, which the psrr bench measures under mismatch.

Left out
--------

- The DC load of the network on the outputs. At 105 C the off S5 leaks across the
  differential output. A bench of the stage without its OTA, held in the amplify phase with
  forced outputs, gave 136 nA at 1 V differential at ff_hot, which moves the model's gain
  error from -0.021 % to -0.050 % and its THD from -106 to -79 dBc. Its DC sweep did not
  converge under the sign-off start-up file at ss_hot, so the bench was dropped.
- Junction capacitance of the switches on the summing nodes and outputs (about 20 fF a node).
- Switch noise in the amplify phase and S1's noise sampled on the bottom plates.
- Charge injection, which is common mode by the stage's symmetry.
- Capacitor voltage coefficients, because the kit's MIM model has none.

Results
-------

Each figure comes from ``signoff sim signoff/bagstack.toml model --corner C --samples 0``
at commit 7c6fbd8, with the OTA core extracted and every other block from its schematic.
The transistor gain error is the gain bench's transient, run inside the model bench.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - gain error, model (%)
     - -0.0160
     - -0.0141
     - -0.0236
     - -0.0206
   * - gain error, transistors (%)
     - +0.0063
     - -0.0201
     - -0.0296
     - -0.0327
   * - agreement (%, limit 0.05)
     - 0.022
     - 0.006
     - 0.006
     - 0.012
   * - THD at 2 Vpp (dBc, model)
     - -110.9
     - -113.0
     - -96.6
     - -106.1
   * - A0 at zero and worst over +-0.5 V a side (dB)
     - 97.1, 93.2
     - 97.6, 94.2
     - 94.2, 83.0
     - 94.8, 90.1
   * - beta, Cin (fF)
     - 0.177, 297
     - 0.179, 309
     - 0.180, 284
     - 0.176, 285
   * - crossover (MHz), phase margin (deg)
     - 28.3, 84.2
     - 31.0, 84.2
     - 23.6, 84.4
     - 26.0, 84.2
   * - slew rate (V/us), slewing of a 1 V step (ns)
     - 124, 2.5
     - 113, 3.7
     - 118, 1.7
     - 133, 1.4
   * - settling error at 80 ns (mV)
     - 0.0001
     - 0.00003
     - 0.0019
     - 0.0004
   * - output noise, kT/C and OTA (uV rms, estimate)
     - 309, 402
     - 255, 352
     - 323, 434
     - 372, 458
   * - noise, output and input-referred (uV rms, estimate)
     - 507, 127
     - 435, 109
     - 542, 135
     - 590, 148
   * - nominal PSRR (dB)
     - 115
     - 114
     - 112
     - 115

The transistor figure carries numerical error at the gain bench's default tolerances. Run by
hand in plain ngspice (without the sign-off start-up file) with ``reltol=1e-5``, the model
bench's copy of the gain deck gives -0.018 % at tt, 0.002 % from the model, and -0.056 % at
ff_hot. The same ff_hot run with S5 taken out of the netlist gives -0.016 %, so the rest of
the gap there is the S5 leakage that the model leaves out.
