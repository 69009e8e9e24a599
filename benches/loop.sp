* loop: differential and common-mode loop gain with the switches frozen in the amplify phase
.include $ROOT/ip/ota.sp
.include $ROOT/ip/ota_stack.sp
.include $ROOT/ip/cmfb.sp
.include $ROOT/ip/bias.sp
.include $ROOT/ip/gainnet.sp
.include $ROOT/ip/swdrv.sp
.include $ROOT/ip/tmux.sp

* TEST CONTROLS, HOLD keeps the amplify phase of period 11 for 1 us in the transient
VHOLD holds 0 pwl(0 {acrun*vddl} 2050n {acrun*vddl} 2051n {vddl})
RHOLD holds hold 100
VTM0 tm0 0 0
VTM1 tm1 0 0
VPRE pre 0 0

* NEWTON START (design review V7)
* The held transient starts from the bench's own solution at the nearest sign-off state,
* for the same reason as the clocked benches of the stage.
.include $ROOT/benches/include/start_loop.sp

* STAGE, SOURCES AND LOOP RUN, shared with the other loop bench
.include $ROOT/benches/include/loop_stage.sp
.end
