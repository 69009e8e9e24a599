Crossings and overrange
=======================

The four sign-off corners pair slow devices with 3.0 V and high passives, and fast devices with
3.6 V and low passives. The ranges of the specification (3.0 to 3.6 V, -40 to 105 C, every
process and passive corner) also allow the crossings below, and we ran the shortest bench of
each block once at each of them, outside CI. The configuration is
``benches/crossings/crossings.toml``. It includes the locked limits, so every row is judged at
the crossings too, and it lies outside ``signoff/`` so that CI does not run it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VDDA
     - Temperature
     - Resistors and capacitors
     - VDDL
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - -40 C
     - high
     - 1.62 V
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 105 C
     - low
     - 1.8 V
   * - ff_hot_rchigh
     - ff
     - 3.6 V
     - 105 C
     - high
     - 1.8 V
   * - ss_cold_rclow
     - ss
     - 3.0 V
     - -40 C
     - low
     - 1.62 V

The configuration gives the drawn OTA core its layout key, as the sign-off configuration does,
so every crossing runs the core extracted.

``make crossings`` runs the list below, several runs at a time, and leaves each run in
``build/crossings/``. ``make overrange`` does the same for the overrange case. Each run is
``signoff sim benches/crossings/crossings.toml BENCH --corner CROSSING --samples 0`` (with
``--at vdd=3.6`` for the stress bench at ss_cold_rclow, ``--at vdd=3.0`` for the stress bench
at ff_hot_3v0, and ``--at ramp_us=1`` for the two ramp benches). The blocks under test are the
OTA and CMFB (loop), the gain network (gain), the switch drivers and the test mux (stress, mux)
and the start-up of the whole stage (ramp). The short normal-mode stress bench (stress_normal)
runs at the two crossings with VDDA at 3.0 V, and the VDDL ramp (ramp_vddl) and brown-out
(brownout) benches at every crossing. The run script lists a case as skipped while its bench
has no deck. The specification asks for no forward well at 3.6 V, and the architecture extends
that to 3.0 V, so the stress benches at 3.0 V are judged by the same checker.

The start states of the clocked benches and the loop benches cover every sign-off corner at
each supply that a row sets, and each crossing at its own supply, taken at the sign-off corner
with the same devices, temperature and VDDL. The state is chosen by temperature and supplies
alone, so a crossing that differs from a corner only in its passives starts from that corner's
state. Before the crossings were covered, the loop bench at ff_hot_3v0 started from the state
at 3.6 V and reached its operating point only through ngspice's transient fallback.

Results
-------

