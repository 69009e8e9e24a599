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

``make crossings`` runs the list below, three runs at a time, and leaves each run in
``build/crossings/``. ``make overrange`` does the same for the overrange case. Each run is
``signoff sim benches/crossings/crossings.toml BENCH --corner CROSSING --samples 0`` (with
``--at vdd=3.6`` for the stress bench at ss_cold_rclow, and ``--at ramp_us=1`` for the ramp
bench). The blocks under test are the OTA and CMFB (loop), the gain network (gain), the switch
drivers and the test mux (stress at 3.6 V, mux) and the start-up of the whole stage (ramp).
The stress bench was not run at ff_hot_3v0, because at 3.6 V that crossing is the ff_hot corner.

Results
-------

Every figure is from the schematic (every block as transistors, estimated wire loads). The
runs are those of ``make crossings`` on the working tree of 2026-12-25, with the switch driver
and test mux as they stood that day. Misses are in bold.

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
     - 84.5 deg, 86.9 deg
   * - ss_cold_3v6
     - gain
     - err_pct
     - +-0.2 %
     - -0.006 %
   * - ss_cold_3v6
     - stress, 3.6 V
     - worst_v, fwd_wells
     - 1.8 V, 0
     - 1.772 V, 0
   * - ss_cold_3v6
     - mux
     - gain_dev_pct
     - 0.1 %
     - 0.0086 %
   * - ss_cold_3v6
     - ramp, 1 us
     - cm_err_mv, vod_err_mv
     - 25 mV, 20 mV
     - 0.52 mV, 0.053 mV
   * - ff_hot_3v0
     - loop
     - dm_pm_deg, cm_pm_deg
     - 60 deg, 50 deg
     - **no value** (the AC operating point has the outputs at a rail)
   * - ff_hot_3v0
     - gain
     - err_pct
     - +-0.2 %
     - **-92.3 %**
   * - ff_hot_3v0
     - mux
     - gain_dev_pct
     - 0.1 %
     - **70.3 %**
   * - ff_hot_3v0
     - ramp, 1 us
     - cm_err_mv, vod_err_mv
     - 25 mV, 20 mV
     - **148 mV**, **453 mV**
   * - ff_hot_rchigh
     - loop
     - dm_pm_deg, cm_pm_deg
     - 60 deg, 50 deg
     - 85.7 deg, 87.1 deg
   * - ff_hot_rchigh
     - gain
     - err_pct
     - +-0.2 %
     - -0.045 %
   * - ff_hot_rchigh
     - stress, 3.6 V
     - worst_v, fwd_wells
     - 1.8 V, 0
     - 1.770 V, **1**; after the fix below 1.768 V, 0
   * - ff_hot_rchigh
     - mux
     - gain_dev_pct
     - 0.1 %
     - 0.0079 %
   * - ff_hot_rchigh
     - ramp, 1 us
     - cm_err_mv, vod_err_mv
     - 25 mV, 20 mV
     - 1.7 mV, 0.067 mV
   * - ss_cold_rclow
     - loop
     - dm_pm_deg, cm_pm_deg
     - 60 deg, 50 deg
     - 81.6 deg, 86.9 deg
   * - ss_cold_rclow
     - gain
     - err_pct
     - +-0.2 %
     - -0.033 %
   * - ss_cold_rclow
     - stress, 3.6 V
     - worst_v, fwd_wells
     - 1.8 V, 0
     - **1.861 V**, **1**; after the fix below **1.815 V**, **1**
   * - ss_cold_rclow
     - mux
     - gain_dev_pct
     - 0.1 %
     - 0.0085 %
   * - ss_cold_rclow
     - ramp, 1 us
     - cm_err_mv, vod_err_mv
     - 25 mV, 20 mV
     - 11.3 mV, 0.25 mV

The loop bench's operating point agreed with its held amplify phase within 2.2 to 3.1 mV at
every crossing where it ran (10 mV allowed). The output common mode at the gain bench's
reading instant was 1.7 to 11.7 mV off VOCM, the most at ss_cold_rclow, where VCMREF sits
9.3 mV under the balance point of M9.

