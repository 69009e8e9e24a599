* stress_normal: full-scale steps in normal mode alone, all nodes saved for the stress checker
.include $ROOT/ip/ota.sp
.include $ROOT/ip/bagstack.sp
.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/clocks.sp
VDDA vdda 0 {vdd}

* TEST CONTROLS, normal mode
VTM0 tm0 0 0
VTM1 tm1 0 0
VPRE pre 0 0
VHOLD hold 0 0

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
* The step is held to 0.25 ns, as in the stress bench, because the trapezoidal rule rings on
* the switch-gate nets at larger steps and the checker takes every peak.
tran 2n 2.4u 0 0.25n
write stress_normal.raw
.endc
.end
