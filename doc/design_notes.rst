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
