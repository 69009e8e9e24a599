* stress_hold: the gain check at full length, 64 clocks of READ with full scale held, all nodes saved for the stress checker
.include $ROOT/ip/ota.sp
.include $ROOT/ip/bagstack.sp
.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/clocks.sp
VDDA vdda 0 {vdd}

* TEST CONTROLS
* The sequencer's gain check as it runs: clamp level from 1.3 us, PRE from 2.5 us, HOLD from
* 3.7 us to 16.5 us, TM back to 0 at 17.7 us.
.include $ROOT/benches/include/seq_gain.sp
RTM0 tm0s tm0 100
RTM1 tm1s tm1 100
RPRE pres pre 100
RHOLD holds hold 100

* INPUT, full-scale steps in turn, then in_sign times full scale from 1.15 us
* input_cm_offset moves the input common mode away from VDDA/2
.param in_sign = 1
.param input_cm_offset = 0
.param in_cm = {vdd/2+input_cm_offset}
VINP inps 0 pwl(0 {in_cm-0.125} 150n {in_cm-0.125} 151n {in_cm+0.125} 350n {in_cm+0.125} 351n {in_cm-0.125}
+ 550n {in_cm-0.125} 551n {in_cm+0.125} 750n {in_cm+0.125} 751n {in_cm-0.125}
+ 950n {in_cm-0.125} 951n {in_cm+0.125*in_sign})
VINN inns 0 pwl(0 {in_cm+0.125} 150n {in_cm+0.125} 151n {in_cm-0.125} 350n {in_cm-0.125} 351n {in_cm+0.125}
+ 550n {in_cm+0.125} 551n {in_cm-0.125} 750n {in_cm-0.125} 751n {in_cm+0.125}
+ 950n {in_cm+0.125} 951n {in_cm-0.125*in_sign})
RINP inps inp 50
RINN inns inn 50

xdut vdda 0 vddl inp inn outp outn vocm iref ph1 ph1e ph2 hold tm0 tm1 pre atb0 atb1 bagstack

.include $ROOT/benches/include/settled.sp

.control
alterparam start_temp = $temp
reset
* The step is held to 0.25 ns, as in the stress bench, because the trapezoidal rule rings on
* the switch-gate nets at larger steps and the checker takes every peak.
tran 2n 18.2u 0 0.25n
write stress_hold.raw
.endc
.end
