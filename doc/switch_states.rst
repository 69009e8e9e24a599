Switch states
=============

swdrv decodes every switch gate from the clocks and the test controls. An N net drives NMOS
gates and is high when its switches are on; a P net drives PMOS gates and is low when on. In
the table, read = TM != 0 and HOLD and not PRE. HOLD may change only inside PH2, so that the
amplify-phase switches stay closed and the sampling switches stay open across the change.

.. list-table::
   :header-rows: 1

   * - Nets
     - Domain, off and on levels
     - On when
     - Switches
   * - P1N, P1P
     - MIDN VMNL/VMNH, MIDP VMPH/VMPL
     - PH1 and not HOLD
     - S1, S4, S5, output-side CMFB refresh to the outputs
   * - P1EN, P1EP
     - LO 0/VLO
     - PH1E and not HOLD
     - S2
   * - P2N, P2P
     - MIDN, MIDP
     - PH2 or HOLD
     - S6, output-side CMFB refresh to VOCM
   * - S3N, S3P
     - MIDN, MIDP
     - (PH2 or HOLD) and TM != 2
     - S3
   * - S7N
     - MIDN
     - (PH2 or HOLD) and TM = 2
     - S7, flip-around of the Cs bottom plates to the outputs, NMOS alone
   * - P1HN, P1HP
     - HI VHIL/VDDA
     - PH1 and not HOLD
     - control-side CMFB refresh to CTRL
   * - P2HN, P2HP
     - HI
     - PH2 or HOLD
     - control-side CMFB refresh to VCMREF
   * - TON, TOP
     - MIDN, MIDP
     - read and TM in {1, 2}
     - tmux output side
   * - TCN, TCP
     - MIDN, MIDP
     - none of TON, TPN, TRN on
     - middle-node clamps to VCL
   * - TPN, TPP
     - MIDN, MIDP
     - TM != 0 and PRE
     - bus precharge to VPB
   * - TRN, TRP
     - MIDN, MIDP
     - read and TM = 3
     - bias readout
   * - TBP
     - BUS, VCL off, VMPL on
     - TM != 0
     - bus-side PMOS
   * - TBN, TBW
     - gate 0 V, VMPL or VMPH; p-well 0 V or VMPL
     - gate at VMPH while TON or TRN is on, at VMPL for any other state with TM != 0, and at 0 V for TM = 0; p-well raised to VMPL by PRE or HOLD and returned to 0 V with TM = 0
     - bus-side NMOS gate and p-well
   * - TBC
     - LO 0/VLO
     - TM != 0
     - clamp-level charge of the bus from VCL
   * - RDP
     - HI VDDA/VHIL
     - TM = 3
     - bias readout copy

Every domain rail is a tap of one resistor string across VDDA inside swdrv, so each level is a
fixed fraction of VDDA at every process, resistor and temperature corner. VCL and VPB are
buffered apart from the domain rails and are the only rails that carry bus charge. VLO is
0.9 VDDL, and the pins reach the LO gates through dividers of the same ratio.

.. list-table::
   :header-rows: 1

   * - Rail
     - Fraction of VDDA
     - At 3.6 V
   * - VMNH
     - 59/72
     - 2.95 V
   * - VMPH
     - 47/72
     - 2.35 V
   * - VHIL
     - 38/72
     - 1.90 V
   * - VPB
     - 36/72
     - 1.80 V
   * - VCL
     - 28/72
     - 1.40 V
   * - VMNL
     - 25/72
     - 1.25 V
   * - VMPL
     - 14/72
     - 0.70 V

A gain check is TM = 1 in three parts, and the sequencer produces them in this order on PH2
edges. With PRE and HOLD low the bus charges from 0 V to about 1 V through the clamp-level
charge path, straight from VCL. PRE high then takes the bus to VPB through the bus PMOS. Finally
PRE falls and HOLD rises on the same PH2 edge, and the outputs are read. Before TM moves on, the
sequencer holds a step with PRE and HOLD low again, at least 0.3 us long, in which the clamps
take the bus down to VCL. Dropping TM with the bus still at a reading would put up to
VMID + 0.5 V across the bus NMOS. The offset and bias readouts follow the same order with TM = 2
and 3.

The offset readout is TM = 2 in the same three parts. S3 stays open and S7 joins S6 in every
amplify phase, so Cs and Cf are both flipped around the OTA with a feedback factor of about
(Cs + Cf)/(Cs + Cf + Cin), near 0.9. The outputs then hold Cs/(Cs + Cf) of the input sampled in
the last PH1 before HOLD, plus the OTA offset divided by the feedback factor, and TON puts them
on the bus during READ. S7 is decoded from PH2 or HOLD like S6, and its LO gate is as deep as
that of S3, so it opens ahead of S1 with the margin that S3 has in normal operation. S7 is an
NMOS alone, because in the readout the outputs stay near VOCM, where its gate has 1.15 V of
drive. S1, S4 and S5 close only in PH1 and never while HOLD is high, so no sampling switch
can fight the flip-around.

The bias readout is TM = 3. RDP switches on the readout copy of the bias current (50 uA) for the
whole step, and the copy runs into 11 kohm returned to VCL. In READ, TRN puts VRD on ATB0 while
tmux clamps ATB1 to VCL, so the tester reads I R as ATB0 - ATB1. For any other TM the copy is
off, VRD rests at VCL and the readout draws no current. The copy sits under VDDA, so RDP is an
HI net. The LO decode of TM = 3 reaches it through one ratioed stage in each of MIDP, MIDN
and HI, which takes well under the 1.2 us of the clamp-level step.

