* stress: full scale in normal mode, then a gain-check step with bus precharge, all nodes saved for the stress checker
.include $ROOT/ip/ota.sp
.include $ROOT/ip/bagstack.sp
.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/clocks.sp
VDDA vdda 0 {vdd}

* TEST CONTROLS: gain check from 1.2 us (clamp level, then PRE, then HOLD inside an amplify phase), HOLD
* released at 5.0 us, then the clamp-level step that must come before TM returns to 0 at 5.3 us
VTM0 tm0s 0 pwl(0 0 1.2u 0 1.201u {vddl} 5.3u {vddl} 5.301u 0)
VTM1 tm1 0 0
VPRE pres 0 pwl(0 0 2.4u 0 2.401u {vddl} 3.6u {vddl} 3.601u 0)
VHOLD holds 0 pwl(0 0 3.75u 0 3.751u {vddl} 5.0u {vddl} 5.001u 0)
RTM0 tm0s tm0 100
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
tran 2n 5.4u 0 0.25n
write stress.raw
.endc
.end
