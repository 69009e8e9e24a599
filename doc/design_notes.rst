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
converges in 5 s. It leaks 10 pA per volt, far below the junction leakage at 105 C.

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
It is not built yet, so the stress rows stay open.

Test-mux inrush from VMNL
-------------------------
In the clamp-level step of a gain check the middle-node clamps charge the 50 pF bus from
VMNL. The VMNL buffer is class A and droops by about 270 mV for 0.5 us (block bench with the
bus load emulated as 50 pF through 3 kohm), which stretches the MIDN span to about 1.9 V.
Either the first precharge step must come through a current-limited path or from the VOCM
buffer. This is open and listed.

Bus NMOS gate at VDDL in the clamp-level step
---------------------------------------------
With its p-well at 0 V, the bus NMOS gate at VDDL gives a VGB of exactly 1.8 V at the 1.8 V
corners, at the specification's limit and over the 1.7 V design rule. The gate level of that
step must come from a rail no higher than 1.7 V above the p-well (VMNL serves, because it
still lifts the bus above VMPL). This is open and listed.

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
brought back one at a time with the operating point checked after each.

Mux gain read 0.3 % off through a wrong input reading
-----------------------------------------------------
The first mux bench took the normal-mode input from the pins 3 ns after PH1 fell, while the
charge of S1 still flowed through the 50 ohm sources, and read 0.24923 V instead of 0.25 V.
gain_dev_pct came out 0.32 % at tt. The gain and mux benches now read the input at the
sources, ahead of the 50 ohm, and the mux bench reads 0.0087 % at tt.