Every figure is from the schematic with the OTA core extracted (``make crossings`` on commit
2d02efa, with the bias start-up changes and the VDDA-fraction driver of the clean-clone CI run of
commit dc7a88a). The four runs of the long stress bench first ran into the bench's 5 minute limit on a
loaded machine and were run again with the 15 minutes that the sign-off configuration gives
them (same circuit). Misses are in bold.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Limit
     - Result
   * - ss_cold_3v6
     - loop
     - dm_pm_deg, cm_pm_deg
     - 60 deg, 50 deg
     - 85.1 deg, 72.0 deg
   * - ss_cold_3v6
     - gain
     - err_pct
     - +-0.2 %
     - -0.003 %
   * - ss_cold_3v6
     - stress, 3.6 V
     - worst_v, fwd_wells
     - 1.8 V, 0
     - 1.765 V, 0
   * - ss_cold_3v6
     - mux
     - gain_dev_pct
     - 0.1 %
     - 0.0048 %
   * - ss_cold_3v6
     - ramp, 1 us
     - cm_err_mv, vod_err_mv
     - 25 mV, 20 mV
     - 7.9 mV, 0.093 mV
   * - ss_cold_3v6
     - ramp_vddl, 1 us
     - worst_v, fwd_wells, cm_err_mv, vod_err_mv
     - 1.8 V, 0, 25 mV, 20 mV
     - **2.899 V**, **45**, 8.6 mV, 0.13 mV
   * - ss_cold_3v6
     - brownout
     - worst_v, fwd_wells
     - 1.8 V, 0
     - **1.946 V**, **187**
   * - ff_hot_3v0
     - loop
     - dm_pm_deg, cm_pm_deg
     - 60 deg, 50 deg
     - 85.3 deg, 75.3 deg (plain operating point)
   * - ff_hot_3v0
     - gain
     - err_pct
     - +-0.2 %
     - **-0.234 %**
   * - ff_hot_3v0
     - stress, 3.0 V
     - worst_v, fwd_wells
     - 1.8 V, 0
     - 1.748 V, **11**
   * - ff_hot_3v0
     - stress_normal, 3.0 V
     - worst_v, fwd_wells
     - 1.8 V, 0
     - 1.747 V, **4**
   * - ff_hot_3v0
     - mux
     - gain_dev_pct
     - 0.1 %
     - **0.250 %**
   * - ff_hot_3v0
     - ramp, 1 us
     - cm_err_mv, vod_err_mv
     - 25 mV, 20 mV
     - 6.9 mV, 0.12 mV
   * - ff_hot_3v0
     - ramp_vddl, 1 us
     - worst_v, fwd_wells, cm_err_mv, vod_err_mv
     - 1.8 V, 0, 25 mV, 20 mV
     - **2.165 V**, **41**, 7.5 mV, 0.12 mV
   * - ff_hot_3v0
     - brownout
     - worst_v, fwd_wells
     - 1.8 V, 0
     - **1.852 V**, **115**
   * - ff_hot_rchigh
     - loop
     - dm_pm_deg, cm_pm_deg
     - 60 deg, 50 deg
     - 85.5 deg, 72.3 deg
   * - ff_hot_rchigh
     - gain
     - err_pct
     - +-0.2 %
     - -0.042 %
   * - ff_hot_rchigh
     - stress, 3.6 V
     - worst_v, fwd_wells
     - 1.8 V, 0
     - 1.755 V, 0
   * - ff_hot_rchigh
     - mux
     - gain_dev_pct
     - 0.1 %
     - 0.0088 %
   * - ff_hot_rchigh
     - ramp, 1 us
     - cm_err_mv, vod_err_mv
     - 25 mV, 20 mV
     - 2.4 mV, 0.080 mV
   * - ff_hot_rchigh
     - ramp_vddl, 1 us
     - worst_v, fwd_wells, cm_err_mv, vod_err_mv
     - 1.8 V, 0, 25 mV, 20 mV
     - **2.740 V**, **21**, 3.2 mV, 0.081 mV
   * - ff_hot_rchigh
     - brownout
     - worst_v, fwd_wells
     - 1.8 V, 0
     - **1.913 V**, **127**
   * - ss_cold_rclow
     - loop
     - dm_pm_deg, cm_pm_deg
     - 60 deg, 50 deg
     - 83.7 deg, 75.1 deg
   * - ss_cold_rclow
     - gain
     - err_pct
     - +-0.2 %
     - -0.026 %
   * - ss_cold_rclow
     - stress, 3.6 V
     - worst_v, fwd_wells
     - 1.8 V, 0
     - 1.764 V, 0
   * - ss_cold_rclow
     - stress_normal, 3.0 V
     - worst_v, fwd_wells
     - 1.8 V, 0
     - 1.711 V, **10**
   * - ss_cold_rclow
     - mux
     - gain_dev_pct
     - 0.1 %
     - 0.0076 %
   * - ss_cold_rclow
     - ramp, 1 us
     - cm_err_mv, vod_err_mv
     - 25 mV, 20 mV
     - 12.0 mV, 0.17 mV
   * - ss_cold_rclow
     - ramp_vddl, 1 us
     - worst_v, fwd_wells, cm_err_mv, vod_err_mv
     - 1.8 V, 0, 25 mV, 20 mV
     - **2.479 V**, **29**, 12.2 mV, 0.21 mV
   * - ss_cold_rclow
     - brownout
     - worst_v, fwd_wells
     - 1.8 V, 0
     - **1.674 V** worst, **166**

