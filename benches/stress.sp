* stress: full scale in normal mode, then the whole test sequence with bus precharge, all nodes saved for the stress checker
.include $ROOT/ip/ota.sp
.include $ROOT/ip/bagstack.sp
.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/clocks.sp
VDDA vdda 0 {vdd}

* TEST CONTROLS
* The sequencer's three steps, recorded with each reading held for 8 clocks: gain check from
* 1.3 us, offset readout from 6.5 us, bias readout from 11.7 us, TM back to 0 at 16.9 us.
.include $ROOT/benches/include/seq_stress.sp
RTM0 tm0s tm0 100
RTM1 tm1s tm1 100
RPRE pres pre 100
RHOLD holds hold 100

* INPUT, full-scale steps in turn
VINP inps 0 pulse({vdd/2-0.125} {vdd/2+0.125} 150n 1n 1n 199n 400n)
VINN inns 0 pulse({vdd/2+0.125} {vdd/2-0.125} 150n 1n 1n 199n 400n)
RINP inps inp 50
RINN inns inn 50

xdut vdda 0 vddl inp inn outp outn vocm iref ph1 ph1e ph2 hold tm0 tm1 pre atb0 atb1 bagstack

.include $ROOT/benches/include/settled.sp

.control
alterparam start_temp = $temp
reset
* The step is held to 0.25 ns. At the default 1 ns steps the trapezoidal rule rang on the
* switch-gate nets by up to 0.1 V, and the checker takes every peak.
tran 2n 17.2u 0 0.25n
write stress.raw
.endc
.end
