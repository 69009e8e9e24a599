* ramp: VDDA ramps from 0 V in ramp_us with the clocks running, read 5 us after the ramp ends
.include $ROOT/ip/ota.sp
.include $ROOT/ip/bagstack.sp
.include $ROOT/benches/include/clocks.sp

* SUPPLIES: the analog rail ramps, the logic rail and IREF are present from the start
.param ramp_us = 1
VDDA vdda 0 pwl(0 0 {ramp_us*1u} {vdd})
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

* the ramp time, readable from the control block
VRAMPUS rampus 0 {ramp_us}

xdut vdda 0 vddl inp inn outp outn vocm iref ph1 ph1e ph2 hold tm0 tm1 pre atb0 atb1 bagstack

.control
op
let tread = 200n*ceil((v(rampus)*1u + 5u)/200n) + 197.4n
set tread = "$&tread"
let tstop = tread + 20n
set tstop = "$&tstop"
tran 2n $tstop
write ramp.raw
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vcm = (v(outp) + v(outn))/2
meas tran vod_read find vod at=$tread
meas tran vid_read find vid at=$tread
meas tran vcm_read find vcm at=$tread
meas tran vocm_read find v(vocm) at=$tread
let cm_err_mv = 1000*abs(vcm_read - vocm_read)
let vod_err_mv = 1000*abs(vod_read - 4*vid_read)
echo "cm_err_mv = $&cm_err_mv"
echo "vod_err_mv = $&vod_err_mv"
.endc
.end
