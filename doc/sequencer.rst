Test-mode sequencer
===================

The sequencer (rtl/tmseq.sv) runs the production test of the stage after a strobe from the
tester. It steps through the gain check, the offset readout and the bias readout, and drives the
test controls TM[1:0], PRE and HOLD of the switch drivers. It is clocked on the rising edge of
PH2, the stage's own amplify-phase clock, so every output, HOLD included, changes a
clock-to-output delay after PH2 rises and stays inside the amplify phase. Every output comes
straight from a flip-flop and cannot glitch.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ph2
     - input
     - amplify-phase clock, 5 MHz, at VDDL
   * - rstn
     - input
     - reset, active low, asserted asynchronously and released on the second PH2 edge
   * - strobe
     - input
     - start of a sequence from the tester, asynchronous, rising edge
   * - tm[1:0]
     - output
     - test step, 0 in normal mode
   * - pre
     - output
     - bus precharge to VPB
   * - hold
     - output
     - hold of the amplify phase for a reading

Operation
---------

The strobe passes through two flip-flops, and a rising edge starts a sequence two PH2 edges
after the edge that first samples it high. A sequence starts only from normal mode (TM = 0
before the edge), so a strobe during a sequence is ignored. A strobe held high through a reset
does not count as an edge. Each step runs through four states, and step k has TM = k.

.. list-table::
   :header-rows: 1

   * - State
     - PRE
     - HOLD
     - Clocks
     - At 5 MHz
     - Bus
   * - CLAMP
     - 0
     - 0
     - 6
     - 1.2 us
     - charges to the clamp level VCL
   * - PRECHARGE
     - 1
     - 0
     - 6
     - 1.2 us
     - precharged to VPB
   * - READ
     - 0
     - 1
     - 64
     - 12.8 us
     - carries the reading
   * - RELEASE
     - 0
     - 0
     - 6
     - 1.2 us
     - clamped back to VCL

The steps run in the order 1 (gain check), 2 (offset readout) and 3 (bias readout), and TM
returns to 0 after step 3. A whole sequence takes 246 clocks (49.2 us). PRE falls and HOLD rises
on the same edge, and the 1.2 us of RELEASE covers the clamp-level step that the switch
drivers need before TM moves on (Switch states). The clock counts are the parameters CLAMP_CLOCKS,
PRECHARGE_CLOCKS, READ_CLOCKS and RELEASE_CLOCKS.

Note that TM moves from 1 to 2 and from 3 to 0 on both bits at once. The two flip-flops can
switch tens of picoseconds apart, so the drivers may see TM = 0 or 3 for that long, always with
PRE and HOLD low and the bus at the clamp level.

A reset clears every output at once, also in the middle of a reading, where it drops TM without
the clamp-level step. The tester must therefore reset the sequencer only in normal mode.

Verification
------------

- seq_tb (benches/seq/seq_tb.sh) runs the RTL in Icarus against a model of the state table,
  with 400 random strobes and resets from a fixed seed and directed cases at the end of a
  sequence. It checks the outputs one nanosecond after every PH2 edge and every reset, and
  checks that HOLD changes only while PH2 is high, that PRE and HOLD are never high together
  and that PRE and HOLD stay low for 0.3 us before TM changes. It prints failures (row
  logic_bench) and unknown outputs after reset (row logic_reset).
- seq_flow (benches/seq/seq_flow.sh) takes the RTL through the stock OpenROAD flow on
  sky130_fd_sc_hd and times the routed layout with extracted wiring at the slow corner
  (ss, 100 C, 1.60 V) and the fast corner (ff, -40 C, 1.95 V), one at a time with a 5 % derate.
  The constraints bound every output to 100 ns after the PH2 edge, inside the amplify phase,
  and leave the strobe and the reset untimed into their synchronisers.
- The analog benches replay the sequencer's outputs as recorded by benches/seq/record.py
  (`make sequences`), which runs the RTL in Icarus with the benches' clock. The gain check
  starts on the PH2 edge at 1.3 us, after the amplify phase from 1.1 us that the mux bench
  reads in normal mode. The offset and bias benches replay windows that start in the RELEASE
  state of the step before theirs.
- The stress bench replays the whole sequence from a second recording with READ_CLOCKS = 8,
  which brings TM back to 0 at 16.9 us. A held reading is static, and the checker needs the
  step changes, so the shorter reading costs no coverage and keeps the run near 15 us.

Results
-------

The figures below come from `signoff sim signoff/bagstack.toml seq_tb` and `seq_flow` on the
RTL of commit 53b3add. The slack is that of the routed layout with extracted wiring, with the
worst setup, hold, recovery and removal check at each corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Result
   * - logic_bench
     - seq_tb.failures
     - 0
     - 0 (86 sequences, 211 starts ignored while busy, 24 resets)
   * - logic_reset
     - seq_tb.x_outputs
     - 0
     - 0
   * - flow_slack_slow
     - seq_flow.slack_slow_ns
     - at least 0
     - 1.668 ns (hold)
   * - flow_slack_fast
     - seq_flow.slack_fast_ns
     - at least 0
     - 0.190 ns (hold)
   * - flow_violations
     - seq_flow.violations
     - 0
     - 0

The routed core is 50 um by 50 um, and the flow takes about 75 s of wall time.
