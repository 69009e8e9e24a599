* mux: normal-mode gain, then the gain check read on ATB0 and ATB1 by the tester
.include $ROOT/ip/ota.sp
.include $ROOT/ip/bagstack.sp
.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/clocks.sp
VDDA vdda 0 {vdd}

* TEST CONTROLS: gain check from 1.2 us, clamp level to 2.4 us, PRE to 3.6 us, HOLD from 3.75 us
VTM0 tm0s 0 pwl(0 0 1.2u 0 1.201u {vddl})
VTM1 tm1 0 0
VPRE pres 0 pwl(0 0 2.4u 0 2.401u {vddl} 3.6u {vddl} 3.601u 0)
VHOLD holds 0 pwl(0 0 3.75u 0 3.751u {vddl})
RTM0 tm0s tm0 100
RPRE pres pre 100
RHOLD holds hold 100

* INPUT, +0.25 V and -0.25 V in turn until 2.6 us, then held at +0.25 V
VINP inps 0 pwl(0 {vdd/2+0.125} 150n {vdd/2+0.125} 151n {vdd/2-0.125} 350n {vdd/2-0.125} 351n {vdd/2+0.125})
VINN inns 0 pwl(0 {vdd/2-0.125} 150n {vdd/2-0.125} 151n {vdd/2+0.125} 350n {vdd/2+0.125} 351n {vdd/2-0.125})
RINP inps inp 50
RINN inns inn 50

xdut vdda 0 vddl inp inn outp outn vocm iref ph1 ph1e ph2 hold tm0 tm1 pre atb0 atb1 bagstack

.include $ROOT/benches/include/settled.sp

.control
alterparam start_temp = $temp
reset
save v(outp) v(outn) v(atb0) v(atb1) v(inps) v(inns) v(xdut.vcmref)
tran 2n 7.0u
let vod = v(outp) - v(outn)
let vid = v(inps) - v(inns)
let vbus = v(atb0) - v(atb1)
meas tran vod_normal find vod at=1197.4n
meas tran vid_normal find vid at=1100n
meas tran vbus_read find vbus at=6990n
meas tran vid_read find vid at=3600n
meas tran vod_held find vod at=6990n
let gain_normal = vod_normal/vid_normal
let gain_mux = vbus_read/vid_read
let gain_dev_pct = 100*abs(gain_mux/gain_normal - 1)
let hold_dev_pct = 100*abs(vod_held/vid_read/gain_normal - 1)
echo "gain_dev_pct = $&gain_dev_pct"
echo "hold_dev_pct = $&hold_dev_pct"
.endc
.end
