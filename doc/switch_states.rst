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
     - LO 0/VDDL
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
     - middle-node clamps to VMNL
   * - TPN, TPP
     - MIDN, MIDP
     - TM != 0 and PRE
     - bus precharge to VOCM
   * - TRN, TRP
     - MIDN, MIDP
     - read and TM = 3
     - bias readout
   * - TBP
     - BUS, VMNL off, VMPL on
     - TM != 0
     - bus-side PMOS
   * - TBN, TBW
     - 0 V; VDDL with the p-well at 0 V; VMPH with the p-well at VMPL
     - off for TM = 0; the middle level for TM != 0 with PRE and HOLD low; the top level for TM != 0 with PRE or HOLD
     - bus-side NMOS gate and p-well, raised p-well first
   * - RDEN
     - LO
     - TM = 3
     - bias readout enable

A gain check is TM = 1 in three parts: PRE and HOLD low (the bus goes to the clamp level), PRE
high (the bus goes to VOCM), then PRE low and HOLD high inside a PH2 (the outputs are read).
Before TM returns to 0 the sequencer must pass through a clamp-level step again.