Every loop case reached its operating point by plain Newton, and the start-up rows hold after
every VDDA and VDDL ramp. The misses are the cases that the pending list carries at the corners
too:

- At ff_hot_3v0 the gain reads -0.234 % and the mux 0.250 %. The off switches on the outputs
  have their gates on the edges of the MID window at 3.0 V and conduct at 105 C (design notes,
  Gain error at ff, 105 C and 3.0 V).
- The short stress bench at 3.0 V finds the S4 and S6 n-wells at the Cf plates 0.13 V forward at
  ff_hot_3v0, and the CMFB's HI p-wells 0.28 V over RBP at ss_cold_rclow.
  The long stress bench at 3.0 V finds 11 junctions at ff_hot_3v0, up to 0.25 V at an S4 p-well
  under FP in the test sequence, and at the corners' own 3.0 V 10, 8 and 4 junctions at tt,
  ss_cold and ss_hot (signoff sim stress --at vdd=3.0, same commit).
- The VDDL ramp leaves 2.2 to 2.9 V on the driver's devices while VDDL is absent, and
  junctions of the test mux and the bus gates forward by up to 0.62 V (design review X1).
- The brown-out leaves charge on VPB, VMPH and the outputs with no path to VSSA. The worst
  junctions are the VPB buffer's p-well into its deep n-well on VDDA (0.67 to 1.10 V) and the
  VMPH follower at ss_cold_rclow (0.83 V).
- The VDDA ramp still misses its stretch rows at every crossing (2.95 to 3.62 V, 108 to 134
  junctions), from the driver's rails.

Earlier run, commit 55f809f
---------------------------

The table below is the crossings run of commit 55f809f, before the readouts, the whole test
sequence, the VCL capacitors and the bias start-up changes. That configuration had no layout key
for the OTA core yet, so the core ran as its schematic without the wire loads that left it when
it was drawn. Misses are in bold.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Limit
     - Result
   * - ss_cold_3v6
     - loop
     - dm_pm_deg, cm_pm_deg
     - 60 deg, 50 deg
     - 84.3 deg, 86.9 deg
   * - ss_cold_3v6
     - gain
     - err_pct
     - +-0.2 %
     - -0.005 %
   * - ss_cold_3v6
     - stress, 3.6 V
     - worst_v, fwd_wells
     - 1.8 V, 0
     - 1.771 V, 0
   * - ss_cold_3v6
     - mux
     - gain_dev_pct
     - 0.1 %
     - 0.011 %
   * - ss_cold_3v6
     - ramp, 1 us
     - cm_err_mv, vod_err_mv
     - 25 mV, 20 mV
     - 5.7 mV, 0.11 mV
   * - ff_hot_3v0
     - loop
     - dm_pm_deg, cm_pm_deg
     - 60 deg, 50 deg
     - 85.0 deg, 87.0 deg (transient-fallback operating point)
   * - ff_hot_3v0
     - gain
     - err_pct
     - +-0.2 %
     - -0.165 %
   * - ff_hot_3v0
     - stress, 3.0 V
     - worst_v, fwd_wells
     - 1.8 V, 0
     - 1.755 V, **21**
   * - ff_hot_3v0
     - mux
     - gain_dev_pct
     - 0.1 %
     - **0.299 %**
   * - ff_hot_3v0
     - ramp, 1 us
     - cm_err_mv, vod_err_mv
     - 25 mV, 20 mV
     - 6.7 mV, 0.10 mV
   * - ff_hot_rchigh
     - loop
     - dm_pm_deg, cm_pm_deg
     - 60 deg, 50 deg
     - 85.6 deg, 87.0 deg
   * - ff_hot_rchigh
     - gain
     - err_pct
     - +-0.2 %
     - -0.032 %
   * - ff_hot_rchigh
     - stress, 3.6 V
     - worst_v, fwd_wells
     - 1.8 V, 0
     - 1.756 V, 0
   * - ff_hot_rchigh
     - mux
     - gain_dev_pct
     - 0.1 %
     - 0.031 %
   * - ff_hot_rchigh
     - ramp, 1 us
     - cm_err_mv, vod_err_mv
     - 25 mV, 20 mV
     - 2.2 mV, 0.070 mV
   * - ss_cold_rclow
     - loop
     - dm_pm_deg, cm_pm_deg
     - 60 deg, 50 deg
     - 82.0 deg, 86.8 deg
   * - ss_cold_rclow
     - gain
     - err_pct
     - +-0.2 %
     - -0.026 %
   * - ss_cold_rclow
     - stress, 3.6 V
     - worst_v, fwd_wells
     - 1.8 V, 0
     - 1.773 V, 0
   * - ss_cold_rclow
     - mux
     - gain_dev_pct
     - 0.1 %
     - 0.0071 %
   * - ss_cold_rclow
     - ramp, 1 us
     - cm_err_mv, vod_err_mv
     - 25 mV, 20 mV
     - 11.7 mV, 0.19 mV

