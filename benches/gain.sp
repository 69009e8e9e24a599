* gain: closed-loop gain error from held full-scale inputs, read at the sampling instant
.include $ROOT/ip/ota.sp
.include $ROOT/ip/bagstack.sp
.include $ROOT/benches/include/supplies.sp
VDDA vdda 0 {vdd}
.include $ROOT/benches/include/clocks.sp

VHOLD hold 0 0
VTM0 tm0 0 0
VTM1 tm1 0 0
VPRE pre 0 0

* INPUT, +0.25 V differential for six clocks, then -0.25 V for six
* input_cm_offset moves the input common mode away from VDDA/2
.param input_cm_offset = 0
VINP inps 0 pwl(0 {vdd/2+input_cm_offset+0.125} 1150n {vdd/2+input_cm_offset+0.125} 1151n {vdd/2+input_cm_offset-0.125})
VINN inns 0 pwl(0 {vdd/2+input_cm_offset-0.125} 1150n {vdd/2+input_cm_offset-0.125} 1151n {vdd/2+input_cm_offset+0.125})
RINP inps inp 50
RINN inns inn 50

xdut vdda 0 vddl inp inn outp outn vocm iref ph1 ph1e ph2 hold tm0 tm1 pre atb0 atb1 bagstack

.include $ROOT/benches/include/settled.sp

.control
alterparam start_temp = $temp
reset
save v(outp) v(outn) v(vocm) v(inps) v(inns) v(xdut.ctrl) v(xdut.vcmref)
tran 2n 2.4u
let vod = v(outp) - v(outn)
let vid = v(inps) - v(inns)
let vcm = (v(outp) + v(outn))/2
meas tran vod_plus find vod at=1197.4n
meas tran vod_minus find vod at=2397.4n
meas tran vid_plus find vid at=1000n
meas tran vid_minus find vid at=2200n
meas tran vcm_read find vcm at=2397.4n
meas tran vocm_read find v(vocm) at=2397.4n
meas tran ctrl_read find v(xdut.ctrl) at=2397.4n
meas tran vcmref_read find v(xdut.vcmref) at=2397.4n
let gain = (vod_plus - vod_minus)/(vid_plus - vid_minus)
let err_pct = 100*(gain/4 - 1)
let cm_err_mv = 1000*abs(vcm_read - vocm_read)

* the share of the CM error that comes from VCMREF against the balance point of M9
let balance_mv = 1000*(ctrl_read - vcmref_read)
echo "err_pct = $&err_pct"
echo "cm_err_mv = $&cm_err_mv"
echo "balance_mv = $&balance_mv"
.endc
.end
