* brownout: the stage runs at 3.6 V, then VDDA falls to 0 V in 1 us with the clocks running
.include $ROOT/ip/ota.sp
.include $ROOT/ip/bagstack.sp
.include $ROOT/benches/include/clocks.sp

* SUPPLIES: the analog rail falls, the logic rail and IREF stay
.param fall_start = 3u
.param fall_us = 1
VDDA vdda 0 pwl(0 {vdd} {fall_start} {vdd} {fall_start + fall_us*1u} 0)
VDDL vddl 0 {vddl}
IREF 0 iref 20u
RIREF iref 0 10meg

* BENCH SOURCES THAT FOLLOW THE RAIL: VOCM, and the input at +0.125 V differential
BOCM vocms 0 v = v(vdda)/2
ROCM vocms vocm 1k
BINP inps 0 v = v(vdda)/2 + 0.0625
BINN inns 0 v = v(vdda)/2 - 0.0625
RINP inps inp 50
RINN inns inn 50

* SAR AND TESTER LOADS
CLP outp 0 2p
CLN outn 0 2p
RATB0 atb0 0 10meg
CATB0 atb0 0 50p
RATB1 atb1 0 10meg
CATB1 atb1 0 50p

VHOLD hold 0 0
VTM0 tm0 0 0
VTM1 tm1 0 0
VPRE pre 0 0

xdut vdda 0 vddl inp inn outp outn vocm iref ph1 ph1e ph2 hold tm0 tm1 pre atb0 atb1 bagstack

.include $ROOT/benches/include/settled.sp

.control
alterparam start_temp = $temp
reset
* three microseconds at 0 V after the fall
tran 2n 7u
write brownout.raw
.endc
.end