The ramp bench misses its stretch rows at every crossing, as it does at the corners (3.45 to
3.61 V and 101 to 119 junctions for the ramps to 3.6 V). The loop bench's operating point agreed with its held amplify
phase within 3.3 to 4.2 mV. The output common mode at the gain bench's reading instant was 3.6
to 12.1 mV off VOCM, the most at ss_cold_rclow, where VCMREF sits 8.2 mV under the balance
point of M9.

We also ran the stress bench at the own supply of the slow corners, 3.0 V, which no row asks
for (``signoff sim signoff/bagstack.toml stress --corner C --at vdd=3.0 --samples 0``, same
commit). Every device stays under 1.8 V (1.745 V at ss_cold, 1.638 V at ss_hot, 1.743 V at tt),
but 6, 12 and 27 junctions are forward by more than 0.1 V.

We checked the new cases once with the core's layout key on the circuit of commit 7fa2acd
(``benches/crossings/run.sh``, schematic with the extracted OTA core, start states covering the
crossings). The loop bench at ff_hot_3v0 reached its operating point by Newton and gave
85.2 deg and 87.0 deg (op error 3.6 mV), and at ss_cold_3v6 85.0 deg and 86.9 deg. The short
stress bench kept every device at or under 1.747 V at ff_hot_3v0 and 1.721 V at ss_cold_rclow,
but found 4 and 8 junctions forward, the same CMFB HI-domain p-wells as below. The whole list was not run again, because the switch
drivers, the test mux, the bias and the OTA stack were being rebuilt on the new domain scheme.

Failing cases
-------------

