* mux: normal-mode gain, then the gain check read on ATB0 and ATB1 by the tester
.include $ROOT/ip/ota.sp
.include $ROOT/ip/bagstack.sp
.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/clocks.sp
VDDA vdda 0 {vdd}

* TEST CONTROLS: recorded gain check, clamp level from 1.3 us, PRE from 2.5 us, HOLD from 3.7 us
.include $ROOT/benches/include/seq_gain.sp
RTM0 tm0s tm0 100
RTM1 tm1s tm1 100
RPRE pres pre 100
RHOLD holds hold 100

* INPUT, +0.25 V, -0.25 V from 150 ns to 350 ns, then held at +0.25 V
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
