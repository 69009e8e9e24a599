Design notes
============

Each entry is a failure met while building the stage, with its cause and the fix as built.
Figures are from schematic runs at tt (3.3 V, 27 C) unless a corner is named.

Transient benches too slow at a 0.1 ns print step
-------------------------------------------------
The first stage bench asked for ``tran 0.1n 4.2u`` and took 494 CPU seconds, 117 s per
simulated microsecond. ngspice caps its internal step at the print step, so every bench was
forced to 42,000 points. The benches now ask for ``tran 2n``; the step still shrinks at every
clock edge. step_v moved by 3e-5 V between the two settings (development run of the stage
bench with a behavioural stand-in for swdrv), and the run took 6.6 CPU seconds.

Output common mode 17 mV low
----------------------------
VCMREF first came from its own PMOS diode at 10 uA, with a 1.6 um sink beside the 3.2 um
reference sinks. The narrow sink carried less than half of the reference current, so VCMREF sat
16 mV above the gate voltage at which M9 balances the folding current, and the SC CMFB held the
output common mode 17 mV under VOCM. M9F and M9C have the density of the tail units, so the
balance point is VBP itself. VCMREF is now VBP through 100 kohm with 2 pF to VDDA, which costs
no current. The error at the reading instant fell to 2.7 mV.

Loop bench operating point with the outputs at a rail
-----------------------------------------------------
With only 1/(Cr fclk) from the control node to VCMREF, the frozen amplify phase has no DC
path that sets the output common mode: the sense capacitors are open at DC. The operating
point put the outputs near a rail and the differential loop gain read 21.6 dB instead of 82 dB.
The refresh capacitors move the charge Cr ((OUTP - CTRL) - (VOCM - VCMREF)) each clock, so
their average is 1/(Cr fclk) from a source at OUTP - (VOCM - VCMREF) to the control node, one
for each side. The loop bench uses that, and its operating point agrees with a held amplify
phase in a clocked transient within 1.2 mV.

Kit deep-n-well diodes upset the operating point
------------------------------------------------
The schematics first carried sky130_fd_pr__model__parasitic__diode_pw2dn and _ps2dn for every
deep n-well. In ngspice 45 these models have a series resistance near 1e-12 ohm and IKR of zero
(it warns "IKR too small"). A 400 um^2 instance, reverse-biased by 2.2 V, pushed 53 nA into a
node fed through 1 Mohm, and a larger one left a plain operating point running for ten minutes.
The diodes are left out of the netlists. Every deep n-well is tied to VDDA, and the stress
checker checks each p-well against that node (``--dnw vdda``) and the deep n-well against the
substrate.

Operating point lost in some mismatch samples
---------------------------------------------
Every switch is open at time zero, so the summing nodes, the bottom plates and the CMFB refresh
plates float in the operating point, held only by the latches of the switch drivers. Under the
sign-off start-up file some mismatch samples of the gain bench failed gmin and source stepping,
fell back to a transient operating point and ran for more than 25 minutes. The configuration
now sets ``rshunt=1e11`` (100 Gohm from every node to ground), with which the failing sample
converges in 5 s. It leaks 10 pA per volt, far below the junction leakage at 105 C. The clocked benches now
start with every switch closed, so these nodes no longer float in the operating point (see
"Benches started with every switch open" below).

Stress checker out of memory on a whole-stage raw file
------------------------------------------------------
Reading traces one at a time through spicelib took 12 GB for a 62 MB raw file of the stress
bench, and a post script that ran beside other runs was killed. The checker now reads the
header first and then every node voltage (no device-internal node, no current) in one pass:
105 MB and under a second for the same file.

Domain rails follow the poly resistors
--------------------------------------
The switch-driver rails are VMID plus or minus a fixed 10 uA through res_high_po offsets.
The offsets therefore move with the resistor corner and its temperature coefficient. In the
block bench (benches/blocks/swdrv_tb.sp) the MIDN, MIDP and HI spans are 1.70 to 1.72 V at tt
and 3.0 to 3.6 V, but reach 1.85 V at ff and 105 C and 1.96 to 1.98 V at ss with high resistors
and 105 C, against 1.7 V. The fix is a reference current of the form V/R on the same resistor
type (for example VDDL across a res_high_po), so that the offsets become a ratio of resistors.
The driver now takes every rail as a tap of one res_high_po string across VDDA (MIDN and HI
34/72 of VDDA, MIDP 33/72), so each span is a ratio of like resistors. At 3.6 V the spans lie
within 1.616 to 1.706 V over nine corners and crossings of the block's operating point, and
high against low resistors differ by under 1 mV.

