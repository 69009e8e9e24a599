* stage: -1 V to +1 V output step at 5 MS/s, final value from a held amplify phase
.include $ROOT/ip/ota.sp
.include $ROOT/ip/bagstack.sp
.include $ROOT/benches/include/supplies.sp
VDDA vdda 0 {vdd}
.include $ROOT/benches/include/clocks.sp

* TEST CONTROLS, HOLD extends the amplify phase of period 15 by 1 us
VHOLD holds 0 pwl(0 0 3190n 0 3191n {vddl} 4190n {vddl} 4191n 0)
RHOLD holds hold 100
VTM0 tm0 0 0
VTM1 tm1 0 0
VPRE pre 0 0

* INPUT, -0.25 V and +0.25 V differential in turn, changing inside the amplify phase
VINP inps 0 pulse({vdd/2-0.125} {vdd/2+0.125} 150n 1n 1n 199n 400n)
VINN inns 0 pulse({vdd/2+0.125} {vdd/2-0.125} 150n 1n 1n 199n 400n)
RINP inps inp 50
RINN inns inn 50

xdut vdda 0 vddl inp inn outp outn vocm iref ph1 ph1e ph2 hold tm0 tm1 pre atb0 atb1 bagstack

.include $ROOT/benches/include/settled.sp

.control
alterparam start_temp = $temp
reset
save v(outp) v(outn) v(vocm) v(xdut.ctrl) v(xdut.vcmref)
tran 2n 4.2u
let vod = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
meas tran vminus find vod at=2597.4n
meas tran vplus find vod at=2797.4n
meas tran vcm_read find vcm at=2797.4n
meas tran vocm_read find v(vocm) at=2797.4n
meas tran v80 find vod at=3180n
meas tran vfinal find vod at=4180n
let step_v = vplus - vminus
let settle_err_mv = 1000*abs(v80 - vfinal)
let cm_err_mv = 1000*abs(vcm_read - vocm_read)
echo "step_v = $&step_v"
echo "settle_err_mv = $&settle_err_mv"
echo "cm_err_mv = $&cm_err_mv"
.endc
.end
