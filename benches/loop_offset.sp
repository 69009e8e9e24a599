* loop_offset: loop gain of the offset readout, Cs and Cf flipped around the OTA and the outputs on the test bus
.include $ROOT/ip/ota.sp
.include $ROOT/ip/ota_stack.sp
.include $ROOT/ip/cmfb.sp
.include $ROOT/ip/bias.sp
.include $ROOT/ip/gainnet.sp
.include $ROOT/ip/swdrv.sp
.include $ROOT/ip/tmux.sp

* TEST CONTROLS
* TM = 2 throughout. PRE takes the bus to VPB from 0.4 us to 1.6 us, and HOLD keeps the
* amplify phase of period 11 for 1 us in the transient, so the outputs end on the precharged
* bus as in READ.
VHOLD holds 0 pwl(0 {acrun*vddl} 2050n {acrun*vddl} 2051n {vddl})
RHOLD holds hold 100
VTM0 tm0 0 0
VTM1 tm1 0 {vddl}
VPRE pres 0 pwl(0 0 400n 0 401n {vddl} 1600n {vddl} 1601n 0)
RPRE pres pre 100

* NEWTON START (design review V7)
* The held transient starts from the bench's own solution at the nearest sign-off state,
* for the same reason as the clocked benches of the stage.
.include $ROOT/benches/include/start_loop_offset.sp

* STAGE, SOURCES AND LOOP RUN, shared with the other loop bench
.include $ROOT/benches/include/loop_stage.sp
.end