Test-mux inrush from VMNL
-------------------------
In the clamp-level step of a gain check the middle-node clamps charge the 50 pF bus from
VMNL. The VMNL buffer is class A and droops by about 270 mV for 0.5 us (block bench with the
bus load emulated as 50 pF through 3 kohm), which stretches the MIDN span to about 1.9 V.
The bus charge now comes from two buffers of its own (see "Domain rail carried the bus
charge" below).

Bus NMOS gate at VDDL in the clamp-level step
---------------------------------------------
With its p-well at 0 V, the bus NMOS gate at VDDL gives a VGB of exactly 1.8 V at the 1.8 V
corners, at the specification's limit and over the 1.7 V design rule. The gate level of that
step must come from a rail no higher than 1.7 V above the p-well (VMNL serves, because it
still lifts the bus above VMPL). In the clamp-level step TBN now rests on VMPL through
400 kohm, 0.7 V above the p-well at 3.6 V, and it is pulled to VMPH only while the bus is
read, with the p-well lifted first.

Switch-driver revision that lost its operating point
----------------------------------------------------
A later revision of swdrv centred the MID rails 15 mV inside nominal, cascoded the two sinks
that follow VDDA, drew the reference followers' drains from VMNL and VMPH, loaded the floating
stack nodes against edge kicks and made every test-mode net ratioed. Its plain operating point
failed gmin and source stepping in the nominal stage bench and in 13 of 32 psrr mismatch runs,
and each fell back to a transient operating point lasting minutes. The earlier revision, which
is the one in ip/swdrv.sp, converged in five of six of those same decks. Node sets on the five
rails did not rescue the later revision. We keep the earlier one, every bench sets the rails
with .nodeset, and each bench is limited to 5 minutes (the ramp bench to 10), so that a run
that loses its operating point fails instead of stalling CI. The improvements above have to be
brought back one at a time with the operating point checked after each. The driver has since
been rebuilt on a new domain scheme (the notes below), and the stress bench now has 15 minutes
because of its step limit.

Mux gain read 0.3 % off through a wrong input reading
-----------------------------------------------------
The first mux bench took the normal-mode input from the pins 3 ns after PH1 fell, while the
charge of S1 still flowed through the 50 ohm sources, and read 0.24923 V instead of 0.25 V.
gain_dev_pct came out 0.32 % at tt. The gain and mux benches now read the input at the
sources, ahead of the 50 ohm, and the mux bench reads 0.0087 % at tt.

Reference device across two domains
-----------------------------------
The cascode bias of the driver's sinks was a PMOS from VDDA to a 0.95 V node, with 2.67 V
across it at 3.6 V in every mode (stress bench, tt, 3.6 V, before this revision). It is gone.
Series poly resistors and cascodes whose gates sit on divider taps now take up the voltage
that a mirror device would otherwise see beyond 1.7 V, so every device stays inside one
domain.

LO logic on the VDDL pin
------------------------
The clock and control pins reach 1.8008 to 1.8011 V at VDDL = 1.8 V through their 100 ohm
sources, and the long-channel delay inverters rang past the rail at the clock edges. A LO
gate powered from VDDL therefore held exactly 1.8 V when static and more at an edge. The LO
logic now runs from VLO, 0.9 VDDL from a res_high_po divider with 20 pF, and each pin reaches
the gates through the same 0.9 divider. The S2 delay is an RC ahead of minimum inverters.

Floating stack nodes drifting with rshunt
-----------------------------------------
With ``rshunt=1e11`` a node between two off series devices drifts to wherever the shunt and
the junction leakage put it. tpp_1 sat statically at 0.38 V, 0.29 V under its p-well. The
test-mode gates are now single-input ratioed stages, and every node between series devices
gets 20 fF of MIM so that an edge on a gate cannot kick it past a rail.

Domain rail carried the bus charge
----------------------------------
In the clamp-level step the middle-node clamps charged the 50 pF bus from VMNL, which fell from
1.20 V to 0.55 V for about 1 us, and in the first attempt at a fix the bus stayed at 0.23 V and
the middle node collapsed to 0.6 V at PRE (stress bench, tt, 3.6 V). Two buffers of their own
now carry all bus charge: VCL (class AB) for the clamp-level steps and VPB (class A) for the
precharge to VDDA/2. The precharge no longer comes from the VOCM pin, which had sagged from
1.80 V to 1.37 V. New NMOS switches (XBC1N, XBC2N) charge the idle bus from VCL.

IBSN and IBSP mismatch loaded the divider
-----------------------------------------
With replica currents from IBSN one way and IBSP the other, their difference flowed in the
divider, the taps sat 50 mV low and the HI span read 1.70 V. Both directions of every replica
current now come from IBSP through a local PMOS mirror, and the string runs at 40 uA.

Cascoded nodes leaked above the cascode gate at 105 C
-----------------------------------------------------
With the input held far below its source, the cascode alone let a shifter node leak up past
its own gate: p2h_eb reached 3.18 V and |VGD| 1.94 V (stress bench, ss_hot, 3.6 V). A long
diode-connected NMOS from each node under a cascode to its rail now holds it, for well under
1 uA.

Bus NMOS p-well fell before its gate
------------------------------------
At HOLD release the bus NMOS p-well (TBW) returned to 0 V while its gate was still high, a VGB
of 2.08 V (stress bench, tt, 3.6 V). TBW now returns to 0 V only with TM = 0.

Half-switched MIDP latches at ss_cold and 3.6 V
-----------------------------------------------
In the operating point at ss, -40 C and 3.6 V every MIDP latch came up half-switched, their
current pushed VMPL up to 0.76 to 0.79 V, and the inputs were too weak to flip them. P1 and P2
were off at time zero and the outputs sat at 3.16 V (stress bench: 2.61 V and 44 junctions).
VMPL now has a 128 uA pull-down, the MIDP inputs are 10 um low-Vt devices and the latch PMOS
are weaker.

Ringing from the integration step
---------------------------------
At 1.1 ns steps the trapezoidal method rang on TCN, which undershot to 1.15 V. A step limit of
0.25 ns and gear integration gave the same worst stress at tt (1.7436 V and 1.7443 V), so the
stress bench limits its step to 0.25 ns. It takes 130 to 146 s a corner instead of 33 s.

VHIL too close to CTRL
----------------------
With VHIL at 39/72 of VDDA, the CMFB refresh plate dipped 0.13 V under VHIL at HOLD release at
ss_cold. VHIL is now at 38/72.

Benches started with every switch open
--------------------------------------
The clocked benches started with PH1 and PH2 low, so every switch was open in the operating
point. The summing nodes, the bottom plates and the CMFB refresh plates then floated, held
only by rshunt and leakage, which caused operating-point fallbacks and plates far from their
levels at the first edge (HI PMOS |VGD| 2.0 V, p-wells forward by 0.2 V). The clocks now start
with PH1, PH1E and PH2 all high for the first 0.2 ns, so every switch is closed in the
operating point and every plate has a DC path to its level. The .ic lines and the first
operating point that took VCMREF are gone.

Loop bench without the OTA input capacitance
--------------------------------------------
Breaking the loop at the OTA inputs left the feedback network without the OTA input
capacitance, and the frozen-phase operating point fell back to a transient one at tt and
ss_cold, 68 to 70 mV away from the held amplify phase. A second OTA with its own bias now
loads the network side of both breaks, and its outputs copy the real ones. It is connected
only for the AC runs. Crossover moved from 29.1 to 26.4 MHz at tt. The AC operating point
starts from node sets that benches/include/held_nodeset.py writes from the final voltages of
the held transient, and the op error is 1.8 to 3.6 mV at the four corners.

S2 wells within reach of the summing nodes
------------------------------------------
The S2 PMOS n-wells sat on VICM and were forward by 0.31 V when the summing nodes were kicked,
and the S2 NMOS p-well on VMPL was forward by 0.24 V at the first edge (stress bench, tt,
3.6 V). The PMOS n-wells now sit on VS2NW, a tap 0.5 V above VICM in the bias block's VICM
string (1 pF), and the PMOS is widened to 9.29 um to keep 1.4 kohm with the body effect. The
NMOS sits on the substrate, because its p-well on VMPL was still forward by 0.13 V at fast
devices, 105 C and high passives. Its VGB is then the LO high level, which stays under 1.7 V
only because the LO domain swings to 0.9 VDDL.

Slow common-mode start-up
-------------------------
With Cr = Cc/4 a start-up error shrank only to 0.82 of itself each clock, and the refresh
charge pulled VCMREF through its 100 kohm by up to 40 mV. The output common mode was 36.9 mV
off 5 us after a 1 us ramp at ss_cold. Cr is now Cc/2 (0.72 a clock), and VCMREF comes from
VBP through 25 kohm with 4 pF to VDDA. The same case reads 3.0 mV.

Static common-mode error
------------------------
In steady operation the output common mode sits 4.1 to 8.8 mV off VOCM at the gain bench's
reading instant over the four corners. Of that, 2.3 to 5.2 mV is VCMREF under the gate voltage
at which M9 balances the folding current (the gain bench prints it as balance_mv), and the
rest is charge injection of the refresh switches.

Bias cascodes over 1.8 V with low resistors
-------------------------------------------
At slow devices, -40 C, low passives and 3.6 V, the cascodes XMPC3 and XMPC4 of the bias block
had 1.86 V across them. XRD1 is now 12 kohm and XRS 100 kohm, which leaves 1.66 and 1.71 V.

No headroom at fast devices, 105 C and 3.0 V
--------------------------------------------
At ff, 105 C and 3.0 V the stage does not amplify: gain error -92 % and the output common mode
190 mV low (crossings run, ff_hot_3v0). The bias ladder puts fixed resistor drops (0.35 V and
0.3 V) across M9 and M7', which leaves both at their saturation voltage when VSG falls at fast
and hot. A larger fixed drop would cost the high output swing at ss_cold. The mend is a
replica-biased cascode generator. It is open and listed.

Loop row lost on the extracted core
-----------------------------------
With the benches as they stood before the replica load, the loop bench's frozen-phase operating
point converged on the extracted core only through ngspice's transient fallback, which left the
driver latches in a wrong state (P1N at 2.51 V against 0.90 V). The loop was open (dm_a0_db
-23.7 dB) and phase_margin gave no value at ss_cold, while the schematic happened to converge.
The AC operating point now starts from the held transient's node voltages (above), and the
extracted core gives 79.8 to 84.4 degrees at the four corners (signoff run of the core's
configuration).

Wire loads and LVS
------------------
LVS refuses ideal elements, so the estimated wire-load capacitors of ota_core had to leave its
schematic before LVS could pass. The extraction now brings the real wiring, 163 fF in all, of
which 54 fF is the n-well to the substrate.

Mirror cascodes over 1.8 V with low resistors
---------------------------------------------
VCN1 came from a fixed 17.5 kohm drop over a diode at the density of M3a'. At slow devices,
-40 C, low passives and 3.6 V the drop was 25 % small, and M3a' and M4a' reached 1.815 V (M6
1.802 V) at the first amplify edges. XMNC is now a replica of M3a' whose source sits on a long
NMOS in triode with its gate on VCN1, so the drop follows the saturation voltage of M3a (0.28 V
at -40 C to 0.41 V at 105 C) and not the resistor corner. The PMOS ladder gives 40 mV of M9's
drop to M7'. The first replica sizing (1.4 um) put M4a' at 1.8002 V in the stress bench at
ss_cold and 3.6 V, because S3A sat 45 mV lower at cold than with the resistor. At 1.2 um it
reads 1.768 V.

Test-mux gates on at fast devices, 105 C and 3.0 V
--------------------------------------------------
At ff, 105 C and 3.0 V the gain error was -92 %. The low-Vt diode clamps under the cascodes of
the four MIDP test-mux gate nodes draw more than their ratioed load there (the l = 12 load gives
only about 0.36 uA at 3.0 V), so the nodes fall to about 1.2 V and every T-switch and clamp is on
in normal mode. Stronger 2 uA loads with standard-Vt clamps gave -0.175 % at that crossing, and
two standard-Vt diodes in series gave -0.167 %, but the node between the diodes drifted 0.22 V
under VMPL at ss_cold with the gate on (two forward junctions at 3.6 V). The four cascodes now
take their gate from VLO instead of VDDL, and the clamps are gone. From VLO the node under each
cascode stays within 1.65 V of the input gate at ff_hot and 3.6 V (1.649 V in a development run
of the stress bench), and the crossing gives -0.165 % (``make crossings`` on commit 55f809f, see
doc/crossings.rst).

TON under VMNL after the hold
----------------------------
Without the clamp current the ratioed node rises faster, and TON fell 0.109 V under VMNL at
5038 ns in the stress bench at ff_hot and 3.6 V, when the outputs move again under the gates of
the 10 um T-switches after HOLD is released. TON now has 80 fF of MIM to VSSA instead of 20 fF,
and the stress bench at ff_hot gives no forward junction (1.759 V worst device in the clean-clone CI run of
commit dc7a88a).

MIDN latch held half-flipped
----------------------------
In a clean-clone CI run one psrr mismatch sample at ss, -40 C and 3.0 V read 52.7 dB against
at least 76 dB for the other 31. One sampling phase carried a 4.6 mV output error: P2N fell
80 ns late, so S6 and the amplify-side CMFB switches stayed closed into the sampling phase. The
MIDN P2 latch had stalled with p2n_b at 1.6 V, its cascoded low-Vt input (two 3 um devices with
0.8 to 0.9 V of drive) unable to overpower the 0.84/0.15 um latch PMOS with 1.4 V of drive in
that sample. The MIDN latch PMOS are now 0.3 um long. Three candidates each gave 83 to 84 dB on
that sample: PMOS of 0.42/0.25 um, PMOS of 0.84/0.3 um, and inputs of 6 um. The 0.3 um PMOS
gave the fastest edges on the swdrv block bench (1.67 ns at tt against 1.84 ns before, and a
non-overlap of 1.24 ns at ss, -40 C and 3.0 V against 1.00 ns), and in the CI run that followed
every psrr sample gave at least 76.3 dB.

Bias mirrors across model width bins
------------------------------------
The 10 uA sinks of the bias block were 1.55 um devices mirrored from 3.1 um ones, which sit in
another width bin of the kit's model, and IBSN read 9.55 uA at tt. A series pair of 3.1 um
units carries only 9.0 uA. Every NMOS mirror device is now a 3.1 um unit of 10 uA, and IBSN reads
10.1 uA (stage operating point at tt, 3.3 V, taken before the own-width sizing below, which
left these units as they are). The PMOS copies are sized at their own width (see
below).

Sizing tables swept at one width
--------------------------------
The gm/ID tables are swept at W = 10 um, and a device far from that width sits in another model
bin. At the table's bias a 46.47 um pfet_01v8 carried 5.0 % less than its target, a 101 um one
4.5 % less, and switches near 1 um had up to 44 % more resistance than their table. The sizing
flow now keeps the tables for the gm/ID search and then sets each width by a one-point ngspice
operating point at the device's own width, repeated until every device is within 0.5 % of its
target current (or its switch conductance). The input quad went from 46.47 to 48.94 um (the
drawn core from 931.68 to 948.33 um2), the tail cascode from 101.34 to 106.16 um, the CMFB
refresh switches from 1.04 and 1.05 um to 1.52 and 1.25 um, and the bias PMOS from 5.76 and
2.88 um to 5.43 and 2.53 um.

Bias readout against the MID window
-----------------------------------
VRD is an absolute I R, while the readout switch XTRN sits in the MID window, whose rails are
fractions of VDDA. With low resistors at -40 C and 3.6 V VRD sat at 1.107 V against VMNL at
1.24 V, and the p-well of XTRN was forward by 0.164 V. The readout copy is now 50 uA into
33 kohm, which keeps VRD about 0.1 V inside the window from low resistors at -40 C and 3.6 V to
high resistors at 105 C and 3.0 V. In the bias readout MB now has its own clamp to VCL (XCL2R,
gate on TRN), so ATB1 no longer drifts by 40 mV over the step.

Switch-driver current and edges
-------------------------------
The driver draws 330 uA static at tt and 3.3 V, against the plan's 100 uA, and its slowest edge
takes 1.67 ns against 1 ns (P1P falling, swdrv block bench of the final driver). At ss, -40 C and
3.0 V its edges take up to 2.49 ns and the non-overlap is 1.24 ns against 1.5 ns (the same
bench at that corner). The static current is the 128 uA VMPL pull-down with its follower, the
45 uA of the VCL bus buffer, the class-A rails (about 100 uA) and the 37 uA divider string.
Three attempts, each on the block bench at tt with the driver as it stood before the MIDN latch
change (baseline 330 uA and 1.84 ns):

- The VMPL pull-down at 32 uA gave 233 uA, but VMPL sat 64 mV high, because its follower ran at
  a lower density than its replica, and the slowest edge took 2.2 ns.
- The same with the follower scaled to 32 uA gave 232 uA and 1.84 ns, with VMPL 27 mV high.
- Twice the MIDP output pull-downs gave 1.85 ns, because the edge is set by the weak latch PMOS
  that charges the driver's input, not by the output stage.

None of them reaches either budget, and the second moves a rail off its tap, so the driver is
kept as it was. Power at tt is within the specification's row, and settling meets its row with
the edges as they are. Both budgets stay listed (swdrv_budgets).

Operating points from ngspice's transient fallback
--------------------------------------------------
In the clean-clone CI run of commit 4f6579e, 35 of 110 sign-off runs took their operating point
from ngspice's transient fallback. Plain Newton from ngspice's cold guess needs 117 iterations
at ss 105 C (limit 100) and never converges on most failing runs, and the gmin and source
stepping that follow both fail. The cause is in the switch driver. Under the stepping
conductance (1e-7 S on every node) the class-A domain rails give way, VMNH falls to 1.1 V, and
when the conductance is stepped down the shifter latches have to resolve again, a fold at which
gmin stepping stops (mux bench at tt). With the seven rails replaced by ideal sources, gmin or
source stepping completed on each of the three runs tried. Node sets that were only close, with
rail fractions for the latches and rounded bias levels, still left two or three of those 35 runs
falling back (one more as soon as the test bus was set to 0 V), because the Newton path is
sensitive to a few tens of millivolts in the start.
The fallback also chose states the DC solution does not have: the 50 pF test bus stood at 1.0
to 1.6 V after it, against 0 to 27 mV in the true operating point.

The clocked benches and the loop bench now start Newton from their own solution at the nearest
sign-off state. ``benches/include/start_state.py`` runs a bench at each corner at its own
supply and at 3.6 V, and writes the initial transient solution as node sets keyed on the
temperature, VDDL and VDDA (``make start-state``, two passes, so the second pass starts from the
first and records plain operating points). Each deck sets ``start_temp`` from ``$temp`` with
``alterparam`` and ``reset``, because ngspice gives ``.param`` no access to the temperature. The
reset draws the same mismatch sample again. Every one of the 90 stage-bench runs of that CI run
(all corners, supplies and mismatch samples) then converged by plain Newton in 7 to 10
iterations (operating point only, from the CI decks), and the clean-clone CI run of commit
55f809f has no fallback note in any bench. The node sets must be regenerated after a circuit
change. A stale set shows as signoff's fallback note.

Wells forward at 3.0 V
----------------------
The stress bench at 3.0 V, which no row asks for, finds 6, 12 and 27 junctions forward by more
than 0.1 V at ss_cold, ss_hot and tt, and 21 at the crossing of fast devices, 105 C and 3.0 V
(schematic runs of commit 55f809f, doc/crossings.rst). The worst is 0.35 V at ss_cold, the
p-wells of the CMFB's HI-domain NMOS under RBP and CTRL. The cause is the domain scheme: every
rail is a fraction of VDDA, so at 3.0 V VHIL sits only 20 mV under VCMREF and the MID window is
+-0.458 V against +-0.5 V of output. A wider MID window, capacitors on the refresh plates and VHIL
one unit lower each broke another row or did not clear the junctions, and none was kept. The
case is listed (wells_at_3v0). The specification's condition, no forward well at 3.6 V, holds at
every corner and crossing.

Mux reading at fast devices, 105 C and 3.0 V
--------------------------------------------
With the test-mux gates mended, the gain read through the mux at that crossing is 0.299 % off
against 0.1 % (``make crossings`` on commit 55f809f, schematic). Of that, 0.24 % is already in
the held output once the T-switches meet the precharged bus at the hold entry. HOLD alone, with
no test mode, moves the held output by 0.006 %. A wider MID window gave 0.298 % and 3 kohm less
in the PMOS ladder gave 0.295 %, each breaking a stress row elsewhere, so neither was kept. The
cause is not found, and the case is listed (crossing_ff_hot_3v0_mux).

Unknown outputs counted at every check
--------------------------------------
The first sequencer bench counted an unknown output at every check, with every output at 0 or 1.
Icarus 13 returns 1 from ``$isunknown`` on a concatenation such as ``{tm, pre, hold}`` even when
every bit is known. The bench now compares the XOR reduction of the outputs with x.

Recorded windows start 0.3 us before TM moves on
------------------------------------------------
Each window of the recordings must start on a multiple of 200 ns so that the bench clocks stay
aligned, and the sequencer moves its outputs 1 ns after a PH2 edge (100 ns + k * 200 ns). The
offset and bias windows therefore start in the RELEASE before their step, and TM changes 301 ns
after the window starts.

Stress bench stopped short of the step changes
----------------------------------------------
Driven by the recorded gain check, the stress bench's 5.4 us ended 1.7 us into READ, because a
reading now lasts 64 clocks. HOLD release and the change of TM, where three earlier faults of the
driver were found, were no longer checked. The stress bench now replays the whole sequence from a
recording with each reading held 8 clocks (now 17.2 us, and a raw file of about 1 GB; 213 CPU
seconds at tt and 3.6 V for the first 14.8 us version with the 0.25 ns step).

Numerical error in the gain bench's figure
------------------------------------------
The model bench's copy of the gain deck, run in plain ngspice at tt, gave +0.006 % at the default
transient tolerances, -0.016 % with ``reltol=1e-4`` and -0.018 % with ``1e-5``. At ff_hot the
same settings gave -0.050, -0.055 and -0.056 %, where the sign-off run printed -0.033 %. The
transistor gain error therefore carries about 0.02 % of numerical error. The gain bench keeps the
default tolerances, because the tighter setting costs 2.5 times the run time over the 48 gain runs
of a sign-off run, and the error is a tenth of the row's limit.

S5 leaks at 105 C
-----------------
At ff_hot with ``reltol=1e-5``, taking S5 out of the netlist moves the gain error from -0.056 % to
-0.016 %. Taking the test-mux output switches out changes nothing. In the amplify phase both S5
devices sit about 50 mV below threshold against the lower output with 1 V across them. A DC bench
of the stage without its OTA gave 136 nA at 1 V differential, which costs 0.03 % of gain in the
model and brings THD to -79 dBc at ff_hot. The model leaves this load out, because that DC bench
does not converge under the sign-off start-up file: the Cs bottom plates float in the amplify
phase, and leakage sets their level. A longer S5, or a T-switch with a clamped middle node, would
remove the load.

Bias readout copy could not be switched from the LO domain
----------------------------------------------------------
The readout copy is a PMOS source under VDDA, so an enable at the LO level (0 to VLO) can only
drive an NMOS near VSSA. Every arrangement with the enable at the bottom of the readout resistor
left a node that floats to VDDA or to 0 V while off: VRD at 0 V forwards the p-well of the readout
NMOS XTRN, VRD at VDDA forwards the n-well of XTRP, and the off NMOS sees 2 to 3.6 V. RDEN is now
raised to the HI domain in swdrv through one ratioed stage in each of MIDP, MIDN and HI, as the
test-mux gates are, and the HI net RDP drives a PMOS enable (XRDS) between the copy and its
cascodes. RDP follows TM = 3 within 27 ns at ss_cold and 3.6 V (biasread bench).

Readout resistor returned to VCL
--------------------------------
With the copy off, a readout resistor to VSSA leaves VRD at 0 V and forwards the XTRN p-well. The
resistor is now 11 kohm from VRD to VCL. With the copy off VRD rests at VCL, the level of the
clamped middle node beside it, with no current. In READ tmux clamps ATB1 to VCL, so the tester
reads I R as ATB0 - ATB1 (0.55 V). 11 kohm keeps VRD 0.1 V under VMPH with high resistors at
105 C and 3.0 V, and shortens the time constant on the bus to about 0.63 us.

Floating node under the readout enable
--------------------------------------
The first cut left the node between XRDS and the cascodes (PC4) floating while the copy was off.
In the stress bench at ss_cold and 3.6 V it sank to VRD: 2.56 V VGD on XRDS and the five cascode
n-wells forward by 0.51 V. XRDH, an HI-domain NMOS with its gate on RDP, now holds PC4 at VHIL
while the copy is off, so VDDA - VCL (2.2 V at 3.6 V) is shared, 1.7 V across XRDS and 0.5 V
across the cascodes.

Trapezoidal ringing in the readout benches
------------------------------------------
The offset bench, dumped at the default step for the stress checker, showed the TCN buffer at
1.83 V of VGD when the clamps open at PRE (tt, 3.6 V), a 2 ns ringing of the trapezoidal rule.
With ``dump = 1`` the offset and biasread benches limit the step to 0.25 ns, as the stress bench
does, and the same instant then shows 1.745 V and no forward well.

Stale start states after the readout changes
--------------------------------------------
The stress bench at ss_cold and 3.6 V, run on the start states from before the readout changes,
fell back to the transient operating point with the idle bus at 1.97 V, and gave 1.98 V on the
bus NMOS at the TM = 1 entry. The start states were regenerated before any figure was taken.

VCL lifted past VDDL at the release
-----------------------------------
The first clean-clone run of the whole sequence in the stress bench found one forward junction at
ss_cold and 3.6 V: the p-well of the VCL follower XBUF_NCL, on VCL, 0.14 V above its drain on
VDDL (1.62 V at that corner). When HOLD fell, the clamps took a bus line at its reading (2.31 V)
straight to VCL. The bus PMOS passed about 1 mA, the 20 pF on VCL and its PMOS follower could not
sink it, and VCL rose from 1.40 to 1.76 V within 20 ns.

A first fix returned each clamp to VCL through 4.7 kohm. It cleared ss_cold, but at the entry of
the gain check at ff_hot and 3.6 V the empty bus then pulled the middle nodes 0.17 V under the
MIDN p-well on VMNL, and the clamps saw 1.81 V (second clean-clone run). The resistors are gone.
VCL now has 34 pF of gate-oxide capacitors beside its 20 pF of MIM, and RELEASE lasts 6 clocks
(1.2 us) instead of 2, so the bus is nearer VCL when TM moves on. VCL then peaks at 1.667 V at
ss_cold and 3.6 V, 53 mV under the forward limit, and the stress bench at ss_cold, ss_hot and
ff_hot at 3.6 V finds no forward junction, with 1.761, 1.741 and 1.762 V worst (signoff sim of
the stress bench on the change, schematic with the extracted OTA core).

OTA bias late in a supply ramp
------------------------------
In the ramp bench at tt, 3.6 V and 1 us (commit 5131cf7, schematic with the extracted OTA core)
the ota_core mirror units saw 3.58 V of VGS and VGD at the end of the ramp, and 65 bias and OTA
devices were over 1.8 V. VCN1 and VCN2 took their current from XMPS1, a mirror of VBP, and VBP
lagged the ramp behind 2 pF of its own and the 4 pF of VCMREF to VDDA. The OTA tail opened on
the same VBP while the NMOS ladder still had 4 pF to charge, so VCN1 sat at 0.08 V at 0.8 us
with the mirror cascodes off, and the tail current lifted G3, G4, FNP and FNN to CS, 2.8 V.

The NMOS ladder and the bias block's own sources now take their current from XMPF, a 10 uA
diode with only 0.5 pF on its cascode tap (VFD, VFC), which follows the ramp within
nanoseconds. The gate decoupling of the OTA ladders (VBP, VCP1, VCP2, VCN1, VCN2) is cut from
2 pF to 0.5 pF and XCR from 4 pF to 1 pF. The larger values delayed the PMOS ladder by about
0.5 us, which left M0' at 1.91 V of VDS at ss_cold (T0 at VDDA, CS low) and M8 at 1.95 V at
ss_hot. Cutting the PMOS side alone reversed the race, with G3 at 2.42 V at ss_cold, so both
sides were cut.

Bias readout kicked the feed cascode gate
-----------------------------------------
With the readout copy also on VFD and VFC, the stress bench at tt and 3.6 V gave XMPC3 2.46 V
of VDS when the copy turned on (11.71 us). The five readout cascodes coupled the 1.7 V step of
PC4 onto the lightly loaded VFC and lifted it by about 0.46 V, which shut the other cascodes
for a moment. The copy is back on VBP and VCP1, whose OTA gates absorb the step, and VFC has
0.5 pF to VDDA. The same run then gives 1.745 V worst and no forward junction (development run
of the stress bench, tt, 3.6 V, schematic with the extracted core).

Output drains forward the M7 n-wells in a ramp
----------------------------------------------
Below about 2 V of VDDA the PMOS stacks carry almost nothing, while the switched network holds
the outputs near VDDA/2. P7 lagged below OUTP, and the M7 drain junction into its own n-well
was forward by 0.19 V at tt in a 1 us ramp and by 0.14 to 0.18 V at ss_hot and ff_hot in a
10 us ramp. P9 and P10 now have 1 pF and P7 and P8 0.5 pF of MIM to VDDA, which lift them with
the ramp (P9 more, so that P7 never passes it). No M7 or M8 junction is forward in the eight
ramp runs. The CM loop margin falls from 86.3 to 71.9 degrees at ss_cold (loop bench), the
differential margin is unchanged at 84.3 degrees.

Readout holder on a late rail
-----------------------------
XRDH held PC4 at VHIL while the copy was off. VHIL settles 0.2 to 0.4 V under VDDA - 1.7 V for
about 1.5 us after a 1 us ramp, so XRDH and XRDS saw 1.86 to 2.14 V at every corner, and early
in the ramp, with RDP still low and VCL at 0 V, the cascodes took PC4 down to VRD and the drain
of XRDH was forward in its VHIL p-well by 0.21 to 0.54 V. XRDH now holds PC4 at VBP, 1.3 to
1.4 V under VDDA, with its p-well on VBP. PS4 has 0.25 pF and PC4 0.1 pF of MIM to VDDA, so
that in a ramp PC4 stays between VBP and PS4. With 1 pF on PS4 the charge it dumped when the
copy turned on lifted VRD 0.26 V over VMPH (stress bench, tt and ff_hot, 3.6 V).

Note that the readout cascodes are held at VBP - VCP1 = 0.31 V, and at ff_hot they leak about
1 uA from VBP into VRD. CTRL moves by 7 mV and the gain bench's error at ff_hot from -0.043 %
to -0.058 %. The psrr row at tt (two samples) falls from 87.8 dB to 77.6 dB with the holder
on VBP. The path is not yet traced; VRD follows VCL and now sits one cascode from VBP. A
holder at VCP1 would stop the leak but puts 1.74 V on XRDH and XRDS at ss_cold.

Supply ramps: bias and OTA devices
----------------------------------
The ramp bench at 3.6 V, schematic with the extracted core, on commit 42e9262 (the 1 us runs
at tt, ss_cold, ss_hot and ff_hot and the 10 us runs at ss_hot and ff_hot repeated on ce78f17
with the same result within 10 mV). Only the devices
of the bias block and the OTA are counted here. The switch driver, mux, gain network and CMFB
are being rebuilt on the new domain rails and are not part of these figures.

corner   ramp    worst bias or OTA device         forward
======== ======= ================================ =========
tt       1 us    XMPC2 1.58 V                     0
tt       10 us   input quad 1.74 V                0
ss_cold  1 us    M8 1.71 V                        0
ss_cold  10 us   input quad 2.08 V                5
ss_hot   1 us    XMPC4 1.72 V                     0
ss_hot   10 us   M5 1.67 V (VGB)                  0
ff_hot   1 us    XMPC4 1.72 V                     0
ff_hot   10 us   XMNS2 1.63 V                     0
======== ======= ================================ =========

The ss_cold 10 us case fails on the switch driver's levels. Both HI refresh phases of the CMFB
sit at VDDA together from 6 to 8 us, the output CM drifts 0.57 V over VOCM, and the amplify
phase lifts the summing nodes and CS with it (the quad reaches 2.08 V at 8.4 us). RDP is low,
so the readout copy is on, from about 1.5 to 6.4 us, and when it turns off VRD is kicked to
1.11 V from the mux side while PC4 drops to VBP, 0.96 V, which forwards the five readout
cascode wells by 0.15 V. The values over 1.7 V at 1 us are M8 after the ramp, when the
switched network takes OUTN to 0.89 V, and the readout cascodes while VCL is still low. The
start-up rows hold in all eight runs: cm_err_mv 2.2 to 8.8, vod_err_mv at most 0.13.

Locked rows after the ramp changes
----------------------------------
Schematic with the extracted OTA core, commit ce78f17, no mismatch unless a sample count is
given.

=================== ==================== ============================================
row                 corners              figure
=================== ==================== ============================================
phase_margin        four                 84.3 deg worst (ss_cold)
cmfb_margin         four                 72.0 deg worst (ss_cold), 86.3 before
function            four                 1.9989 V worst (ff_hot)
settling            four                 0.079 mV worst (ss_hot)
gain_error          four                 -0.058 % worst (ff_hot)
stress_v            tt, ff_hot at 3.6 V  1.745 V, 1.759 V
stress_wells        tt, ff_hot at 3.6 V  0 at tt, 2 at ff_hot (see below)
power               tt                   2.70 mW
psrr                tt, 2 samples        77.6 dB worst, 87.8 dB on commit 140263f
bias_readout        tt                   0.021 %
=================== ==================== ============================================

The two junctions at ff_hot are the TM decoder node tm2_n of the switch driver, 0.1046 V under
VSSA at 16.902 us when TM0 and TM1 fall together. The bias nodes are static at that instant,
and on commit f45b3cf the same node reached only 0.047 V, so the figure follows the placement
of the time step on that edge.

Brown-out
---------
The brownout bench holds VDDA at 3.6 V for 3 us with the clocks running, takes it to 0 V in
1 us with VDDL, IREF and the clocks present, and stays at 0 V for 3 us. On commit ce78f17 at
the four corners, no bias or OTA device passes 1.7 V (1.67 V worst, the VGB of M5), but 22 to
26 of their junctions are forward, and the whole stage has 118 to 187, with 1.86 to 1.95 V on
switches and shifters of the other blocks. Each forward junction of the bias and the OTA is
charge stored on a node with no path to VSSA once VDDA has gone. The 2 pF output loads drain
through the M7, M7' and M9 junctions into VDDA, VICM (10 pF), the NMOS ladder and the
readout's VRD drain through the cascode and source junctions of the bias PMOS (0.3 to 0.65 V).
The OTA cannot discharge its own outputs, because the mirrors lose their gate drive with the
tail. A fix needs a detector of VDDA in the VDDL domain that closes NMOS discharge switches on
the outputs, the summing nodes, VICM, VMID and the domain rails, and it spans blocks beyond the
bias and the OTA. It is open and listed.
=======
Domain windows that scaled with VDDA
------------------------------------
Every domain rail was a tap of one resistor string across VDDA, so each span was 34/72 of
VDDA. At 3.0 V the MID window was VMID +- 0.458 V against +-0.5 V of output, and the stress
bench at 3.0 V found 6 to 27 forward junctions (worst 0.35 V at ss_cold), while gain_error read
-0.232 % at ff, 105 C and 3.0 V. The followers of VMNL, VMPL and VCL also had their drains on
VDDL, so with VDDL absent and VDDA at 3.6 V they pulled their rails to 0 V and left the MIDP
latches without a defined state.

A first cut of VDDL-referred rails was built and then taken out of the netlist again, so the
driver in ip/swdrv.sp still has the VDDA-fraction rails. The first cut is the swdrv.sp of merge
commit 5ed9604, and the rest of this note and the four after it describe that netlist. It moved
the gain error at ff, 105 C and 3.0 V from -0.232 % to -0.014 %, but it read -0.187 % at
ss_cold without mismatch and -0.689 % on one of ten mismatch samples there (gain bench, ss_cold,
10 samples, schematic with the extracted core, development run on the merged tree), which
breaks the locked gain_error_mismatch row. The design review of the scheme (Y1 to Y8 in the
design review) found six more serious faults in it, among them S1's on-resistance at ss,
-40 C, 3.0 V and VDDL 1.62 V (Y4), which is the likely cause of the gain figures.

In the first cut the rails came from a current of exactly VDDL/R0. An amplifier in the VDDA domain holds
x_ref at VDDL (sensed on a gate) across R0 = 180 kohm, and copies of the 10 uA flow through a
rail string of the same resistor pinned at VMID and through a HI string under VDDA. Each level is
VMID or VDDA plus a whole number of hundredths of VDDL (see Switch states). VMID and the
reference floor are taps of a 200 kohm string across VDDA inside swdrv. The followers keep their
replica diodes, take their current from a resistor-fed master on VDDA, so they are biased as
soon as VDDA rises, and drain into VDDA through cascodes whose gates sit on VMNH. No rail, bus
buffer or shifter bias takes current from VDDL. The reference draws its 10 uA from VDDA. VDDL
feeds only the gates of the reference input, of the shifter cascodes and of the detectors below.

The first cut ran the string at 4 uA with a 50 kohm VMID tap, and the replica and balance
currents of each tap came from two separate resistor-fed masters (1.79 and 2.24 uA). The
difference, 0.45 uA a tap, pulled VMID 120 mV low (swdrv block bench, tt, development run). The
PMOS master now copies the NMOS one. Replica units of half width sat in another model bin and
gave 1.31 and 1.03 uA against 1.13 uA, so the units stay at 8 um. With the string at 10 uA the
remaining imbalance of 20 to 60 nA a tap moves a rail by under 10 mV. The HI sink first ran at
the VDS that VDDA gave it and made the HI span 2 % long at 3.3 V. A diode stacked on the NMOS
master now biases a cascode that holds the sink at the master's VDS. At ss, -40 C and 3.0 V the
string currents still read 2 to 3 % low, because the PMOS copies sit at a lower VSD than the
master, so the MID window is set at +-0.36 VDDL (0.583 V at VDDL = 1.62 V) and the spans at
0.94 VDDL (1.69 V at 1.8 V). At that span the MIDP latch devices reached 1.82 V at ff, 105 C and
3.6 V, where VMPH and VMPL droop against each other at the edges (stress bench, schematic,
development run), so the MIDP span is 0.92 VDDL, as the old string gave MIDP one unit less.
Its balance source on the VMNL tap first had no series resistor and saw 2.5 V.

The decoupling of each rail is sized to the 30 mV an edge of the budget. A MID rail has half of
its capacitors to VDDA and half to VSSA, so that a VDDA edge moves it as it moves VMID, and VHIL
decouples to VDDA. VCL keeps its 20 pF of MIM and 34 pF of gate oxide: with 10 pF it fell
0.37 V when the clamp-level charge started at ss, 105 C and 3.6 V and forwarded the clamp
p-wells on VMNL by 0.24 V (stress bench, schematic, development run). Even with them VCL
still fell 0.13 V under VMNL at tt and 3.0 V at 8 units above it, so it now sits 12 units
(0.19 to 0.22 V) above VMNL, which leaves VRD 0.37 V under VMPH. Droop is the peak-to-peak over 60 ns after each edge pair in the swdrv
block bench (tt, 3.3 V, development run, schematic).

.. list-table::
   :header-rows: 1

   * - Rail
     - MIM
     - Droop
   * - VMNH
     - 22.5 pF
     - 27.8 mV
   * - VMNL
     - 22.5 pF
     - 28.0 mV
   * - VMPH
     - 30 pF
     - 29.9 mV
   * - VMPL
     - 30 pF
     - 29.9 mV
   * - VHIL
     - 16 pF
     - 28.7 mV
   * - VCL
     - 20 pF and 34 pF of gate oxide
     - bus inrush and release dump
   * - VPB
     - 10 pF
     - bus precharge

Driver with VDDL absent
-----------------------
With VDDL at 0 V the LO domain is dead, both inputs of every MIDP shifter are low and its VDDL
cascodes are off, so each latch needs a default. The reference takes 15/36 of VDDA as a floor,
which keeps the spans at 0.39 VDDA (1.42 V at 3.6 V) and every stack biased. Holding every
switch open was tried first. The OTA outputs then had no DC path and stood at 2.79 V in the
operating point of the VDDL ramp bench (tt, 3.6 V), 0.6 V over the MIDP n-wells, and ATB0 was
charged to 2.68 V through a bus NMOS whose gate rested on VMPL. The first cut rests in the
state from which every bench starts: long NMOS on the latch nodes leave P1 and P2 on and S3 and
S7 off, so S4, S5 and S6 hold the outputs at VOCM, the refresh switches hold CTRL at VCMREF, and
S1 never meets S3. Two VDDL detectors, an NMOS with its gate on VLO against a weak load, take
TBN and TBW to 0 V and turn the middle-node clamps on. S2 stays on, because its PMOS gate can
only be pulled up by the LO supply. Once VDDL is up and before the clocks start, every switch is
open and the stage holds its state on its capacitors.

VDDL ramp still over 1.8 V
--------------------------
The VDDL ramp bench (VDDA at 3.6 V, VDDL at 0 V for 3 us, then a ramp of 1 us or 10 us, clocks
from the end of the ramp) meets its start-up rows at tt, with 8.6 mV of common-mode error and
0.08 mV of differential error 5 us after the ramp, but not its stress rows: 2.35 V worst and 45
to 46 forward junctions (schematic, development run of the driver with the defaults above), and
2.37 V and 77 junctions with the final driver (1 us ramp). At ff_hot the same ramp gives 2.36 V and no forward
junction, at ss_cold 2.36 V and 36 junctions, and at ss_cold the stage does not amplify 5 us
after the ramp (differential error 500 mV, common mode 8.7 mV), a failure not yet traced. The
old driver gave 2.79 V and 42 junctions in the same bench. Three causes remain:

- The cascodes of the MIDP shifters and of the MIDP test-mux stages have their gates on VDDL or
  VLO, so with VDDL absent their drains on VMPH stand 2.35 V over their gates.
- The nodes under those cascodes are cut off on both sides and float 0.24 to 0.29 V under their
  p-wells on VMPL in the operating point.
- The reference input on VDDL sees 2.04 V from its drain while the floor input carries the
  tail, and the HI p-wells stand 0.18 V over the refresh plates at the first clock edges.

The next step is a cascode gate that stays up without VDDL, for example the mean of VLO and VMID
through two large resistors (1.71 V at 3.6 V with VDDL, 0.9 V without it), and a cascode on the
reference input from the same node. It moves the cascode gates of the MIDP shifters, whose drive
sets the edges at ss -40 C and 3.0 V, so it needs the swdrv block bench and the stage benches at
that corner again.

Gain at ss -40 C with the wider window
--------------------------------------
With the VDDL-referred rails the gain bench reads -0.187 % at ss_cold against -0.026 % with
the old fractions (schematic, extracted core, development run; tt -0.008 %, ss_hot -0.018 %,
ff_hot -0.013 %). At ff, 105 C and 3.0 V it reads -0.013 %, where the old window gave
-0.232 %. At ss_cold the driver itself is faster than before (swdrv block bench at ss, -40 C,
3.0 V, VDDL 1.62 V: slowest edge 1.61 ns against 2.52 ns, non-overlap 2.13 ns against 1.13 ns,
S2 ahead of S1 by 1.09 ns). The gates of the on switches are where they were (VMNH 0.94 V and
VMPL 0.91 V from VMID against 0.958 V and 0.917 V), but the wells sit 0.583 V from VMID instead of
0.458 V, so every MID switch near mid-scale carries about 0.125 V more body bias. S3, whose
plates sit at mid-scale through the whole amplify phase, is the likely cause and is not yet
confirmed. The row holds with 0.013 % to spare, and the mismatch row at ss_cold has not been
run on this driver.

Rails late in a VDDA ramp
-------------------------
In the VDDA ramp bench (1 us to 3.6 V, tt) the output common mode was still 248 mV off 5 us
after the ramp. The local NMOS master at 2 uA had to charge about 15 pF of mirror gates, most of
it the 128 uA VMPL pull-down, and reached its level 3 us after the ramp, while the reference
amplifier at 1 uA a side into 1 pF slewed at 1 V/us. The masters are now four units each, the
VMPL pull-down has a master of its own, and the amplifier runs at 4 uA a side into 0.25 pF.
A single master of four unit widths sat in another model bin and moved VMID by 60 mV, so the
units are repeated instances. The rails then settled within about 1.5 us, but the HI latches
came up with P1HN and P2HN both high, and the 32 kohm resistor under the VHIL follower let it
sink only about 60 uA, so VHIL stayed 0.24 V high and the latches could not resolve (343 mV of
common-mode error). The follower now drains through a PMOS cascode with its gate on VSSA.
The ramp bench then reads 8.4 mV and 0.08 mV at tt for both ramps (schematic, extracted core,
development run). Its stretch rows stay open: 3.68 V and 179 junctions for 1 us, 1.85 V and 167
for 10 us. The driver's share is the MID and HI rails, which still lag the ramp (S1's n-well on
VMPH 0.78 V under a Cs bottom plate at 1.2 us, VHIL over CTRL while its capacitors to VDDA
carry it up), and the MIDP cascodes on VDDL at 1.85 V while VMPL is still low. A second VHIL
follower from a VDDA tap, as a wired minimum, and faster replica gates (each charges 2 pF from
2 uA) are the next steps.

