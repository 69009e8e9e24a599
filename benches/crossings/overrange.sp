* overrange: normal mode at 1.2 times full scale, every node saved for the stress checker
.include $ROOT/ip/ota.sp
.include $ROOT/ip/bagstack.sp
.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/clocks.sp
VDDA vdda 0 {vdd}

VHOLD hold 0 0
VTM0 tm0 0 0
VTM1 tm1 0 0
VPRE pre 0 0

* INPUT, -0.3 V and +0.3 V differential in turn
VINP inps 0 pulse({vdd/2-0.15} {vdd/2+0.15} 150n 1n 1n 199n 400n)
VINN inns 0 pulse({vdd/2+0.15} {vdd/2-0.15} 150n 1n 1n 199n 400n)
RINP inps inp 50
RINN inns inn 50

xdut vdda 0 vddl inp inn outp outn vocm iref ph1 ph1e ph2 hold tm0 tm1 pre atb0 atb1 bagstack

.include $ROOT/benches/include/settled.sp

.control
alterparam start_temp = $temp
reset
tran 2n 3.0u
write overrange.raw
let vod = v(outp) - v(outn)
meas tran vod_low find vod at=2597.4n
meas tran vod_high find vod at=2797.4n
meas tran outp_max max v(outp) from=1u to=3u
meas tran outp_min min v(outp) from=1u to=3u
meas tran vocm_read find v(vocm) at=2797.4n
let swing_v = vod_high - vod_low
let outp_above_mv = 1000*(outp_max - vocm_read)
let outp_below_mv = 1000*(vocm_read - outp_min)
echo "swing_v = $&swing_v"
echo "outp_above_mv = $&outp_above_mv"
echo "outp_below_mv = $&outp_below_mv"
.endc
.end