Stress at 3.0 V (ff_hot_3v0 and the slow corners at their own supply, listed). The worst
junctions are the p-wells of the CMFB's HI-domain NMOS (XHAP, XHBP, XHAN, XHBN) under the
refresh plates RBP and RBN and under CTRL, forward by up to 0.35 V at ss_cold, and the n-wells
(VMPH) and p-wells (VMNL) of the output-side switches under OUTP, OUTN and the Cf plates, forward
by 0.10 to 0.13 V. Both windows scale with VDDA. VHIL is 38/72 of VDDA, only 20 mV under
VCMREF at 3.0 V, so RBP goes under it whenever it floats for the 2 ns between the MIDN and HI
refresh switches, and CTRL whenever the output common mode dips in a test step. The MID window
is +-0.458 V at 3.0 V against +-0.5 V of output. Moving VMNL to 24/72 and VMPH to 48/72 (same
spans) left 2 junctions at ff_hot_3v0, but took 42 mV of gate drive from S1, which gave -0.166 %
gain error at ss_cold and 1.996 V with 22 junctions in the stress bench at ss_cold and 3.6 V, so
it was not kept. A 1 pF capacitor from each refresh plate RBP and RBN to VDDA removed the RBP
junctions, but CTRL still went 0.27 V under VHIL, ss_cold at 3.0 V then had 10 junctions
against 6, and the output common mode at the gain bench's reading instant moved 32 mV off VOCM,
so it was not kept either. VHIL one unit lower on the string (37/72, a HI span of 1.75 V at
3.6 V) left the same 6 and 27 junctions at ss_cold and tt at 3.0 V, RBP still 0.33 V under VHIL
at ss_cold, and took the worst device of the stress bench at 3.6 V to 1.798 V at ff_hot, so it
was not kept. A window that holds at both ends of the supply needs an offset that follows
neither VDDA nor the resistors (design review, switch-driver domain scheme).

ff_hot_3v0, mux (listed, 0.299 %). The test-mux clamps of the switch driver made the
stage fail outright there (gain error -92 %, mux 70 %). Their cascodes now sit on VLO without
clamps (doc/design_notes.rst), and the gain error is -0.165 %. The mux reading is still 0.30 %
off, of which 0.24 % is already in the held output before the bus: with HOLD alone and no test
mode the held output moves by 0.006 %. The loss appears at the hold entry, when the T-switches
connect the outputs to the precharged 50 pF bus, the output common mode dips by 0.25 V and the
outputs settle back 2.5 mV short with the 10 Mohm tester on the bus. At +full scale the output
cascode M7 sits at 0.210 V against a saturation voltage of 0.206 V there. Three attempts: the
test-mux cascodes on VLO (70 % to 0.30 %), the wider MID window above (0.298 %), and 3 kohm less
in the PMOS ladder to give M7 60 mV more (0.295 %, with 1.814 V in the stress bench at
ss_cold_rclow, not kept).

Earlier failing cases, now mended:

- ff_hot_3v0, gain (-92 %): the test-mux cascodes on VLO, above.
- ss_cold_rclow at 3.6 V: the bias readout NMOS XTRN was forward by 0.164 V, because VRD is an
  absolute I R against a window of VDDA fractions. The readout is now 50 uA into 33 kohm. The
  bus NMOS reached 1.98 V only in runs whose operating point came from the transient fallback
  with the bus charged, which the start states removed. The cascode overruns there were mended
  earlier by the replica bias of VCN1.
- ff_hot_rchigh: the S2 NMOS p-wells sat on VMPL and went forward by 0.13 V in the read phase
  of the gain check. The S2 NMOS now sits on the substrate.

Overrange
---------

``make overrange`` runs the stage in normal mode at 1.2 times full scale (+-0.3 V differential
input, benches/crossings/overrange.sp) for 3 us, and the stress checker over the whole run
(commit 2d02efa, schematic with the extracted OTA core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Output step at the sampling instants
     - OUTP range around VOCM
     - Worst device
     - Forward junctions
   * - tt, 3.3 V
     - 2.400 V
     - +612 mV, -592 mV
     - 1.739 V
     - 19
   * - ff_hot, 3.6 V
     - 2.394 V
     - +610 mV, -592 mV
     - 1.752 V
     - 8

The gain holds at 1.2 times full scale. The outputs go beyond the MID window, and at the output
peaks the n-wells (VMPH) of S4 and S6 at the Cf plates are forward by up to 0.16 V at tt and
0.14 V at ff_hot, as design review R12 foresaw for outputs beyond 1.1 times full scale. The run
of commit 55f809f gave the same gain, 1.744 and 1.758 V, and 17 and 8 junctions. The overrange
case is a listed run of design review R12, outside the stress rows.