Mux reading at fast devices, 105 C and 3.0 V with the new rails
----------------------------------------------------------------
With the VDDL-referred rails the gain read through the mux at ff, 105 C and 3.0 V is 0.592 %
off (0.1 %), 0.50 % of it already in the held output once the T-switches meet the bus, against
0.299 % with the old rails (mux bench, schematic, extracted core, development run; the run took
its operating point from the transient fallback, since no start state exists at that crossing).
At tt it reads 0.018 %. The cause is not traced and the case stays listed.

Gain error at ff, 105 C and 3.0 V
---------------------------------
The gain bench reads -0.232 % at ff, 105 C and 3.0 V on the VDDA-fraction driver, against a
limit of 0.2 %. We traced it with a copy of the gain bench whose input scale and temperature
were parameters (schematic with the extracted core, development runs on commit fc96c31):

- At half scale the error is -0.024 %, and at full scale it falls to -0.008 % at 27 C and
  -0.048 % at 60 C. The loss grows with the swing and almost exponentially with temperature.
- The OTA's differential input at the sampling instant is 0.38 mV at 105 C and 25 uV at 27 C.
  With a Gm near 1.3 mS that is about 0.5 uA of differential load on the outputs.
- The output cascode M7 sits at 0.209 V against a saturation voltage of 0.206 V at +full scale.
  Giving it 58 mV more (12 kohm in place of 15.5 kohm in the PMOS ladder) moved the error only
  to -0.218 %, and M5 and M6 at L = 0.75 um moved it to -0.213 %. Neither was kept.