The table was made before the replica bias of VCN1 (below). With that bias we ran gain and
loop again at three crossings (schematic, same commands): gain error -0.027 % at ss_cold_rclow,
+0.003 % at ss_cold_3v6 and -0.045 % at ff_hot_rchigh, and phase margins of 81.9, 84.4 and
85.8 degrees (CMFB 86.9, 86.9 and 87.1 degrees).

Failing cases
-------------

ff_hot_3v0 (listed). The stage does not amplify with fast devices at 105 C and 3.0 V. We first
blamed the PMOS cascode ladder, whose fixed drops left M9 and M7' near their saturation
voltages there. The ladder was reworked (below), and the gain error stayed at -92.2 %. The real
cause is in the switch driver. The four MIDP test-mux gate nodes (top_r, trp_r, tpp_r, tcp_r)
are ratioed against a 0.7 uA load, and the low-Vt diode clamps under their cascodes draw more
than that at fast devices and 105 C. The nodes sit near 1.18 V in place of VMPH, so TON, TCN,
TPN and TRN are on in normal mode and the output T-switches and clamps pull OUTP and OUTN to
VCL. With those four clamps left out of one run's netlist as a diagnostic, the gain error was
-0.169 %. A first mend (2 uA loads, standard-Vt clamps) gave -0.175 % at this crossing, but in
the stress bench at ss_cold and 3.6 V the operating point then came from ngspice's transient
fallback with the 50 pF test bus charged to 1.99 V, and the bus NMOS reached 1.990 V at the
gain-check entry. That mend was not kept, and the case stays listed.

ff_hot_rchigh (mended). The S2 NMOS p-wells sat on VMPL (0.71 V there). In the read phase of
the gain check the bus pulled the output common mode down by 0.3 V, the summing nodes followed
it to 0.58 V, and the well junction of XS2NN was forward by 0.13 V. The S2 NMOS now sits on the
substrate, which no summing-node excursion reaches.

ss_cold_rclow at 3.6 V (partly mended). The cascodes of the bias readout copy (XMPC4) and of
the switch-driver current IBSP (XMPC3) held 1.86 V, because the resistors under them set their
drain voltages and are 25 % low there. XRD1 is now 12 kohm and XRS 100 kohm, which gives 1.66 V
and 1.71 V at this crossing and leaves at least 0.6 V across them with high resistors at
3.0 V (ramp bench, ss_cold). The mirror cascodes M3a' and M4a' reached 1.815 V and the folding
cascode M6 1.802 V at the first amplify edges. VCN1 now comes from a replica of M3a' over a
long NMOS in triode, whose drop follows the saturation voltage of M3a over process and
temperature, and the PMOS ladder moves 40 mV from M9 to M7'. With that bias the same run gives
1.750, 1.751 and 1.767 V, and every stack device is at least 111 mV out of triode at the eight
corners and crossings (gate bias only, operating point). Two overruns remain and are listed.
The bias readout NMOS of the test mux (XTRN) is forward by 0.161 V at 5.1 us, in the test-mode
release. The bus NMOS of the test mux reach 1.983 V in the run with the new bias, whose
operating point came from the transient fallback with the bus charged to 1.97 V.

Overrange
---------

``make overrange`` runs the stage in normal mode at 1.2 times full scale (+-0.3 V differential
input, benches/crossings/overrange.sp) for 3 us, and the stress checker over the whole run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output step at the sampling instants
     - OUTP range around VOCM
     - Worst device
     - Forward junctions
   * - tt, 3.3 V
     - 2.400 V
     - +611 mV, -593 mV
     - 1.746 V
     - 18
   * - ff_hot, 3.6 V
     - 2.393 V
     - +612 mV, -590 mV
     - 1.814 V
     - 17

The gain holds at 1.2 times full scale. The outputs go 0.06 V beyond the MID window of
VMID +- 0.55 V, and at the output peaks the n-wells (VMPH) of S4 and S6 at the Cf bottom plates
and of the output-side CMFB refresh switches are forward by up to 0.16 V, as design review R12
foresaw for outputs beyond 1.1 times full scale. The worst device is a LO-domain gate of the
switch driver at tt (1.746 V, XLC_HBP) and the folding cascode M6 at ff_hot (1.814 V |VDS| at
the first amplify edge, with its output at the top of the swing). The overrange case is
outside the stress rows, and it is listed. It was run before the bias change above.