The load is subthreshold current of the off switches on the outputs and the Cf plates. At 3.0 V
the off gates sit on the window edges, VMNL = VMID - 0.458 V and VMPH = VMID + 0.458 V, so at
+-0.5 V of output every off NMOS and PMOS there (S5, the S4 PMOS, the test-mux output side and
the CMFB's output-side refresh switches) has 42 mV of forward gate drive, which conducts at ff
and 105 C. The VDDL-referred first cut above, with the edges at VMID +- 0.583 V, read -0.014 %
there. The case stays a pending row until a driver with windows that hold at 3.0 V is kept.

TM decoder node at the return from test step 3
----------------------------------------------
With the bias start-up changes the stress bench at ff, 105 C and 3.6 V found the stack node
tm2_n of the TM = 2 decoder 0.105 V under VSSA at 16.902 us, when TM0 and TM1 fall together and
both series NMOS turn off with the node floating. The same node had reached 0.047 V before the
change, so the margin had been thin. It now has 40 fF of MIM instead of 20 fF, and the same run
gives no forward junction and 1.759 V worst (stress bench, ff_hot, 3.6 V, schematic with the
extracted core, development run).

Summing nodes drifting through a full-length gain check
-------------------------------------------------------
The stress bench replays the test sequence with each reading held for 8 clocks, while the
sequencer holds it for 64. A bench of the gain check at full length (stress_hold, +full scale
held, 3.6 V) found the S4 and S6 NMOS p-wells under FN forward by 0.229 V for about 1.6 ns at
16.603 us at ff, 105 C, 2 junctions in all. Through HOLD the Cs bottom plates float with S3
shorting them, and their common mode rose from 1.79 V to 2.08 V over the 12.8 us of READ. The
summing nodes followed through Cs, from 0.84 V to 1.08 V. At the first PH1 after the hold, S2
returned them to VICM, and that step reached FN through Cf after S6 had opened and before S4
held the plate at VOCM. The lower output's plate (1.31 V) was pushed to 1.05 V, under VMNL.

An operating point of the off switches on the bottom plates at that corner (OUTP 2.307 V, OUTN
1.308 V, plates at 1.8 V) traced the charge to S7's PMOS. Its gate is off at VMPH, which sits at
2.316 V, only 9 mV above the top output, so it passed 31 nA from OUTP into BP, and still 13 nA
with the plates at 2.1 V. Every other off device on the plates passed under 0.1 nA. S5 and the
S4 PMOS also sit on that edge, but they load the outputs and VOCM, which are driven, and only
the bottom plates float.

We removed S7's PMOS. The flip-around carries the outputs of the offset readout, which stay near
VOCM, where the S7 NMOS has 1.15 V of gate drive. The summing nodes now hold 0.841 to 0.855 V
through the hold at ff, 105 C, and FN comes at most 0.029 V under VMNL at the release. The
offset readout and its loop barely move: 0.0023 mV of readout error at tt without mismatch, and
69.31 deg of offset loop margin at ss_cold, its lowest corner (69.37 deg before). At the ends of
the input common-mode range at ff, 105 C, S1's PMOS on the input side still lifts the plates by
41 mV with the input at VDDA/2 + 0.3 V, and the release leaves FN 0.059 V under VMNL. These
figures are from the stress_hold, offset and loop_offset benches, schematic with the extracted
OTA core, development runs on the circuit of commit c81432c.

A common-mode keeper for the plates during HOLD was the other way to mend the cause. The only
level that keeps the sampled common mode is the input's own, so the keeper would be a pair of
weak switches from INP and INN. Its divider current would flow through S3 and add a differential
error, and its long gates would kick the plates when HOLD moves. Removing the leaking device
needed neither.

Without S7's PMOS the short stress bench at ss, 105 C and 3.0 V found FP 0.1005 V over VMPH
(commit c81432c), which forwards the S4 and S6 PMOS drains into their n-wells, where the same
run had given 0.1000 V before (commit 00df82e). At the end of PH2, S3 and S6 open and kick the
plates over VMPH, which is VMID + 0.458 V at 3.0 V. That corner had held with no margin, and
taking S7's PMOS off the bottom plates tipped it. S3's PMOS is now as wide as its NMOS (5.24 um
instead of 10.48 um), so that their channel charges roughly cancel on the bottom plates, and the
same run gives 0.096 V (commit 42391dd). There the settling at ss, 105 C reads 0.084 mV, against
0.075 mV in the CI run of commit c81432c, and the gain error at ss, -40 C with the input common
mode 0.3 V under and over VDDA/2 reads -0.005 and -0.004 %. These figures are from the
stress_normal, stage and gain benches, schematic with the extracted OTA core, development runs
unless a CI run is named.

At ff, 105 C and 3.0 V, where the MID window edges sit inside the output swing, the two changes
moved the open rows there (CI run of commit 42391dd). The gain error under mismatch went from
-0.365 to -0.170 % to -0.280 to -0.122 %, and the mux reading from 0.250 % to 0.302 %, 0.246 %
of it already in the held output. The cause of the mux change is not traced. The gain check at
full length at that crossing still finds 6 forward junctions, but at most 0.127 V instead of
0.357 V, since the summing nodes no longer drift (stress_hold bench, commit 42391dd against the
circuit of commit dc7a88a, development runs).
